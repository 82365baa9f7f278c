# boosted_opamp on sky130: schematic results

These are the figures of the transistor-level schematic design/sky130/boosted_opamp.spice at every locked corner, with the sizes that `make sizing` chose for this change (six MIM units per Cc, M9 at 230 µA at the nominal reference). They are schematic figures. The op-amp's layout came in a later change, and the rows after extraction, which are the ones signed off, are in *boosted_opamp on sky130: layout* beside these. Each table names the run that made it, and every run leaves its decks and logs under build/.

The schematic is a generated file. `make schematic` (the `netlist` command of crubs) writes it from the committed sizes file design/sky130/boosted_opamp.sizes and the topology table sizer/boosted_opamp.topology without running the sizer, and the sizing's small-signal netlist is written from the same table. It now has 414 instances against 769 for the earlier sizes (counted in the two files), because every sized device takes the widest of its role's finger widths at which it stays within a factor of 1.5 of the width its gm/ID asks (M1 as 36 fingers of 5 µm, MB as 50 and M9 as 115). The start-up diode MD7 keeps its fixed size.

Runs:

| Run | Command | Where it leaves its logs |
|---|---|---|
| sign-off | `signoff run signoff/boosted_opamp_sky130.toml` on the working tree of this change (spec check 34 s and faults check 135 s on 8 cores) | build/signoff/boosted_opamp_sky130/ (spec/ for the benches, faults/ for the planted faults, where clean-spec/ repeats every bench on the unpatched copy) |
| sizing | `make sizing` | build/sizing/sky130/, committed as the sizing report |
| sizing without wiring | the sizing's command on a copy of the kit file with every wiring allowance at zero, once | build/study/no_wiring/ |
| load study | `size` on copies of spec/boosted_opamp.spec with the load capacitance changed | build/study/class_ab/ |
| booster probe | `tclsh benches/probes/booster_loop.tcl` (16.5 s) | build/probes/booster_loop/ |
| follower probe | `tclsh benches/probes/follower_loop.tcl` (14.7 s) | build/probes/follower_loop/ |
| slew probe | `tclsh benches/probes/slew_current.tcl` (46.8 s) | build/probes/slew_current/ |
| rail starts | `tclsh benches/probes/rail_start.tcl` (74.4 s) | build/probes/rail_start/ |

The probes ran on the schematic of this change before it was committed, so each prints "not as committed" beside the schematic's md5, f46ba5a97a46c57cb86327412b9e817d. They use tools/bench.tcl with the models, resistor and capacitor corners that `signoff` loads. The slew probe also runs every corner once more on the kit's own library section, whose MIM capacitors are nominal. Only its runs at the limits' capacitance are quoted here.

## Rows of the specification

From the sign-off run of this change. Settling is given for the rising edge, then the falling edge.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Settling (ns) | Supply (uA) | Start-up |
|---|---|---|---|---|---|---|
| tt | 153.3 | 16.88 | 62.1 | 41.1, 42.6 | 363.4 | 1 |
| ss_hot_low | 141.7 | 10.79 | 67.0 | 69.4, 70.4 | 326.1 | 1 |
| ss_cold_low | 151.2 | 16.76 | 63.0 | 40.5, 42.9 | 324.4 | 1 |
| ff_cold_high | 156.0 | 25.03 | 57.2 | 42.0, 44.1 | 400.2 | 1 |
| ff_hot_high | 144.5 | 16.25 | 60.7 | 42.7, 44.0 | 401.3 | 1 |
| sf_cold_low | 153.8 | 20.36 | 60.3 | 47.7, 51.3 | 361.5 | 1 |
| fs_cold_low | 154.1 | 20.06 | 60.1 | 48.0, 52.4 | 359.8 | 1 |
| Limit | ≥ 100 | ≥ 10 | ≥ 55 | ≤ 200 | ≤ 500 | = 1 |

Every row holds at every corner on the schematic. The least margins are the phase margin at ff_cold_high (2.2° over the row) and the unity-gain frequency at ss_hot_low (0.79 MHz over). The stretch row of offset, 30 mismatch samples at tt, gives σ = 0.603 mV against 1 mV. The overshoot of the step is 8.4 % to 17.1 % (ff_cold_high, rising edge).

## Choice of Cc

The size command now chooses the number of units per Cc itself. A unit is a 15 µm square of sky130_fd_pr__cap_mim_m3_1, 0.459 pF at nominal density, and the tool tries every even count from two up until M9's current budget no longer covers the linear step of the falling edge. Each count is judged on its final sizes. Every device's fingers are rounded to its role's multiple (four for the input pair, two for the matched halves of the cascodes and the mirror, one elsewhere), and every wired node carries the kit's wiring allowance (n1 50 fF, n2 30 fF, n3 50 fF, n4 50 fF, out 100 fF) in the model and in the small-signal netlist. A count is accepted only where its predicted worst-corner phase margin clears the 55° row by the kit's measured error of 5.0°, which is the model minus the schematic at ff_cold_high in the sign-off run of the earlier sizes. Of the accepted counts the tool takes the one nearest the targets (65° at the worst corner, 18 MHz at tt).

The counts tried by the sizing:

| Units per Cc | Cc (pF) | Worst PM, predicted (deg) | Outcome |
|---|---|---|---|
| 2 | 0.918 | 47.1 at best | passed over, since no second stage within the current budget gives 55° at every corner |
| 4 | 1.836 | 57.2 (ff_cold_high) | passed over, since it clears the row by 2.2°, less than the 5.0° error |
| 6 | 2.754 | 61.0 (ff_cold_high) | taken |
| 8 | 3.672 | 60.3 (ff_cold_high) | passed over, since M9 would need 252 µA for a linear step where the budget leaves 202 µA |

Each Cc is therefore 2.754 pF. The Miller Cc of equation 17 would be 8.10 pF for the same gm1, gm10 and load, 2.9 times the chosen value. The PMOS bias branch (MRP and MPR) now carries a single unit of 2 µA instead of 10 µA, so that the rest of the budget goes to M9. M9 carries 230 µA at the nominal reference and 253 µA at the fast corners, where the linear step needs 251 µA.

The load study shows how little room is left. The default specification still sizes at CL = 10.1 pF and exits 3 at 10.25 pF, where M9 would need 232 µA at the nominal reference and the budget leaves 230 µA. A larger load needs the class-AB sink of design review DR21, which is not built (row crubs:sizer:class_ab_sink in signoff/pending).

## Prediction error of the tool at tt

The sizing against the sign-off run of this change:

| Figure | Tool's model | Small-signal netlist | Schematic | Model minus schematic |
|---|---|---|---|---|
| Gain (dB) | 153.4 | 153.4 | 153.3 | +0.1 |
| UGF (MHz) | 16.55 | 16.57 | 16.88 | −1.9 % |
| Phase margin (deg) | 64.8 | 63.2 | 62.1 | +2.7 |
| Supply current (uA) | 362 | | 363.4 | −0.4 % |
| Offset σ (mV) | 0.694 | | 0.603 (30 samples) | +15 % |

The phase margin at every corner, from the sizing without wiring, the sizing, its small-signal netlist and the sign-off run:

| Corner | Model, no wiring (deg) | Model (deg) | Netlist (deg) | Schematic (deg) | Model without wiring minus schematic (deg) |
|---|---|---|---|---|---|
| tt | 65.5 | 64.8 | 63.2 | 62.1 | +3.4 |
| ss_hot_low | 69.3 | 68.7 | 67.4 | 67.0 | +2.3 |
| ss_cold_low | 66.6 | 65.9 | 64.1 | 63.0 | +3.6 |
| ff_cold_high | 61.8 | 61.0 | 59.0 | 57.2 | +4.6 |
| ff_hot_high | 64.2 | 63.4 | 61.9 | 60.7 | +3.5 |
| sf_cold_low | 64.4 | 63.6 | 61.7 | 60.3 | +4.1 |
| fs_cold_low | 64.4 | 63.7 | 61.6 | 60.1 | +4.3 |

The schematic has no wiring, so the model's own error is the run without the allowance. It lies 2.3° to 4.6° above the schematic, most at ff_cold_high, and that is inside the kit's 5.0°, which this change kept. The tile change later measured 4.8° against the extracted netlist and took that. With the allowance the model lies 1.7° to 3.8° above the schematic and the netlist 0.4° to 1.8°. The model idealises the tail, and both take each source junction equal to the device's drain junction, because the tables hold no source junction.

Two larger errors belong to the earlier sizes (three units of 21 µm per Cc). Their first schematic run found that the long input pair and mirror delay their drain current through a transcapacitance of about 4 fF per finger, which cost about 7° at tt, and that the sizer had taken the MIM capacitors nominal where the limits load their ±12 % corners. Both were mended in the sizer then, and the model and the netlist that sized this change carry them.

## Headroom at tt

The op bench's VDS in the sign-off run of this change against the drain-source table in the headroom section of the sizing report, both at VDD/2 (mV, source to drain for PMOS):

| Device | Sizing | Schematic (op bench) | Difference |
|---|---|---|---|
| M1 | 386 | 386.5 | +0.5 |
| M2 | 386 | 386.5 | +0.5 |
| M4 | 1141 | 1139.2 | −1.8 |
| M5 | 432 | 433.3 | +1.3 |
| M6 | 432 | 433.3 | +1.3 |
| M8 | 761 | 760.8 | −0.2 |

All six lie within 1.8 mV of the sizing, well inside the 20 mV of design review DR6 and DR23. At the other corners the differences stay within 4.5 mV (M4 at ff_hot_high, 1278.5 mV against 1283 mV). The next largest is M8 at ss_cold_low, 983.4 mV against 979 mV.

## Booster loops

Tian's two-injection probe at the gates of MGB2 (M4's loop) and MGB4 (M8's loop), on a copy of the schematic in the ac bench's set-up (booster probe), beside the booster loops of the sizing:

| Corner | M4 loop, probe (MHz, deg) | M4 loop, sizing | M8 loop, probe | M8 loop, sizing |
|---|---|---|---|---|
| tt | 8.46, 74.5 | 6.7, 78.2 | 5.13, 85.7 | 4.8, 79.1 |
| ff_cold_high | 12.42, 75.1 | 9.9, 78.1 | 7.18, 86.8 | 6.6, 79.1 |

Every loop has at least 74° of margin. The sizing's model puts M4's loop about 20 % too low in frequency and 3° to 4° too high in margin. It puts M8's loop 6 % to 8 % too low, with 7° to 8° less margin than the probe. On the earlier sizes the model's loop gain at 1 kHz to 10 kHz was 3.3 dB under the probe's, and that comparison was not made again. The M8 loop also dips under unity near 9.5 mHz at tt and 5.0 mHz at ff_cold_high and rises again near 0.32 Hz and 0.94 Hz, because the op-amp is open at AC in this set-up. Its phase there stays within 78° of zero.

## The follower's loop (DR14)

The follower probe breaks the step bench's follower between out and inn at tt and runs the ac bench beside it on the same schematic. The follower's loop crosses over at 16.88 MHz with 61.99°, and the ac bench reads 16.88 MHz with 62.10°. The ac bench therefore reads the loop that the follower closes, within 0.11°. On the earlier sizes a one-off run that drove inp instead read 11° more than the loop, as DR14 warns. That run was not repeated on these sizes.

## Slew of the falling edge (DR21)

The step bench with M10's and M9's currents and the booster outputs traced (slew probe, at the limits' capacitance), beside the linear step's need from the sizing:

| Corner | Needed (uA) | M9 (uA) | M10 least, rising (uA) | M10 least, falling (uA) | Nearest booster output to a rail (mV) |
|---|---|---|---|---|---|
| tt | 165 | 232 | 211 | 49 | 1031 |
| ss_hot_low | 113 | 208 | 192 | 79 | 590 |
| ss_cold_low | 181 | 208 | 182 | 29 | 835 |
| ff_cold_high | 251 | 255 | 230 | 19 | 1278 |
| ff_hot_high | 165 | 256 | 236 | 85 | 1025 |
| sf_cold_low | 222 | 231 | 207 | 26 | 835 |
| fs_cold_low | 227 | 231 | 204 | 27 | 819 |

M10 never turns off, so the falling edge stays linear, and no booster output comes within 590 mV of a rail. M10's least current on the falling edge follows M9's margin over the need. The tightest point is ff_cold_high, where M9 carries 4 µA more than the need and M10 falls to 19 µA. At fs_cold_low M9 has the same 4 µA of margin, with M10 at 27 µA.

## Start-up and the rail starts (DR7)

The first schematic of the earlier sizes reached a limit cycle of about 3 MHz after some ramps (the 100 µs ramp at ss_cold_low, the 1 µs ramp at fs_cold_low), with out swinging over 2 V. When MGB3 rails its output high, M7 turns off while M3 still conducts, so M3 pulls the mirror's gate node n4 down, M6 floods node 2 and the output falls. The mirror-side boosters then rail in turn and take 100 ns to 150 ns to recover, which is longer than the loop's period. MD7, two PMOS fingers of 2 µm by 1 µm as a diode from n3a to n4 beside M7, keeps the mirror fed while M7 is off. In operation its VSG is M7's VSD, under its threshold, so the sizing leaves it out of the operating point and the signal model. Its leakage (1.9 nA per finger at tt) and its effect on the phase margin (under 0.02°) were measured on the earlier sizes and not again on these. MD7 itself is unchanged.

The startup bench reads the output's error over the whole microsecond before its reading as well, so a cycle that passes near the target at the instant read can't pass. Every corner reaches the right state after both ramps in the sign-off run of this change. The rail starts, with VDD already up and each booster output started at each rail by `.ic` at tt, ss_cold_low and ff_hot_high, all end in the right state, with every node within 2 mV of the state that the 1 µs ramp reaches. No state other than the right one was found.

## Planted faults

Each patch in tests/faults/ now changes the committed sizes file or the topology table, and its build is `make schematic`, so the fault reaches the schematic without the sizer running again (design review DR26). The sign-off run's faults check applies each patch to a copy of the project, builds it and runs its row's bench at every corner. Cc halved and MGB2 tied are caught, and Cgb removed is not. No run was left without figures.

| Corner | Cc halved: PM (deg) | MGB2 tied: gain (dB) | MGB2 tied: PM (deg) | Cgb removed: settling (ns) | Cgb removed: overshoot (%) |
|---|---|---|---|---|---|
| tt | 48.8 | 131.4 | 53.5 | 110.4, 116.9 | 19.4, 49.7 |
| ss_hot_low | 54.0 | 125.6 | 60.4 | 138.4, 125.4 | 8.4, 15.3 |
| ss_cold_low | 49.8 | −128.0 | none | 120.4, 111.0 | 14.2, 51.7 |
| ff_cold_high | 43.7 | 132.2 | 46.3 | 123.1, 187.2 | 36.1, 93.2 |
| ff_hot_high | 46.4 | 130.0 | 52.2 | 104.8, 108.9 | 19.8, 40.4 |
| sf_cold_low | 46.9 | −130.2 | none | 96.9, 112.1 | 24.3, 68.7 |
| fs_cold_low | 46.0 | 128.7 | 50.8 | 95.9, 88.2 | 19.0, 58.5 |

- Cc halved fails the phase-margin row at every corner. The sizing's netlist had predicted 47.9° to 56.2°, above the row at ss_hot_low.
- MGB2 tied fails the gain row only at ss_cold_low and sf_cold_low, where the operating point collapses and the output no longer follows (gain near −130 dB, no crossing). At the other five corners the operating point holds and the gain stays at 125.6 dB to 132.2 dB, above the row, as design review DR16 foresaw. There the phase margin falls under 55° at tt, ff_cold_high, ff_hot_high and fs_cold_low. That part stands in signoff/pending (row crubs:fault:booster_tied).
- Cgb removed is no longer caught at any corner. Without Cgb the follower still settles, in 88 ns to 187 ns against the 200 ns row, with up to 93 % overshoot (ff_cold_high, falling edge). With the earlier sizes the falling edge at ff_cold_high rang with 620 % overshoot and never settled, which failed the row. The sizing's netlist without Cgb has right-half-plane poles at tt, ff_cold_high and sf_cold_low and settles within 200 ns at no corner, so here the linear model is far more pessimistic than the schematic. The fault stays a `[[fault]]` entry and stands as a listed miss in signoff/pending (row boosted_opamp_sky130:faults:cgb_removed).

The design is not made weaker to catch either fault.
