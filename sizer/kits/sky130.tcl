# sky130: the 5 V devices of the combined continuous models
kit sky130

# The combined library is continuous in W and L and is the one signoff loads.
# The per-size models under libs.ref are micro-binned and fail off their bins.
library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}

# process -> deck lines; each section also loads nominal resistors and capacitors
section tt {.lib {library} tt}
section ss {.lib {library} ss}
section ff {.lib {library} ff}
section sf {.lib {library} sf}
section fs {.lib {library} fs}

spiceinit {}

# BSIM4 reports its intrinsic capacitances without the overlaps, and its cgd
# and cdg as the derivatives dQg/dVd and dQd/dVg, both negative. cm is the
# transcapacitance, by how much the drain's charge follows the gate more than
# the gate's follows the drain: in a long device it delays the drain current
# by about cm/gm (0.9 ns in the input pair), which the signal model needs.
defaults {
    parameters {id gm gds gmbs vth vdsat cgg cgso cgdo cgd cdd capbd cdg}
    columns {
        id {$id} gm {$gm} gds {$gds} gmb {$gmbs}
        cgg {$cgg + $cgso + $cgdo} cgd {$cgdo - $cgd} cdd {$cdd + $cgdo + $capbd}
        vth {$vth} vdsat {$vdsat} cm {$cgd - $cdg}
    }
    length_min 0.5
    length_max 20
    width_min 0.42
    width_max 100
    finger_widths {2 5}
    lengths {0.5 0.6 0.8 1 1.5 2 3 4}
}

# The library sets .option scale=1.0u, so w and l are written in um. avt is
# sw_mm_vth0 of each device in continuous/models_global.spice (there in V um),
# where the PMOS figure is marked as an estimate.
# The kit's transistors default to no drain or source diffusion, so each
# finger gets its share of the 0.29 um strips that the layout generator draws
# between gates: half a strip on each side, as in a row of fingers that share
# them. Without it the tables' Cdd would hold no junction.
device nmos {
    model sky130_fd_pr__nfet_g5v0d10v5
    polarity n
    instance {{name} {drain} {gate} {source} {bulk} sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} nf=1 ad={0.145*{width}} as={0.145*{width}} pd={{width}+0.29} ps={{width}+0.29}}
    probe {@m.{name}.msky130_fd_pr__nfet_g5v0d10v5[{parameter}]}
    avt 8.2
}

device pmos {
    model sky130_fd_pr__pfet_g5v0d10v5
    polarity p
    instance {{name} {drain} {gate} {source} {bulk} sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length} nf=1 ad={0.145*{width}} as={0.145*{width}} pd={{width}+0.29} ps={{width}+0.29}}
    probe {@m.{name}.msky130_fd_pr__pfet_g5v0d10v5[{parameter}]}
    avt 12
}

# Default gm/ID (S/A) and length (um) of each role; a specification can
# override them. The size command takes the lengths of the pair and the
# mirror up for offset, and the shifter diodes' fingers and M10's length for
# headroom and phase margin. The boosters are long so that one 2 um finger
# still runs near gm/ID 4.5, and M10 and the NMOS mirrors run low in gm/ID for
# VSG10 (node 2, DR23) and the tail's knee.
# multiple is the number of fingers that the role's leaf-cell pattern repeats:
# four for the common-centroid pair (ABBA over BAAB), two for the matched
# halves of the cascodes and the mirror. The tool takes the widest of a role's
# finger widths at which the device stays within a factor of 1.5 of the
# width that its gm/ID asks, because every finger is an instance in every
# simulation.
role input_pair   {device nmos gmid 15  length 2   multiple 4 finger_widths {2 5}}
role cascode_n    {device nmos gmid 12  length 1   multiple 2 finger_widths {2 5}}
role mirror       {device pmos gmid 6   length 4   multiple 2 finger_widths {2 5}}
role cascode_p    {device pmos gmid 10  length 1   multiple 2 finger_widths {2 5}}
role booster_n    {device nmos gmid 4.5 length 2   multiple 1 finger_widths {2 5}}
role booster_p    {device pmos gmid 4.5 length 2   multiple 1 finger_widths {2 5}}
role shifter_n    {device nmos gmid 16  length 1   multiple 1 finger_widths {2 5}}
role shifter_p    {device pmos gmid 16  length 1   multiple 1 finger_widths {2 5}}
role bias_n       {device nmos gmid 12  length 2   multiple 1 finger_widths {2 5}}
role bias_p       {device pmos gmid 10  length 2   multiple 1 finger_widths {2 5}}
role second_stage {device pmos gmid 6   length 0.5 multiple 1 finger_widths {2 5}}

# MIM unit of the compensation capacitors: density is sw_cap_mim_ca and the
# side extension sw_cap_mim_dw of continuous/parameters_cap_nom.spice. The
# models grow each drawn side by it, so a 15 um unit is 0.459 pF. The
# capacitance corners of parameters_cap_low.spice and parameters_cap_high.spice
# move both, by -12.1 % and +12.9 % on a 15 um unit.
capacitor {model sky130_fd_pr__cap_mim_m3_1 density 2e-15 side_extension 0.15 unit_side 15
    instance {{name} {plus} {minus} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}}
    low {density 1.78e-15 side_extension 0.055} high {density 2.23e-15 side_extension 0.245}}

# Capacitance in fF that the layout may add to each node that it wires, to
# every net but the far plate of a capacitor of the topology table
# (tools/wiring.tcl). The model and the small-signal netlist carry it, and
# the extracted netlist is held inside it. Nodes 1 to 4 take what the
# extracted tile of commit a749d24 measured, rounded up to 5 fF; the output
# keeps 100 fF against its 188.5 fF until M9 is the class-AB sink, because
# more makes the sizing exit 3 (boosted_opamp on sky130: layout, Wiring
# capacitance).
wiring_allowance {n1 110 n2 40 n3 85 n4 135 out 100}

# The tool's phase margin minus the extracted netlist's where the two differ
# most, rounded up to 0.1 deg (the schematic's run on commit f762bee gave
# 5.0 deg, 61.6 against 56.6 deg at ff_cold_high)
phase_margin_error 4.8 {signoff run signoff/boosted_opamp_sky130.toml --only spec on the extracted tile of commit a749d24, ff_cold_high: 60.4 deg from the tool with the measured wiring allowances, 55.67 deg extracted}

# magnitudes in volts; VDS is fine below 1 V, where the knee lies
sweep vgs {0 2.7 0.025}
sweep vds {0.025 1.0 0.025} {1.1 3.6 0.1}
sweep vsb {0 2.0 0.25}
supply_max 3.6

# leakage floor in A per um of finger width; points at or below it form no gm/ID
floor 1e-12

# the corners of the locked limits
corner tt           process tt temperature 27  vdd 3.3
corner ss_hot_low   process ss temperature 125 vdd 2.7 capacitance high
corner ss_cold_low  process ss temperature -40 vdd 2.7 capacitance high
corner ff_cold_high process ff temperature -40 vdd 3.6 capacitance low
corner ff_hot_high  process ff temperature 125 vdd 3.6 capacitance low
corner sf_cold_low  process sf temperature -40 vdd 2.7
corner fs_cold_low  process fs temperature -40 vdd 2.7
