* op: supply current and the protected drain-source voltages of boosted_opamp
*
* Unity-gain follower at VDD/2. idd_ua is all the current from VDD, the
* reference current included. The VDS of M1, M2, M4, M5, M6 and M8 (in mV,
* PMOS as source to drain) are read on the nets of the top cell, for the
* comparison with the sizing report's headroom table (design review DR6, DR23).
*
* benches/seeded.tcl runs it after a seed run of the same follower whose
* transient fallback, where ngspice's DC solve needs it, runs 2 ms in 1 us
* steps in place of ngspice's 10 us in 100 ns steps, which left the SG13G2
* follower unsettled or failed in some mismatch samples; the seed's node
* voltages are the .nodeset of this deck's own run.
* seed: optran 1 1 1 1u 2m 0

Vsupply vdd 0 {vdd}
Ireference vdd ibias {ibias}
Vinput inp 0 {vdd/2}
Xdut inp out out ibias vdd 0 boosted_opamp
Cload out 0 10p

.control
op
let idd_ua = -i(Vsupply) * 1e6
let vds_m1_mv = (v(xdut.n1a) - v(xdut.tail)) * 1000
let vds_m2_mv = (v(xdut.n1) - v(xdut.tail)) * 1000
let vds_m4_mv = (v(xdut.n2) - v(xdut.n1)) * 1000
let vds_m5_mv = (v(vdd) - v(xdut.n3a)) * 1000
let vds_m6_mv = (v(vdd) - v(xdut.n3)) * 1000
let vds_m8_mv = (v(xdut.n3) - v(xdut.n2)) * 1000
print idd_ua vds_m1_mv vds_m2_mv vds_m4_mv vds_m5_mv vds_m6_mv vds_m8_mv
.endc
.end
