* SG13G2 sg13_hv_nmos at one bias: op current and gm, capacitances from two ac runs
* The test replaces {library}, {vgs}, {vds}, {vsb}, {width} and {length}, writes a
* .spiceinit that loads the kit's OSDI models, then runs ngspice -b
.lib {library} mos_tt
.temp 27
VG g 0 {vgs} ac 1
VD d 0 {vds} ac 0
VB b 0 {-vsb}
XM1 d g 0 b sg13_hv_nmos w={width}u l={length}u ng=1
.control
op
let id = @n.xm1.nsg13_hv_nmos[ids]
let gm = @n.xm1.nsg13_hv_nmos[gm]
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
