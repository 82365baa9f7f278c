# SG13G2: the 3.3 V hv devices, PSP 103 through the kit's OSDI files
kit sg13g2

library {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib}

# process -> deck lines; the first letter of a skew names the NMOS. Slow takes
# the worst-case capacitors and fast the best-case, as in the locked limits.
section tt {.lib {library} mos_tt
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ}
section ss {.lib {library} mos_ss
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs}
section ff {.lib {library} mos_ff
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs}
section sf {.lib {library} mos_sf
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ}
section fs {.lib {library} mos_fs
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ}

# ngspice must load the compiled models before it reads the netlist
spiceinit {
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
}

# PSP reports its capacitances without the overlaps, each as minus the
# derivative of a charge (cdg is -dQd/dVg), and the gate-bulk overlap only as
# the instance parameter lp_cgbov. It simulates any size without
# complaint, so the kit holds L and W to the ranges the models are valid for.
defaults {
    parameters {ids gm gds gmb vth vdss cgg cgsol cgdol lp_cgbov cgd cdd cjd cdg}
    columns {
        id {$ids} gm {$gm} gds {$gds} gmb {$gmb}
        cgg {$cgg + $cgsol + $cgdol + $lp_cgbov} cgd {$cgd + $cgdol} cdd {$cdd + $cgdol + $cjd}
        vth {$vth} vdsat {$vdss} cm {$cdg - $cgd}
    }
    length_max 10
    width_min 0.3
    width_max 10
    finger_widths {2 5}
}

# Every instance gets an explicit l, because the subcircuit's default length
# lies below the valid range. avt is sg13g2_hv_nmos_delvto_mm and
# sg13g2_hv_pmos_delvto_mm of models/sg13g2_moshv_mismatch.lib (there in V um),
# which sg13g2_moshv_mod_mismatch.lib divides by sqrt(m l w) in um2 for each
# device, the same form as sky130's figures.
device nmos {
    model sg13_hv_nmos
    polarity n
    instance {{name} {drain} {gate} {source} {bulk} sg13_hv_nmos w={width}u l={length}u ng=1}
    probe {@n.{name}.nsg13_hv_nmos[{parameter}]}
    length_min 0.45
    lengths {0.45 0.6 0.8 1 1.5 2 3 4}
    avt 7
}

device pmos {
    model sg13_hv_pmos
    polarity p
    instance {{name} {drain} {gate} {source} {bulk} sg13_hv_pmos w={width}u l={length}u ng=1}
    probe {@n.{name}.nsg13_hv_pmos[{parameter}]}
    length_min 0.4
    lengths {0.4 0.6 0.8 1 1.5 2 3 4}
    avt 4.5
}

# default gm/ID (S/A) and length (um) of each role; a specification can
# override them. multiple is the number of fingers that the role's leaf-cell
# pattern repeats, as on sky130. Chosen for this kit by size runs of
# spec/boosted_opamp.spec with role lines (build/study/sg13g2): the second
# stage at gm/ID 10 left M8 17 mV at ff_hot_high and stopped every count
# (DR23); with the cascodes at 10 and 6, M10 at gm/ID 4 and L = 0.4 um and
# both boosters at L = 2 um (which lifts node 1a for M1, whose booster is one
# finger already) two units per Cc gave 60.3 deg at ff_cold_high. The mirror
# at L = 4 um put its pole (DR11) at 14.9 MHz, on the unity-gain frequency;
# at L = 2 um the same count gives 65.6 deg there (size run m1, against 63.3
# deg at 3 um and 66.7 deg at 1.5 um), and the predicted offset is 0.611 mV.
role input_pair   {device nmos gmid 15  length 2 multiple 4 finger_widths {2 5}}
role cascode_n    {device nmos gmid 10  length 1 multiple 2 finger_widths {2 5}}
role mirror       {device pmos gmid 5   length 2 multiple 2 finger_widths {2 5}}
role cascode_p    {device pmos gmid 6   length 1 multiple 2 finger_widths {2 5}}
role booster_n    {device nmos gmid 4.5 length 2 multiple 1 finger_widths {2 5}}
role booster_p    {device pmos gmid 4.5 length 2 multiple 1 finger_widths {2 5}}
role shifter_n    {device nmos gmid 16  length 1 multiple 1 finger_widths {2 5}}
role shifter_p    {device pmos gmid 16  length 1 multiple 1 finger_widths {2 5}}
role bias_n       {device nmos gmid 10  length 2 multiple 1 finger_widths {2 5}}
role bias_p       {device pmos gmid 10  length 2 multiple 1 finger_widths {2 5}}
role second_stage {device pmos gmid 4   length 0.4 multiple 1 finger_widths {2 5}}

# MD7, the start-up diode across M7, with three fingers where sky130's has
# two. With two, the schematic stayed in a limit cycle of about 4 MHz after
# the 1 us VDD ramp at ss_cold_low and fs_cold_low under the startup bench's
# 20 ns step cap, and with one or none it cycled under a 2 ns cap too; with
# three every corner reaches its state after both ramps at either cap, and
# after each booster output is started at each rail, while MD7 stays at
# least 194 mV under its threshold in operation and the phase margin moves by
# at most 0.06 deg (runs on copies of the schematic, build/helper_startup_sg13g2)
startup_size MD7 {finger_width 2 fingers 3 length 1}

# MIM unit of the compensation capacitors. The density is cap_carea of
# models/cornerCAP.lib at cap_typ, 10 % more at cap_wcs (the slow corners'
# high set) and 10 % less at cap_bcs (the fast corners' low set). The side
# extension stands for the sidewall term CJSW = 40e-18 F/um of model
# cmim_core in models/capacitors_mod.lib, which no corner moves, as
# 2 CJSW / cap_carea, so a 26 um unit is 1.018 pF, the figure ngspice gives
# for cap_cmim at cap_typ.
capacitor {model cap_cmim density 1.5e-15 side_extension 0.0533 unit_side 26
    instance {{name} {plus} {minus} cap_cmim w={side}u l={side}u}
    low {density 1.35e-15 side_extension 0.0593} high {density 1.65e-15 side_extension 0.0485}}

# capacitance in fF that the layout may add to each wired node: the first
# estimates of DR24, which sky130's extracted tile has since exceeded (its kit
# file gives the measured figures); no SG13G2 layout exists to measure
wiring_allowance {n1 50 n2 30 n3 50 n4 50 out 100}

# The tool's phase margin minus the schematic's where the two differ most,
# from the SG13G2 schematic runs of these roles: the sizes that they gave,
# written to a schematic and run through the seeded ac bench at every
# corner. The run before it, on the mirror at L = 4 um, differed by 6.7 deg
# (60.8 against 54.1 at ff_hot_high, build/study/sg13g2/sch2).
phase_margin_error 2.1 {signoff run signoff/boosted_opamp_sg13g2.toml on the schematic of these roles with MD7 at three fingers, ff_cold_high: 65.58 deg from the tool, 63.48 deg on the schematic (63.54 deg with two fingers, build/study/sg13g2/m1)}

sweep vgs {0 2.7 0.025}
sweep vds {0.025 1.0 0.025} {1.1 3.6 0.1}
sweep vsb {0 2.0 0.25}
supply_max 3.6

floor 1e-12

# the locked limits' corners, slow with cap_wcs and fast with cap_bcs
corner tt           process tt temperature 27  vdd 3.3
corner ss_hot_low   process ss temperature 125 vdd 2.7 capacitance high
corner ss_cold_low  process ss temperature -40 vdd 2.7 capacitance high
corner ff_cold_high process ff temperature -40 vdd 3.6 capacitance low
corner ff_hot_high  process ff temperature 125 vdd 3.6 capacitance low
corner sf_cold_low  process sf temperature -40 vdd 2.7
corner fs_cold_low  process fs temperature -40 vdd 2.7
