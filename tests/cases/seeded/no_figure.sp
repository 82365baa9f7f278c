* seeded case: a deck whose .control block measures and prints nothing, which the command must refuse
Vsupply vdd 0 {vdd}
Ireference vdd ibias {ibias}
Vinput inp 0 {vdd/2}
Xdut inp out out ibias vdd 0 boosted_opamp
.control
op
.endc
.end
