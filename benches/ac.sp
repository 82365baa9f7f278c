* ac: open-loop gain, unity-gain frequency and phase margin of boosted_opamp
*
* A 1 GOhm and 1 F servo from out to inn holds the operating point at VDD/2
* (its corner is 0.16 nHz). The AC source drives inn through the 1 F with inp
* at AC ground, the path that the follower closes (design review DR14). Every
* figure is v(out)/(v(inp) - v(inn)) at the op-amp's own pins, so the servo
* never enters one (DR22), and the gain is read on the plateau at 1 uHz (DR16).
*
* benches/seeded.tcl runs it after a seed run whose servo is closed hard by
* the lines below, and whose transient fallback, where ngspice's DC solve
* needs it, runs 2 ms in 1 us steps: a booster output that no loop holds
* (the booster_tied fault) settles over milliseconds. The seed's node
* voltages are the .nodeset of this deck's own run, whose servo is unchanged.
* seed: alter Rservo 1
* seed: alter Cservo 1e-12
* seed: optran 1 1 1 1u 2m 0
*
* Prints gain_db, ugf_mhz and pm_deg. A response that never falls through
* 0 dB leaves ugf_mhz and pm_deg without a number (may_fail).

Vsupply vdd 0 {vdd}
Ireference vdd ibias {ibias}
Vcommon inp 0 {vdd/2}
Xdut inp inn out ibias vdd 0 boosted_opamp
Cload out 0 10p
Rservo out inn 1G
Cservo inn drive 1
Vdrive drive 0 dc 0 ac 1

.control
ac dec 50 1e-6 1e10
let gain = v(out) / (v(inp) - v(inn))
let gain_magnitude_db = db(gain)
let margin = 180 + cph(gain) * 180 / pi
let frequency_mhz = real(frequency) / 1e6
meas ac gain_db find gain_magnitude_db at=1e-6
meas ac ugf_mhz find frequency_mhz when gain_magnitude_db=0 fall=1
meas ac pm_deg find margin when gain_magnitude_db=0 fall=1
.endc
.end
