* sky130 g5v0d10v5 transistor, one finger w=5 l=1: gm over a VDS sweep at one VGS
* The test replaces {library}, {model}, {vg}, {vb}, {vd_start}, {vd_stop} and {vd_step},
* signed for the device's polarity, then runs ngspice -b
.lib {library} tt
.temp 27
VG g 0 {vg}
VD d 0 0
VB b 0 {vb}
XM1 d g 0 b {model} w=5 l=1 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(d) @m.xm1.m{model}[gm]
dc VD {vd_start} {vd_stop} {vd_step}
wrdata gm.txt v(d) @m.xm1.m{model}[gm]
.endc
.end
