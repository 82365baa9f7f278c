* cap_unit capacitance at tt from an AC current at 1 MHz (the test writes the kit path in front)
.include ../../../design/sky130/cells/cap_unit.spice
Vdrive top 0 dc 0 ac 1
Xunit top 0 cap_unit
.control
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(Vdrive))) / (2 * PI * 1e6)
print capacitance
.endc
.end
