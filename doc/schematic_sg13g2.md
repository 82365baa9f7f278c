# boosted_opamp on SG13G2: schematic results

These are the figures of the transistor-level schematic design/sg13g2/boosted_opamp.spice at every corner of the SG13G2 limits, with the sizes that `make sizing` chose (two cap_cmim units per Cc, M9 at 206 µA at the nominal reference). No SG13G2 layout exists yet, so every row is held to the schematic, and each stands in signoff/pending until the layout is signed off. Each table names the run that made it, and every run leaves its decks and logs under build/.

The schematic is generated: `make schematic` writes it from the committed sizes file design/sg13g2/boosted_opamp.sizes and the topology table sizer/boosted_opamp.topology, the same table as sky130's, without running the sizer. Every device is sg13_hv_nmos or sg13_hv_pmos with an explicit l inside the kit file's ranges, one instance per finger (ng = 1), and the capacitors are cap_cmim units.

Runs:

| Run | Command | Where it leaves its logs |
|---|---|---|
| sign-off | `signoff run signoff/boosted_opamp_sg13g2.toml` on the working tree of this change, under `taskset -c 2-7` beside other runs (spec check 252 s) | build/signoff/boosted_opamp_sg13g2/ (spec/ for the benches, faults/ for the planted faults) |
| sizing | `make sizing` | build/sizing/sg13g2/, committed as *Sizing of boosted_opamp on sg13g2* |
| role study | `size` on copies of spec/boosted_opamp.spec with role lines | build/study/sg13g2/ |
| model without wiring | the sizing's model on the committed sizes with every wiring allowance at zero | build/helper_schematic_sg13g2/model_nowire.txt |
| op bench, every device | a copy of benches/op.sp that prints the VDS of all 24 devices of the report's headroom table, through `signoff sim --schematic` | build/helper_schematic_sg13g2/sim_op_all/ |
| booster probe | `tclsh benches/probes/booster_loop.tcl --kit sg13g2` at tt and ff_cold_high | build/helper_schematic_sg13g2/probe/ |

## Rows of the specification

From the sign-off run. Settling is given for the rising edge, then the falling edge.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Settling (ns) | Supply (uA) | Start-up |
|---|---|---|---|---|---|---|
| tt | 158.9 | 17.89 | 66.8 | 38.1, 49.3 | 318.1 | 1 |
| ss_hot_low | 154.2 | 12.14 | 69.6 | 57.8, 55.0 | 290.3 | 1 |
| ss_cold_low | 156.5 | 16.35 | 68.8 | 44.0, 39.0 | 312.3 | 0 |
| ff_cold_high | 158.4 | 24.55 | 63.5 | 26.9, 63.3 | 378.3 | 1 |
| ff_hot_high | 155.5 | 18.18 | 64.0 | 36.0, 55.6 | 362.0 | 1 |
| sf_cold_low | 156.6 | 19.53 | 66.7 | 35.7, 45.2 | 322.1 | 1 |
| fs_cold_low | 155.5 | 20.01 | 66.1 | 34.1, 46.9 | 308.3 | 0 |
| Limit | ≥ 100 | ≥ 10 | ≥ 55 | ≤ 200 | ≤ 500 | = 1 |

Every row of the specification holds at every corner on the schematic. The least margins are the phase margin at ff_cold_high, 8.5° over the row, and the unity-gain frequency at ss_hot_low, 2.14 MHz over. Our own row boosted_gain, at least 137 dB, holds with 154.2 dB at ss_hot_low. The stretch row of offset, 30 mismatch samples at tt, gives σ = 0.696 mV against 1 mV. Our own startup row misses at ss_cold_low and fs_cold_low (see Start-up).

The ac bench runs through benches/seeded.tcl, a seed run with the servo closed hard whose node voltages become the .nodeset of the unchanged deck. Without it ngspice found no DC point for the 1 GOhm servo at tt, ff_cold_high, sf_cold_low and fs_cold_low, and its transient fallback held inn near 0 V, so the gain read −131 dB to −136 dB. At ss_hot_low, where the plain deck converged, both give the same figures. The op, step and mc benches, whose follower ties inn to out, reach their operating point only through ngspice's transient fallback at tt, ss_cold_low, ff_cold_high and fs_cold_low and in 10 of the 30 mismatch samples, which signoff notes. The op bench's VDS agree with the sizing within 18 mV at tt (Headroom), so the point that they reach is the circuit's own.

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
| UGF (MHz) | 17.98 | 17.93 | 17.89 | +0.5 % |
| Phase margin (deg) | 68.6 | 66.7 | 66.8 | +1.8 |
| Supply current (uA) | 318 | | 318.1 | 0.0 % |
| Offset σ (mV) | 0.611 | | 0.696 (30 samples) | −12 % |

The phase margin at every corner, from the model on the committed sizes without wiring, the model and its netlist as sized, and the sign-off run:

| Corner | Model, no wiring (deg) | Model (deg) | Netlist (deg) | Schematic (deg) | Model without wiring minus schematic (deg) |
|---|---|---|---|---|---|
| tt | 70.3 | 68.6 | 66.7 | 66.8 | +3.5 |
| ss_hot_low | 72.5 | 71.1 | 69.3 | 69.6 | +3.0 |
| ss_cold_low | 71.9 | 70.4 | 68.5 | 68.8 | +3.1 |
| ff_cold_high | 67.5 | 65.6 | 63.5 | 63.5 | +4.0 |
| ff_hot_high | 67.9 | 66.0 | 63.9 | 64.0 | +3.9 |
| sf_cold_low | 70.0 | 68.4 | 66.4 | 66.7 | +3.4 |
| fs_cold_low | 69.7 | 67.9 | 65.9 | 66.1 | +3.6 |

The schematic has no wiring, so the model's own error is the column without the allowance: 3.0° to 4.0° above the schematic, most at ff_cold_high. With the allowance the model lies 1.5° to 2.1° above it, and its netlist, which frees the tail, 0.3° under to 0.1° over. The model holds the tail at a fixed share of the input and the bias lines ibias and vbp at AC ground, which a study of the earlier sizes traced to within 0.03° of the schematic (row crubs:sizer:model_gaps).

## Headroom at tt

The VDS of every device of the sizing report's headroom table in the op-bench run, against the sizing's drain-source figures, at VDD/2 (mV, source to drain for PMOS):

| Device | Sizing | Schematic | Difference |
|---|---|---|---|
| M1 | 375.4 | 383.3 | +8.0 |
| M2 | 375.4 | 386.2 | +10.8 |
| MB | 785.1 | 787.0 | +1.9 |
| M3 | 1104.1 | 1098.8 | −5.3 |
| M4 | 1056.8 | 1048.5 | −8.2 |
| M5 | 429.0 | 436.9 | +8.0 |
| M6 | 429.0 | 434.4 | +5.4 |
| M7 | 606.4 | 593.9 | −12.5 |
| M8 | 653.8 | 643.9 | −9.9 |
| MGB1 | 1421.4 | 1430.3 | +8.9 |
| MGB2 | 1421.9 | 1431.5 | +9.6 |
| MLN1 | 1093.5 | 1082.7 | −10.8 |
| MLN2 | 1093.0 | 1081.5 | −11.5 |
| MSN1 | 1308.3 | 1292.7 | −15.6 |
| MSN2 | 1308.3 | 1291.1 | −17.2 |
| MGB3 | 1571.2 | 1576.2 | +5.0 |
| MGB4 | 1571.0 | 1575.7 | +4.7 |
| MLP3 | 1728.8 | 1723.8 | −5.0 |
| MLP4 | 1729.0 | 1724.3 | −4.7 |
| MSP3 | 2177.1 | 2165.8 | −11.3 |
| MSP4 | 2177.1 | 2167.8 | −9.3 |
| M10 | 1650.0 | 1648.3 | −1.7 |
| M9 | 1650.0 | 1651.7 | +1.7 |
| MRP | 2502.9 | 2496.2 | −6.7 |

At tt every device lies within 17.2 mV of the sizing, inside the 20 mV of design review DR6 and DR23. At the other corners six figures lie outside it: M4 at ss_cold_low (701.6 mV against 745.2 mV), ff_cold_high (1259.0 against 1299.4) and ff_hot_high (1123.9 against 1150.0), M8 at ss_cold_low (833.8 against 800.3), and MSN1 and MSN2 at ff_hot_high (1361.3 against 1381.4). Node 2 sits 35 mV lower at ss_cold_low and 27 mV lower at ff_cold_high than the sizing puts it, and the op bench draws more supply current than the model there (312.3 µA against 286 µA at ss_cold_low, 378.3 against 350 at ff_cold_high, 362.0 against 350 at ff_hot_high), while tt agrees (318.1 against 318). The extra current is in the second stage, whose M9 the model sets from the reference mirror; it was not traced further (row crubs:sizer:sg13g2_second_stage_current). Taken off the sizing's margins over the knee, the differences leave every device well over its target: the least is M4 at ss_cold_low, 390 mV less 44 mV.

## Booster loops

Tian's two-injection probe at the gates of MGB2 (M4's loop) and MGB4 (M8's loop), on a copy of the schematic in the ac bench's set-up and seeded as the ac bench is, beside the booster loops of the sizing:

| Corner | M4 loop, probe (MHz, deg) | M4 loop, sizing | M8 loop, probe | M8 loop, sizing |
|---|---|---|---|---|
| tt | 9.18, 70.2 | 7.6, 71.7 | 6.22, 78.5 | 5.6, 71.4 |
| ff_cold_high | 12.56, 70.0 | 10.4, 71.5 | 8.69, 77.5 | 7.6, 70.8 |

Every loop has at least 70° of margin. The sizing's model puts M4's loop 17 % too low in frequency with 1.5° more margin than the probe, and M8's loop 10 % to 13 % too low with about 7° less. M4's loop dips under unity between about 15 mHz and 0.3 Hz, because the op-amp is open at AC in this set-up, as M8's loop did on sky130.

## Start-up

After the 1 µs VDD ramp the op-amp is not in its right state at ss_cold_low and fs_cold_low: in the last microsecond before the reading the output swings from −0.43 V to +0.91 V of its target at ss_cold_low, MGB3's output g7 sits near VDD (2.35 V and 2.64 V at VDD = 2.7 V), and M1's VDS is 1 mV to 10 mV. The 100 µs ramp reaches the right state at every corner, and the 1 µs ramp at the other five. The row stands in signoff/pending (boosted_opamp_sg13g2:spec:startup).

## Planted faults

Each fault patches what the SG13G2 schematic is written from, and its build is `make schematic SIZED_KITS=sg13g2`, never the sizer (DR26). Cc halved keeps one unit of each Cc (tests/faults/sg13g2_cc_halved.patch), MGB2 tied is the patch of the topology table that the sky130 entries use (tests/faults/booster_tied.patch), and Cgb removed takes the four Cgb out of the SG13G2 sizes and the table (tests/faults/sg13g2_cgb_removed.patch). The sign-off run's faults check built each in a copy of the project and ran its row's bench at every corner.

| Corner | Cc halved: PM (deg) | MGB2 tied: gain (dB) | MGB2 tied: PM (deg) | Cgb removed: overshoot, rising and falling (%) |
|---|---|---|---|---|
| tt | 50.5 | 117.2 | 53.3 | 606, 485 |
| ss_hot_low | 55.6 | 115.2 | 58.0 | 378, 399 |
| ss_cold_low | 54.0 | 114.3 | 56.5 | 399, 471 |
| ff_cold_high | 43.8 | −135.8 | none | 891, 510 |
| ff_hot_high | 45.3 | 118.5 | 49.4 | 699, 503 |
| sf_cold_low | 49.7 | −112.7 | none | 482, 433 |
| fs_cold_low | 48.9 | 113.5 | 52.2 | 835, 23 |

- Cc halved fails the phase-margin row at six corners; at ss_hot_low it leaves 55.6°.
- MGB2 tied leaves 113.5 dB to 118.5 dB where the operating point holds, above the specification's 100 dB (DR16), and fails the gain row at ff_cold_high and sf_cold_low, where MGB2's output, which no loop holds any more, runs to a rail and turns M4 off, so the output no longer follows. Our own row boosted_gain fails at all seven corners.
- Cgb removed makes the follower ring at every corner, with 378 % to 891 % overshoot, so no edge settles within 1 % and the settling row has no figure at any corner.

The design is not made weaker to catch any fault.
