* shifter_leakage_sg13g2: prints the body and drain-junction currents in A of MLS1 and MSN1 on s1 and of MLS3 and MSP3 on s3 at 125 C on SG13G2; run it as ngspice -b from a folder whose .spiceinit holds the osdi lines of sizer/kits/sg13g2.tcl

* corner ss_hot_low; for ff_hot_high load section mos_ff and set hot_high = 1
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.param hot_high = 0
.temp 125

* node voltages at VDD/2 from the op bench (benches/op.sp) on
* design/sg13g2/boosted_opamp.spice at the locked ss_hot_low and ff_hot_high
* corners, run through crubs::bench::run with v(xdut.s1), s3 and n3a printed
.param vdd = {hot_high ? 3.6 : 2.7}
.param v_s1 = {hot_high ? 2.2387 : 1.7730}
.param v_s3 = {hot_high ? 2.5289 : 1.5754}
.param v_n3a = {hot_high ? 3.0603 : 2.1920}

* The fingers are written exactly as the schematic writes them. Given no as,
* the kit's subcircuits compute the strips themselves, and a finger of ng = 1
* gets ad = as = 0.34 um x W and pd = ps = 2 (W + 0.34 um), their z1. PSP
* (swjuncap = 3) then counts the gate edge apart from the rest of the
* perimeter. A layout that shares its strips between fingers (ng > 1 gives
* the inner drains 0.19 um each) has less bottom and STI edge, so the NMOS
* figures are an upper bound. Most of a PMOS finger's current comes from its
* gate edge, which no layout shortens.

* ngspice's gmin would add 1 pS times the reverse bias, about 2 pA, eight
* times what an MLS1 finger leaks here. PSP through OSDI takes none of it
* across its junctions, so the low value only guards against a model that does.
.option gmin = 1e-15

Vdd n_vdd 0 {vdd}
Vs1 n_s1 0 {v_s1}
Vs3 n_s3 0 {v_s3}
Vn3a n_n3a 0 {v_n3a}

* MLS1, gate and source on the substrate to keep the channel current out of the body
Vb_mls1 b_mls1 0 0
XMLS1_1 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_2 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_3 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_4 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_5 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_6 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_7 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_8 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_9 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_10 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_11 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_12 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_13 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_14 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1
XMLS1_15 n_s1 0 0 b_mls1 sg13_hv_nmos w=5u l=1u ng=1

* MSN1, source, gate and n-well on VDD
Vb_msn1 n_vdd b_msn1 0
XMSN1_1 n_s1 n_vdd n_vdd b_msn1 sg13_hv_pmos w=5u l=2u ng=1
XMSN1_2 n_s1 n_vdd n_vdd b_msn1 sg13_hv_pmos w=5u l=2u ng=1

* MLS3, source, gate and its own n-well on n3a
Vb_mls3 n_n3a b_mls3 0
XMLS3_1 n_s3 n_n3a n_n3a b_mls3 sg13_hv_pmos w=5u l=1u ng=1
XMLS3_2 n_s3 n_n3a n_n3a b_mls3 sg13_hv_pmos w=5u l=1u ng=1
XMLS3_3 n_s3 n_n3a n_n3a b_mls3 sg13_hv_pmos w=5u l=1u ng=1

* MSP3, gate and source on the substrate
Vb_msp3 b_msp3 0 0
XMSP3_1 n_s3 0 0 b_msp3 sg13_hv_nmos w=2u l=2u ng=1

* one MLS1 finger with the kit's strips written out
Vb_drawn b_drawn 0 0
XDRAWN n_s1 0 0 b_drawn sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
op
let vdd = v(n_vdd)
let mls1_leak = i(Vb_mls1)
let msn1_leak = i(Vb_msn1)
let mls3_leak = i(Vb_mls3)
let msp3_leak = i(Vb_msp3)
let s1_leak = mls1_leak + msn1_leak
let s3_leak = mls3_leak + msp3_leak
let s1_net_out = mls1_leak - msn1_leak
let s3_net_out = msp3_leak - mls3_leak
let drawn_finger_leak = i(Vb_drawn)
print vdd mls1_leak msn1_leak s1_leak s1_net_out mls3_leak msp3_leak s3_leak s3_net_out drawn_finger_leak

* The body currents above also carry the weak avalanche of each channel's
* off current and PSP's GIDL, which at ff_hot_high add 16 % to MLS1 and 45 %
* to MSP3. The drain junctions alone are PSP's own ijd, summed over the
* fingers and signed as the body currents.
let mls1_junction = -(@n.xmls1_1.nsg13_hv_nmos[ijd] + @n.xmls1_2.nsg13_hv_nmos[ijd] + @n.xmls1_3.nsg13_hv_nmos[ijd] + @n.xmls1_4.nsg13_hv_nmos[ijd] + @n.xmls1_5.nsg13_hv_nmos[ijd] + @n.xmls1_6.nsg13_hv_nmos[ijd] + @n.xmls1_7.nsg13_hv_nmos[ijd] + @n.xmls1_8.nsg13_hv_nmos[ijd] + @n.xmls1_9.nsg13_hv_nmos[ijd] + @n.xmls1_10.nsg13_hv_nmos[ijd] + @n.xmls1_11.nsg13_hv_nmos[ijd] + @n.xmls1_12.nsg13_hv_nmos[ijd] + @n.xmls1_13.nsg13_hv_nmos[ijd] + @n.xmls1_14.nsg13_hv_nmos[ijd] + @n.xmls1_15.nsg13_hv_nmos[ijd])
let msn1_junction = -(@n.xmsn1_1.nsg13_hv_pmos[ijd] + @n.xmsn1_2.nsg13_hv_pmos[ijd])
let mls3_junction = -(@n.xmls3_1.nsg13_hv_pmos[ijd] + @n.xmls3_2.nsg13_hv_pmos[ijd] + @n.xmls3_3.nsg13_hv_pmos[ijd])
let msp3_junction = -(@n.xmsp3_1.nsg13_hv_nmos[ijd])
let s1_junction_net_out = mls1_junction - msn1_junction
let s3_junction_net_out = msp3_junction - mls3_junction
print mls1_junction msn1_junction s1_junction_net_out mls3_junction msp3_junction s3_junction_net_out
.endc
.end
