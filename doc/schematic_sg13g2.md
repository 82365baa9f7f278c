# boosted_opamp on SG13G2: schematic results

These are the figures of the transistor-level schematic design/sg13g2/boosted_opamp.spice at every corner of the SG13G2 limits, with the sizes that `make sizing` chose (two cap_cmim units per Cc, M9 at 206 µA at the nominal reference, MD7 at three fingers). No SG13G2 layout exists yet, so every row is held to the schematic, and each stands in signoff/pending until the layout is signed off. Each table names the run that made it, and every run leaves its decks and logs under build/.

The schematic is generated: `make schematic` writes it from the committed sizes file design/sg13g2/boosted_opamp.sizes and the topology table sizer/boosted_opamp.topology, the same table as sky130's, without running the sizer. Every device is sg13_hv_nmos or sg13_hv_pmos with an explicit l inside the kit file's ranges, one instance per finger (ng = 1), and the capacitors are cap_cmim units.

Runs:

| Run | Command | Where it leaves its logs |
|---|---|---|
| sign-off | `signoff run signoff/boosted_opamp_sg13g2.toml` on the working tree of this change, under `taskset -c 2-7` beside other runs (spec check 155 s) | build/signoff/boosted_opamp_sg13g2/ (spec/ for the benches, faults/ for the planted faults) |
| sizing | `make sizing` | build/sizing/sg13g2/, committed as *Sizing of boosted_opamp on sg13g2* |
| role study | `size` on copies of spec/boosted_opamp.spec with role lines | build/study/sg13g2/ |
| model without wiring | the sizing's model on the committed sizes with every wiring allowance at zero | build/helper_schematic_sg13g2/model_nowire.txt |
| op bench, every device | a copy of benches/op.sp that prints the VDS of all 24 devices of the report's headroom table, through benches/seeded.tcl and `signoff sim --schematic` | build/study/op_all/ |
| start-up study | the startup bench and each booster output started at each rail by `.ic`, on copies of the schematic with MD7 at zero to four fingers, under 20 ns and 2 ns step caps | build/helper_startup_sg13g2/ |
| booster probe | `tclsh benches/probes/booster_loop.tcl --kit sg13g2` at tt and ff_cold_high, on the schematic with MD7 at two fingers | build/helper_schematic_sg13g2/probe/ |

## Rows of the specification

From the sign-off run. Settling is given for the rising edge, then the falling edge.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Settling (ns) | Supply (uA) | Start-up |
|---|---|---|---|---|---|---|
| tt | 158.9 | 17.88 | 66.8 | 38.0, 49.3 | 327.4 | 1 |
| ss_hot_low | 154.2 | 12.13 | 69.5 | 57.8, 55.0 | 290.3 | 1 |
| ss_cold_low | 156.5 | 16.34 | 68.7 | 44.0, 39.0 | 289.6 | 1 |
| ff_cold_high | 158.4 | 24.54 | 63.5 | 26.9, 63.3 | 364.4 | 1 |
| ff_hot_high | 155.5 | 18.17 | 63.9 | 36.0, 55.6 | 362.0 | 1 |
| sf_cold_low | 156.6 | 19.53 | 66.6 | 35.7, 45.3 | 322.1 | 1 |
| fs_cold_low | 155.5 | 20.01 | 66.1 | 34.1, 46.9 | 323.5 | 1 |
| Limit | ≥ 100 | ≥ 10 | ≥ 55 | ≤ 200 | ≤ 500 | = 1 |

Every row of the specification holds at every corner on the schematic, and so do our own rows. The least margins are the phase margin at ff_cold_high, 8.5° over the row, and the unity-gain frequency at ss_hot_low, 2.13 MHz over. Our own row boosted_gain, at least 137 dB, holds with 154.2 dB at ss_hot_low, and the startup row holds at every corner after both ramps. The stretch row of offset, 30 mismatch samples at tt, gives σ = 0.547 mV against 1 mV.

The ac, step, op and mc benches run through benches/seeded.tcl: a seed run whose node voltages become the .nodeset of the unchanged deck, so that every operating point is a Newton solution. Without it ngspice found no DC point for the ac bench's 1 GOhm servo at tt, ff_cold_high, sf_cold_low and fs_cold_low, and its transient fallback held inn near 0 V, so the gain read −131 dB to −136 dB; at ss_hot_low, where the plain deck converged, both give the same figures. The followers of the other benches reached their point only through that fallback at tt, ss_cold_low, ff_cold_high and fs_cold_low and in 10 of the 30 mismatch samples, and the point was not settled: in the first sign-off run of these sizes, with the plain decks (log kept as build/study/sg13g2_signoff1.log), the op bench read 378.3 µA at ff_cold_high and 318.1 µA at tt where the Newton solution of the seeded run gives 364.4 µA and 327.4 µA, and one mismatch sample found no point at all until the seed's fallback was given 2 ms. In this run no measuring run needed the fallback. On the sky130 tile the seeded benches give every figure of the plain decks to the printed digit but the last.

## Choice of Cc

A unit is a 26 µm square of cap_cmim, 1.018 pF at nominal density, 10 % more on the slow corners (cap_wcs) and 10 % less on the fast ones (cap_bcs), as the limits load them. The counts tried by the sizing:

| Units per Cc | Cc (pF) | Worst PM, predicted (deg) | Outcome |
|---|---|---|---|
| 2 | 2.036 | 65.6 (ff_cold_high) | taken |
| 4 | 4.073 | 65.6 (ff_hot_high) | passed over, since M9 would need 250 µA for a linear step where the budget leaves 190 µA |

A count is accepted where it clears the 55° row by the kit's measured error, 2.1°, taken from the schematic run of these sizes (65.6° predicted, 63.54° on the schematic at ff_cold_high). Before that run the kit file held 6.7°, from the first schematic run on the roles before the mirror was shortened. The roles were chosen by size runs of the default specification. The second stage at gm/ID 10 left M8 17 mV at ff_hot_high and stopped every count (DR23). With the PMOS mirror at L = 4 µm its pole, gm5 over the capacitance at the gates of M5 and M6 (DR11), lay at 14.9 MHz, on the unity-gain frequency: the tool predicted 60.3° and the schematic gave 53.4° at ff_cold_high. At L = 2 µm the tool predicts 65.6° with the same count (63.3° at 3 µm and 66.7° at 1.5 µm), and the predicted offset is 0.611 mV.

## Prediction error of the tool at tt

| Figure | Tool's model | Small-signal netlist | Schematic | Model minus schematic |
|---|---|---|---|---|
| Gain (dB) | 158.7 | 158.7 | 158.9 | −0.2 |
| UGF (MHz) | 17.98 | 17.93 | 17.88 | +0.6 % |
| Phase margin (deg) | 68.6 | 66.7 | 66.8 | +1.8 |
| Supply current (uA) | 318 | | 327.4 | −2.9 % |
| Offset σ (mV) | 0.611 | | 0.547 (30 samples) | +12 % |

The phase margin at every corner, from the model on the committed sizes without wiring, the model and its netlist as sized, and the sign-off run:

| Corner | Model, no wiring (deg) | Model (deg) | Netlist (deg) | Schematic (deg) | Model without wiring minus schematic (deg) |
|---|---|---|---|---|---|
| tt | 70.3 | 68.6 | 66.7 | 66.8 | +3.5 |
| ss_hot_low | 72.5 | 71.1 | 69.3 | 69.5 | +3.0 |
| ss_cold_low | 71.9 | 70.4 | 68.5 | 68.7 | +3.2 |
| ff_cold_high | 67.5 | 65.6 | 63.5 | 63.5 | +4.0 |
| ff_hot_high | 67.9 | 66.0 | 63.9 | 63.9 | +4.0 |
| sf_cold_low | 70.0 | 68.4 | 66.4 | 66.6 | +3.4 |
| fs_cold_low | 69.7 | 67.9 | 65.9 | 66.1 | +3.6 |

The schematic has no wiring, so the model's own error is the column without the allowance: 3.0° to 4.0° above the schematic, most at ff_cold_high and ff_hot_high. With the allowance the model lies 1.6° to 2.1° above it (65.58° against 63.48° at ff_cold_high, the kit's error of 2.1°), and its netlist, which frees the tail, 0.2° under to 0.0° over. The model-without-wiring column is the sizing's model evaluated on the committed sizes with every allowance at zero, before MD7's third finger, which moves the schematic's margin by at most 0.06°. The model holds the tail at a fixed share of the input and the bias lines ibias and vbp at AC ground, which a study of the earlier sizes traced to within 0.03° of the schematic (row crubs:sizer:model_gaps).

## Headroom at tt

The VDS of every device of the sizing report's headroom table from a copy of the op bench that prints them all (op-bench run, seeded as the op bench is), against the sizing's drain-source figures, at VDD/2 (mV, source to drain for PMOS):

| Device | Sizing | Schematic | Difference |
|---|---|---|---|
| M1 | 375.4 | 385.5 | +10.1 |
| M2 | 375.4 | 385.5 | +10.1 |
| MB | 785.1 | 786.4 | +1.3 |
| M3 | 1104.1 | 1096.9 | −7.2 |
| M4 | 1056.8 | 1035.4 | −21.3 |
| M5 | 429.0 | 435.7 | +6.7 |
| M6 | 429.0 | 435.7 | +6.7 |
| M7 | 606.4 | 595.5 | −10.9 |
| M8 | 653.8 | 657.0 | +3.2 |
| MGB1 | 1421.4 | 1431.1 | +9.7 |
| MGB2 | 1421.9 | 1431.7 | +9.8 |
| MLN1 | 1093.5 | 1082.5 | −11.0 |
| MLN2 | 1093.0 | 1081.8 | −11.2 |
| MSN1 | 1308.3 | 1292.2 | −16.1 |
| MSN2 | 1308.3 | 1292.2 | −16.1 |
| MGB3 | 1571.2 | 1576.1 | +4.9 |
| MGB4 | 1571.0 | 1575.9 | +4.9 |
| MLP3 | 1728.8 | 1723.9 | −4.9 |
| MLP4 | 1729.0 | 1724.1 | −4.9 |
| MSP3 | 2177.1 | 2166.8 | −10.3 |
| MSP4 | 2177.1 | 2166.8 | −10.3 |
| M10 | 1650.0 | 1650.0 | 0.0 |
| M9 | 1650.0 | 1650.0 | 0.0 |
| MRP | 2502.9 | 2496.2 | −6.7 |

At tt every device but M4 lies within 16.1 mV of the sizing; M4 lies 21.3 mV under it, just outside the 20 mV of design review DR6 and DR23. At the other corners four more figures lie outside: M4 at ff_cold_high (1274.1 mV against 1299.4 mV) and ff_hot_high (1123.9 against 1150.0), and MSN1 and MSN2 at ff_hot_high (1361.3 against 1381.4). Node 2 sits low by the same 20 mV to 26 mV, and the schematic draws 1 % to 4 % more supply current than the model at every corner (327.4 µA against 318 µA at tt, 364.4 against 350 at ff_cold_high, 289.6 against 286 at ss_cold_low). The extra current is in the second stage, whose M9 the model sets from the reference mirror; it was not traced further (row crubs:sizer:sg13g2_second_stage_current). Taken off the sizing's margins over the knee, the differences leave every device well over its target: M4's least margin is 227 mV at ss_hot_low, where it lies 15.2 mV under the sizing. An earlier run of the unseeded op bench had put six figures outside 20 mV, among them M4 at ss_cold_low 44 mV under and M8 33 mV over; those came from unsettled operating points and are 15 mV and 4 mV in this run.

## Booster loops

Tian's two-injection probe at the gates of MGB2 (M4's loop) and MGB4 (M8's loop), on a copy of the schematic in the ac bench's set-up and seeded as the ac bench is, beside the booster loops of the sizing:

| Corner | M4 loop, probe (MHz, deg) | M4 loop, sizing | M8 loop, probe | M8 loop, sizing |
|---|---|---|---|---|
| tt | 9.18, 70.2 | 7.6, 71.7 | 6.22, 78.5 | 5.6, 71.4 |
| ff_cold_high | 12.56, 70.0 | 10.4, 71.5 | 8.69, 77.5 | 7.6, 70.8 |

Every loop has at least 70° of margin. The sizing's model puts M4's loop 17 % too low in frequency with 1.5° more margin than the probe, and M8's loop 10 % to 13 % too low with about 7° less. M4's loop dips under unity between about 15 mHz and 0.3 Hz, because the op-amp is open at AC in this set-up, as M8's loop did on sky130.

## Start-up and the rail starts (DR7)

With MD7 at two fingers, as on sky130, the first sign-off run of these sizes found the op-amp out of its state 5 µs after the 1 µs VDD ramp at ss_cold_low and fs_cold_low: the output swung from −0.43 V to +0.91 V of its target in the last microsecond, MGB3's output sat near VDD and M1's VDS was 1 mV to 10 mV. Runs on copies of the schematic traced it (build/helper_startup_sg13g2). MSP3 and MSP4 pull s3 and s4 down while the supply rises, so MGB3 and MGB4 rail first and turn M7 and M8 off. When the NMOS side wakes, M3 pulls the mirror's gate n4 down, M6 floods node 2 and the output falls, and g3 is then pulled down until M3 lets go and MGB3 rails again: a cycle of about 240 ns, the DR7 cycle of the earlier sky130 sizes, in which MD7 helps only while n4 is low. Under the bench's 20 ns step cap the cycle went on, and under a 2 ns cap it died out; with MD7 at one finger or none it went on under the 2 ns cap as well. The SG13G2 kit file therefore gives MD7 three fingers of 2 µm by 1 µm (startup_size), with which the 1 µs and 100 µs ramps reach the right state at all seven corners under either cap. Four fingers stopped the 100 µs ramp at ss_cold_low with ngspice's "timestep too small" at node ibias.

Each booster output started at each rail by `.ic`, with VDD already up, at tt, ss_cold_low, fs_cold_low and ff_hot_high under 20 ns and 2 ns caps (64 runs of scripts on copies of the schematic in build/helper_startup_sg13g2, since benches/probes/rail_start.tcl is written for sky130) ends in the right state with three fingers, every node within 0.05 mV of the state that the 1 µs ramp reaches. With two fingers, two of the 64 did not (ss_cold_low with g4 at vss cycled, fs_cold_low with g3 at vss stopped at a timestep too small). MD7 stays at least 194 mV under its threshold at every corner in operation, the least at sf_cold_low (0.651 V against 0.845 V), and leaks 0.12 nA to 0.39 nA per finger against 30 µA in M7. The third finger moves the phase margin by at most 0.06° and the gain and unity-gain frequency by under 0.01 dB and 0.05 %.

## Planted faults

Each fault patches what the SG13G2 schematic is written from, and its build is `make schematic SIZED_KITS=sg13g2`, never the sizer (DR26). Cc halved keeps one unit of each Cc (tests/faults/sg13g2_cc_halved.patch), MGB2 tied is the patch of the topology table that the sky130 entries use (tests/faults/booster_tied.patch), and Cgb removed takes the four Cgb out of the SG13G2 sizes and the table (tests/faults/sg13g2_cgb_removed.patch). The faults check of the sign-off run (`signoff run signoff/boosted_opamp_sg13g2.toml --only faults`, 822 s under `taskset -c 2-7`) built each in a copy of the project and ran its row's bench at every corner; all four entries are caught.

| Corner | Cc halved: PM (deg) | MGB2 tied: gain (dB) | MGB2 tied: PM (deg) | Cgb removed: overshoot, rising and falling (%) |
|---|---|---|---|---|
| tt | 50.4 | 117.2 | 53.2 | 607, 484 |
| ss_hot_low | 55.6 | 115.2 | 57.9 | 378, 399 |
| ss_cold_low | 54.0 | −110.3 (fallback) | none | 399, 471 |
| ff_cold_high | 43.8 | 116.4 | 48.0 | 1222, 186 (unseeded, fallback) |
| ff_hot_high | 45.3 | 118.5 | 49.3 | 701, 504 |
| sf_cold_low | 49.7 | −114.3 (fallback) | none | 480, 437 |
| fs_cold_low | 48.8 | −85.7 (fallback) | none | 441, 439 |

- Cc halved fails the phase-margin row at six corners; at ss_hot_low it leaves 55.6°.
- MGB2 tied leaves 115.2 dB to 118.5 dB where the operating point is a Newton solution, above the specification's 100 dB, as DR16 foresaw, and our own row boosted_gain fails there. The gain row fails only at ss_cold_low, sf_cold_low and fs_cold_low, where even from the seed ngspice reached the ac bench's point only through its transient fallback (marked above), and MGB2's output, which no loop holds any more and which settles over milliseconds, had not settled. That catch is therefore not a settled one, and it stands in signoff/pending as row crubs:fault:sg13g2_booster_tied_dc_gain. An earlier run with the unseeded bench had instead found the collapse at ff_cold_high and sf_cold_low.
- Cgb removed makes the follower ring at every corner, with 186 % to 1222 % overshoot, so no edge settles within 1 % and the settling row has no figure at any corner. At ff_cold_high its seed found no point, so the step bench ran unseeded there and reached its point through ngspice's transient fallback; the follower rings there all the same. No run of any fault was void.

The design is not made weaker to catch any fault.
