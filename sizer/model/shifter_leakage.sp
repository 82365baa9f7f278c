* shifter_leakage: prints the drain-junction (bulk) current in A of MLS1 and MSN1 on s1 and of MLS3 and MSP3 on s3 at 125 C; run alone from the project root with ngspice -b sizer/model/shifter_leakage.sp

* corner ss_hot_low; for ff_hot_high load section ff and set hot_high = 1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param hot_high = 0
.temp 125

* node voltages at VDD/2 from the op bench (benches/op.sp) on
* design/sky130/boosted_opamp.spice at the locked ss_hot_low and ff_hot_high
* corners, run through crubs::bench::run with v(xdut.s1), s3 and n3a printed
.param vdd = {hot_high ? 3.6 : 2.7}
.param v_s1 = {hot_high ? 2.2196 : 1.7514}
.param v_s3 = {hot_high ? 2.3192 : 1.3718}
.param v_n3a = {hot_high ? 3.0728 : 2.2042}

* The kit's subcircuits default to ad = pd = 0, which leaves the junction no
* area and no perimeter, so every finger gets the drain and source strip of
* a single-finger generator device (0.29 um). A multi-finger layout shares
* its strips and leaks less, so these figures are an upper bound. The name
* can't be sd, which the kit's subcircuit defines for itself and would win.
.param strip = 0.29

* ngspice puts gmin across every junction, which at 1e-12 S would add about
* as much as a PMOS finger leaks here.
.option gmin = 1e-15

Vdd n_vdd 0 {vdd}
Vs1 n_s1 0 {v_s1}
Vs3 n_s3 0 {v_s3}
Vn3a n_n3a 0 {v_n3a}

* MLS1, gate and source on the substrate to keep the channel current out of the bulk
Vb_mls1 b_mls1 0 0
XMLS1_1 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_2 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_3 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_4 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_5 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_6 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_7 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_8 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_9 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_10 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_11 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_12 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_13 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_14 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS1_15 n_s1 0 0 b_mls1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}

* MSN1, source, gate and n-well on VDD
Vb_msn1 n_vdd b_msn1 0
XMSN1_1 n_s1 n_vdd n_vdd b_msn1 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}

* MLS3, source, gate and its own n-well on n3a
Vb_mls3 n_n3a b_mls3 0
XMLS3_1 n_s3 n_n3a n_n3a b_mls3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS3_2 n_s3 n_n3a n_n3a b_mls3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS3_3 n_s3 n_n3a n_n3a b_mls3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS3_4 n_s3 n_n3a n_n3a b_mls3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS3_5 n_s3 n_n3a n_n3a b_mls3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS3_6 n_s3 n_n3a n_n3a b_mls3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS3_7 n_s3 n_n3a n_n3a b_mls3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}
XMLS3_8 n_s3 n_n3a n_n3a b_mls3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}

* MSP3, gate and source on the substrate
Vb_msp3 b_msp3 0 0
XMSP3_1 n_s3 0 0 b_msp3 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad={strip*5} pd={2*(5+strip)} as={strip*5} ps={2*(5+strip)}

* one MLS1 finger left at the kit's default ad = pd = 0
Vb_bare b_bare 0 0
XBARE n_s1 0 0 b_bare sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1

.control
op
let vdd = v(n_vdd)
let mls1_leak = i(Vb_mls1)
let msn1_leak = i(Vb_msn1)
let mls3_leak = i(Vb_mls3)
let msp3_leak = i(Vb_msp3)
let s1_leak = mls1_leak + msn1_leak
let s3_leak = mls3_leak + msp3_leak
let bare_finger_leak = i(Vb_bare)
print vdd mls1_leak msn1_leak s1_leak mls3_leak msp3_leak s3_leak bare_finger_leak
.endc
.end
