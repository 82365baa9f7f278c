* mc: input offset of boosted_opamp, one mismatch sample per run
*
* Unity-gain follower at VDD/2; offset_mv is v(out) - v(inp), the offset
* referred to the input as the follower's gain is near one.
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
let offset_mv = (v(out) - v(inp)) * 1000
print offset_mv
.endc
.end
