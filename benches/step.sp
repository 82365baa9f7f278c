* step: 1 % settling and overshoot of boosted_opamp as a unity-gain follower
*
* The input steps from VDD/2 to VDD/2 + 100 mV at 200 ns and back at 1200 ns,
* with 1 ns edges. Each edge is judged in its own window, which ends where
* the next edge starts (design review DR20): the rising edge from 201 ns to
* 1199 ns, the falling edge from 1201 ns to 2199 ns. The target of each edge
* is the new input level plus the follower's error before the first edge,
* which holds the offset. settle_ns is the time from the edge after which the
* output stays within 1 % of the step (1 mV) of its target until the window
* ends. An edge whose output is outside the band at the end of its window
* gets no settle_ns (DR19), which is why the bench lists it in may_fail.
*
* Prints settle_ns and overshoot_pct once per edge, rising edge first, and
* follower_error_mv before the first edge.
*
* benches/seeded.tcl runs it after a seed run of the same follower whose
* transient fallback, where ngspice's DC solve needs it, runs 2 ms in 1 us
* steps in place of ngspice's 10 us in 100 ns steps, which left the SG13G2
* follower unsettled or failed in some mismatch samples; the seed's node
* voltages are the .nodeset of this deck's own run.
* seed: optran 1 1 1 1u 2m 0

Vsupply vdd 0 {vdd}
Ireference vdd ibias {ibias}
Vinput inp 0 pulse({vdd/2} {vdd/2+0.1} 200n 1n 1n 999n 4u)
Xdut inp out out ibias vdd 0 boosted_opamp
Cload out 0 10p

.control
tran 0.1n 2200n 0 0.5n
let error = v(out) - v(inp)
meas tran follower_error find error at=199n
let follower_error_mv = follower_error * 1000
print follower_error_mv
let band = 1e-3
let deviation = abs(error - follower_error)

* rising edge
let time_ns = (time - 200n) * 1e9
meas tran rise_end_deviation find deviation at=1199n
let inside = rise_end_deviation lt band
let judged = deviation * inside + (1 - inside)
meas tran settle_ns find time_ns when judged=band cross=last from=201n to=1199n
meas tran rise_peak max error from=201n to=1199n
let overshoot = (rise_peak - follower_error) * 1000
let overshoot_pct = (overshoot + abs(overshoot)) / 2
print overshoot_pct

* falling edge
let time_ns = (time - 1200n) * 1e9
meas tran fall_end_deviation find deviation at=2199n
let inside = fall_end_deviation lt band
let judged = deviation * inside + (1 - inside)
meas tran settle_ns find time_ns when judged=band cross=last from=1201n to=2199n
meas tran fall_least min error from=1201n to=2199n
let overshoot = (follower_error - fall_least) * 1000
let overshoot_pct = (overshoot + abs(overshoot)) / 2
print overshoot_pct
.endc
.end
