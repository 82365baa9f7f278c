# kit file case: the instance names a model the kit does not have, so ngspice
# reports an error in its log and the run must fail
kit wrong_model
library {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib}
section tt {.lib {library} mos_tt}
spiceinit {
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
}
device nmos {
    model nokit_nmos
    polarity n
    instance {{name} {drain} {gate} {source} {bulk} nokit_nmos w={width}u l={length}u ng=1}
    probe {@n.{name}.nnokit_nmos[{parameter}]}
    parameters {ids gm}
    columns {id {$ids} gm {$gm} gds 0 gmb 0 cgg 0 cgd 0 cdd 0 vth 0 vdsat 0 cm 0}
    length_min 0.45
    length_max 10
    width_min 0.3
    width_max 10
    finger_widths {5}
    lengths {1}
}
sweep vgs {0 1.6 0.025}
sweep vds {0.5 1.5 0.25}
sweep vsb {0 0.5 0.5}
supply_max 3.6
floor 1e-12
corner tt process tt temperature 27 vdd 3.3
role input_pair   {device nmos gmid 15  length 2 multiple 1 finger_widths {5}}
role cascode_n    {device nmos gmid 12  length 1 multiple 1 finger_widths {5}}
role mirror       {device nmos gmid 5   length 4 multiple 1 finger_widths {5}}
role cascode_p    {device nmos gmid 10  length 1 multiple 1 finger_widths {5}}
role booster_n    {device nmos gmid 4.5 length 1 multiple 1 finger_widths {5}}
role booster_p    {device nmos gmid 4.5 length 1 multiple 1 finger_widths {5}}
role shifter_n    {device nmos gmid 16  length 1 multiple 1 finger_widths {5}}
role shifter_p    {device nmos gmid 16  length 1 multiple 1 finger_widths {5}}
role bias_n       {device nmos gmid 10  length 2 multiple 1 finger_widths {5}}
role bias_p       {device nmos gmid 10  length 2 multiple 1 finger_widths {5}}
role second_stage {device nmos gmid 10  length 0.5 multiple 1 finger_widths {5}}
capacitor {model cap_cmim density 1.5e-15 side_extension 0.0533 unit_side 26
    instance {{name} {plus} {minus} cap_cmim w={side}u l={side}u}}
wiring_allowance {n1 50 n2 30 n3 50 n4 50 out 100}
phase_margin_error 5.0 {a test case, no run}
