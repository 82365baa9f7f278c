* sky130 nfet_g5v0d10v5 at one bias: op current and gm, capacitances from two ac runs
* The test replaces {library}, {vgs}, {vds}, {vsb}, {width} and {length}, then runs ngspice -b
.lib {library} tt
.temp 27
VG g 0 {vgs} ac 1
VD d 0 {vds} ac 0
VB b 0 {-vsb}
XM1 d g 0 b sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} nf=1 ad={0.145*{width}} as={0.145*{width}} pd={{width}+0.29} ps={{width}+0.29}
.control
op
let id = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
print id gm
ac lin 1 1meg 1meg
let cgg = abs(imag(i(VG))) / (2 * PI * 1e6)
print cgg
alter VG ac = 0
alter VD ac = 1
ac lin 1 1meg 1meg
let cdd = abs(imag(i(VD))) / (2 * PI * 1e6)
let cgd = abs(imag(i(VG))) / (2 * PI * 1e6)
print cdd cgd
.endc
.end
