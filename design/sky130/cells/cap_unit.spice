* cap_unit: one MIM unit of the compensation capacitors, about 0.9 pF
.subckt cap_unit top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends cap_unit
