Design review
=============

This table keeps the findings of the design reviews of the CRUBS plan, one row each. A finding is covered by the test or run in the last column. Where that test or run does not exist yet, the column says "not yet built" and the part that will carry it stands in signoff/pending.

DR1 to DR13 come from the first review of the plan. DR14 and DR15 come from the second review (cases 1 and 2 of its list). DR16 to DR19 come from a simulated probe of the plan, and DR20 to DR23 from a reading of the changed plan. DR24 to DR28 come from a reading of the plan after the tool was given the choice of Cc, the schematic was to be written from the sizes and the faults were to move to the layout. The figures in the failing cases are the reviews' own. Those of DR1, DR2 and DR10 are evaluated again by the `equations` tests in tests/test_equations.tcl, and DR15 was checked with a small-signal ngspice model (tests/test_second_pole_case.tcl). Figures quoted below from the sizing come from `make sizing` (`tclsh sizer/crubs.tcl size --kit sky130 --spec spec/boosted_opamp.spec`), whose report is *Sizing of boosted_opamp on sky130*. Figures from the transistor-level schematic come from the sign-off run of this change (`signoff run signoff/boosted_opamp_sky130.toml`) and the probes in benches/probes/ on the same schematic, and *boosted_opamp on sky130: schematic results* gives them per corner with the run that made each. Figures from the extracted op-amp come from the sign-off run of the tile change on its layout, and *boosted_opamp on sky130: layout* gives them per corner with the run that made each, beside the schematic's. Figures from the SG13G2 schematic come from `signoff run signoff/boosted_opamp_sg13g2.toml` on the change that sized SG13G2, and *boosted_opamp on SG13G2: schematic results* gives them per corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - Equation 16 assumes CL much larger than 2Cc. At CL = 10 pF (gm1 = 0.6 mS, C2 = 0.2 pF, 18 MHz) it leads to about 48° of phase margin at tt.
     - high
     - Size Cc and gm10 from the poles with CL + 2Cc kept, for 65° at the worst corner. Equation 16 is only reported.
     - `equations_dr1_fgbw_mode` in tests/test_equations.tcl (the `--fgbw` mode gives 47.9° and gm10 = 0.144 mS at that point), and `size_refuses_the_equation_16_point` in tests/test_size.tcl. There a specification that pins two units per Cc, M9 at 14 µA and M10 at L = 4 µm exits 3 with "size: no count of units per Cc can be sized", and for two units it lists that no second stage within the current budget gives the phase margin of 55.0°. The sizing takes its margin from the model of the whole signal path with CL + 2Cc kept, and reports equation 16's Cc only.
   * - DR2
     - Printed equation 12 counts one Cc current, while both reach node 2, so it gives half the second pole.
     - high
     - Report equation 12 as printed and size with the corrected form. The 220 MHz real pole that the plan's test expects is itself wrong for real cascodes (see DR15).
     - `equations_dr2_second_pole` (220.5 MHz corrected against 110 MHz printed, the two-pole limit of ideal cascodes). The device-level netlist follows DR15. The accuracy study is not yet built.
   * - DR3
     - Cc on nodes 1 and 3 pulls the cascode-source pole down to about 40 MHz, and the booster loops cross over near 190 MHz with negative margin.
     - high
     - A compensation capacitor Cgb (about 0.6 pF) on every booster output, sized by the tool, with each loop's margin reported at every corner.
     - `size_no_right_half_plane_pole` (the poles of sizer/model/small_signal.sp at tt and ff_cold_high, open loop and follower, all in the left half-plane), the report's booster loops (78.1° or more with Cgb of 0.6 pF and 0.8 pF), and benches/probes/booster_loop.tcl, Tian's probe at the gates of MGB2 and MGB4 on a copy of the schematic, held to a known loop by tests/test_booster_loop_probe.tcl. On the schematic of this change it gives 8.46 MHz with 74.5° (M4's loop) and 5.13 MHz with 85.7° (M8's) at tt, and 12.42 MHz with 75.1° and 7.18 MHz with 86.8° at ff_cold_high. In the sign-off run `step.overshoot_pct` reads 8.4 % to 17.1 % over the corners.
   * - DR4
     - With the first-cut sizes (83° at tt) halving Cc leaves 67°, so the planted fault does not fail the 55° row.
     - high
     - Target 65° at the worst corner, which needs gm10 of 0.3 to 0.5 mS. The tool prints the margin with Cc halved. A fault that is not caught becomes a listed miss, and the design is not weakened.
     - The `cc_halved` `[[fault]]` (tests/faults/cc_halved.patch), which halves both Cc in the sizes file and is caught by the faults check. In the sign-off run the schematic's phase margin with Cc halved is 43.7° to 54.0°, under 55° at every corner. The sizing predicts 47.9° to 56.2° on its netlist.
   * - DR5
     - Tying MGB2's gate to a fixed bias line cuts M4 off, the output sits at VSS and the ac bench has no crossing, which is a crash and not a catch.
     - high
     - Tie MGB2's gate to MGB1's gate and lift MGB2's shifter diode off node 1, so the gain falls by about 35 dB with the operating point held.
     - `signoff sim` of the ac bench on the patched copy at every corner, then the `booster_tied` `[[fault]]` (tests/faults/booster_tied.patch, now a patch of the topology table), caught by the faults check on the gain row at ss_cold_low and sf_cold_low in the sign-off run, and at ss_cold_low alone since the ac bench seeds its operating point (sf_cold_low then holds at 126.7 dB). No run is void. Where the operating point collapses the bench prints a gain near −130 dB and lists no crossing.
   * - DR6
     - With body effect on the shifter diode the protected VDS is only about 0.21 V, leaving 20 mV above VDSAT for M1 and M6.
     - high
     - PMOS diodes in their own n-well with body tied to source. The tool chooses the booster gm/ID and the diode size with body effect for 100 mV of margin at tt and 50 mV at every corner.
     - The sizing's headroom table (every device, every corner, both ends of the input common mode) and `size_headroom_of_m1_by_hand`. The least margin is 85 mV (M8 at ff_hot_high) and 139 mV at tt (M5 and M6). In the sign-off run the op bench gives the VDS of M1, M2, M4, M5, M6 and M8 within 1.8 mV of the sizing report's drain-source table at tt, and within 4.5 mV at the other corners (schematic results, Headroom at tt).
   * - DR7
     - A follower hides a booster stuck at a rail, because the output error stays near 0.3 mV with 35 dB of gain lost.
     - medium
     - The startup bench also checks every protected VDS and booster output against the sizing report's window 5 µs after the ramp. Those nets are labelled in the top cell.
     - The bistable macromodel tests/cases/macromodels/bistable.spice, on which the startup bench reports `startup_ok` = 0 in its wrong state and 1 in its right one (tests/test_benches.tcl), the window tests of benches/startup_window.tcl, and benches/probes/rail_start.tcl, which starts each booster output at each rail by `.ic` at tt, ss_cold_low and ff_hot_high. On the schematic of this change every run ends in the right state, with every node within 2 mV of the state after the 1 µs ramp. The first schematic of the earlier sizes showed a limit cycle after some ramps, which MD7 (a start-up diode across M7, kept in these sizes) removed. The bench now also reads the output over the microsecond before its reading. On SG13G2 (startup bench runs on copies of the schematic, build/helper_startup_sg13g2) the schematic with MD7 at two fingers stayed in a limit cycle of about 4 MHz after the 1 µs ramp at ss_cold_low and fs_cold_low under the bench's 20 ns step cap, and with one finger or none it cycled under a 2 ns cap too; the SG13G2 kit file gives MD7 three fingers (startup_size), with which every corner reaches its state after both ramps at either cap and after each booster output is started at each rail (64 runs at tt, ss_cold_low, fs_cold_low and ff_hot_high, of scripts on copies of the schematic in build/helper_startup_sg13g2, since rail_start.tcl is written for sky130; row crubs:probe:rail_start_sg13g2), MD7 stays at least 194 mV under its threshold in operation, and the phase margin moves by at most 0.06°. `kits_startup_size_reaches_the_sizes` in tests/test_kits.tcl holds the sizes files to it.
   * - DR8
     - With only sky130 built, a missing SG13G2 configuration ends in SIGNOFF ERROR and its spec rows in SIGNOFF FAIL.
     - high
     - Both configurations are committed from the first landing, with the unbuilt SG13G2 items and spec rows in signoff/pending.
     - CI's `signoff run` on both configurations. Built: both ended SIGNOFF OPEN in the clean-clone .ci/run of the first leaf-cell landing.
   * - DR9
     - tclsh exits 1 on any uncaught error, so a crash of the sizer reads as "cannot be met".
     - medium
     - Every command runs under `try`, with exit status 2 for bad input, 3 for an unmeetable target and 4 for an internal error.
     - tests/test_tables.tcl (tables with `nan`, `-inf`, a garbled number, a short line, missing rows, rows out of order, another kit or corner in the header, a missing file), tests/test_equations.tcl (a negative CL, an unknown option, `nan`), tests/test_spec.tcl (garbled lines and every key just past its range) and tests/planted/divide_by_zero.patch, under which the worked example exits 4 with its errorInfo. `size_unmeetable_specification` (10 nF at 10 MHz within 500 µA) exits 3. Each asserts the exact exit status and message.
   * - DR10
     - The worked example gives 2.873 pF and 27.70 MHz. Only the paper's rounded 2.8 pF gives 28.42 MHz, so a 1 % test against 28.4 MHz fails correct code.
     - medium
     - Expect 2.873 pF, 27.70 MHz, 28.42 MHz at 2.8 pF, 56.3° from equations 12 and 15, and a Miller Cc of 31.9 pF, each to 0.5 %.
     - `equations_worked_example`, through the command line, and tests/planted/drop_two_pi.patch, under which that check fails. `equations_mixed_units_margin` gives 83.9° when hertz meet rad/s.
   * - DR11
     - The offset budget leaves out the PMOS mirror (total 1.00 mV) and the pole near 48 MHz that a large mirror adds.
     - low
     - Budget the root sum of pair and mirror at 0.8 mV or less, with M5 and M6 near gm/ID 5, and put the mirror pole in the device-level model.
     - The sizing budgets the pair and the mirror (0.611 mV and 0.329 mV, 0.694 mV together, against 0.80 mV). The mirror's nodes are in the tool's model and in the small-signal netlist. In the sign-off run the mc bench with 30 samples on the schematic gives σ = 0.603 mV at tt, 13 % under the budget's figure.
   * - DR12
     - The 100 µs start-up ramp with a 1 ns step takes about 25 minutes per kit.
     - medium
     - Cap the step at 20 ns and run the short form at tt and the two extreme corners.
     - The startup bench caps its step at 20 ns. It runs both ramps at all seven corners, not only at tt and two extremes, and the sign-off run of the schematic change took 34 s for its spec check and 135 s for its faults check on 8 cores. The CI time of `make test` on two cores is measured with each change that adds to CI; the tile change's figure is in the README (CI time): 1893 s for `make test` on two cores, within the hour. With SG13G2 sized and judged, a clean clone took 3251 s for `make test` on two cores before the follower benches were seeded, so the three caught single faults of sky130 (cc2_halved, cgb2_removed, cgb4_removed) now carry `release = true`; the specification's faults still run on every landing. With the follower benches seeded, commit 22ddccc took 3611 s for `make test` and 60 min 13 s for .ci/run on two cores, 13 s over the hour (row crubs:ci:two_core_budget).
   * - DR13
     - The per-size sky130 models are micro-binned and refuse off-bin sizes.
     - low
     - Not a fault as stated, because the tool and `signoff` load the continuous combined library. The tables are still swept at every finger width the sizing uses.
     - `kits_sky130_uses_the_combined_library` holds the kit file to the combined library, and `size_sizes_use_characterised_finger_widths` holds every device of design/sky130/boosted_opamp.sizes to a characterised finger width and a kit model. The leaf cells draw those widths: their scripts read them from the sizes file, and lvs with sizes passes for every cell in the sign-off run of the leaf-cell change.
   * - DR14
     - The NMOS boosters sit on the tail node, so an input drives the tail and, through MGB2, node 1 and Cc. An ac bench that drives inp sees a left-half-plane zero, while the follower closes its loop through inn, where the same term is a right-half-plane zero. By the case's estimate a bench reading 60° and 11 MHz can hide a loop near 46° and 9 MHz.
     - high
     - The ac bench drives inn through its 1 F capacitor with inp at AC ground, and takes `ugf_mhz` and `pm_deg` from that inverted response. The sizer sizes the phase margin on the same path.
     - The ac bench, and benches/probes/follower_loop.tcl, Tian's probe in the step bench's follower at tt, which gives 16.88 MHz and 61.99° against the ac bench's 16.88 MHz and 62.10° on the schematic of this change. The macromodel case tests/cases/macromodels/common_mode.spice carries the term (vinp + vinn)/4, and a bench that drives inp misses its hand margin by 30° (`bench_ac_common_mode_inp_drive_misses`).
   * - DR15
     - With the cascode gm finite (0.67 mS, from the 40 MHz cascode-source pole) the second pole is a complex pair, 1 + s·C2(CL + 2Cc)/(2·gm10·Cc) + s²·C2·CL/(2·gm10·gmc). At gm10 = 1 mS, Cc = 2.65 pF, C2 = 0.25 pF and CL = 10 pF that is 116 MHz with Q near 1.9, not a real pole at 220 MHz.
     - high
     - The sizer's model carries the cascodes' finite gm and source capacitance, and the report gives its pair beside the closed quadratic with the cascode gm from the tables. A test checks the pair's frequency and Q against the device-level netlist.
     - tests/test_second_pole_case.tcl, whose ngspice poles of tests/cases/second_pole/cascode_quadratic.spice agree with the quadratic (116.5 MHz, Q 1.89), `equations_dr15_cascode_pair`, and `size_pair_against_netlist_poles`, in which the model's pair at tt (157.0 MHz, Q 2.84, `make sizing` with the measured wiring allowances) lies within 10 % of the netlist's (156.7 MHz, Q 2.87). The closed quadratic alone gives 174.1 MHz with Q 3.39, and its test stays in as a listed miss.
   * - DR16
     - The dominant pole lies below 1 Hz, so a gain read at 1 Hz is not the DC gain, and with MGB2 tied the gain stays above 100 dB where the operating point holds.
     - high
     - Read `gain_db` on the plateau at 1 µHz. Keep the `booster_tied` fault as the specification names it, record per corner whether the operating point holds, and list it where the gain row does not fail. The design is not made weaker.
     - The ac bench reads `gain_db` at 1 µHz, and the plateau case (150 dB, dominant pole at 0.05 Hz) fails a gain read at the source (76 dB) or at 1 Hz (124 dB) in tests/test_benches.tcl. The `booster_tied` fault runs on the schematic at all seven corners in the sign-off run. The operating point holds at tt, ss_hot_low, ff_cold_high, ff_hot_high and fs_cold_low with 125.6 dB to 132.2 dB, where the gain row does not fail and the phase margin falls under 55° at four of them (row crubs:fault:booster_tied). It collapses at ss_cold_low and sf_cold_low, where the gain row fails. On the layout the fault leaves 125.6 dB to 132.2 dB where the operating point holds and collapses at the same two corners, so the gain row sees it there alone; with the seeded ac bench the point holds at sf_cold_low as well (126.7 dB), and the gain row sees the fault at ss_cold_low alone. Our own row `boosted_gain` sees it at all seven corners. Its minimum of 137 dB lies 4.7 dB under the least extracted gain of the working op-amp (141.7 dB at ss_hot_low; 141.7 to 156.0 dB over the corners) and 4.8 dB over the highest gain that one lost booster leaves (132.2 dB, booster_tied on the layout at ff_cold_high, and MGB1 or MGB2 lost on the schematic at the same corner in the lost-booster probe of build/study/lost_booster, which ran with signoff's simulator start-up). The extracted gain equals the schematic's to 0.1 dB at every corner, so wiring does not move it. The floor holds for the simulator start-up that signoff's runs use: with that of tools/bench.tcl, which lacks ngbehavior=hsa, the same probe read the working op-amp at 137.45 dB at ff_hot_high, only 0.45 dB over it (row crubs:sizer:simulator_start_up). The `booster_tied` and `booster_tied_boosted_gain` entries both catch the fault in the sign-off run of the tile change. On SG13G2 the same minimum of 137 dB lies 17.2 dB under the least gain of the schematic (154.2 dB at ss_hot_low; 154.2 to 158.9 dB over the corners) and 18.5 dB over the highest gain that the tied booster leaves (118.5 dB at ff_hot_high, the fault's run in the SG13G2 sign-off run), so one floor serves both kits until the SG13G2 layout sets it again from extracted figures. There, with MD7 at three fingers and the seeded ac bench, the tied booster leaves 115.2 dB to 118.5 dB at tt, ss_hot_low, ff_cold_high and ff_hot_high, where the operating point is a Newton solution, and fails the gain row at ss_cold_low, sf_cold_low and fs_cold_low only through points that ngspice reached by its transient fallback (−85.7 dB to −114.3 dB), in which MGB2's output, which no loop holds, had not settled; so the gain row's catch on SG13G2 is not a settled one (row crubs:fault:sg13g2_booster_tied_dc_gain). `boosted_gain` fails at every corner where the point is settled.
   * - DR17
     - The starting second stage is too weak for 55° over corners, M10's gate is most of C2, and the booster loops cross over below the node-1 pole.
     - high
     - Size gm10 and M10's length together with C2 from M10's own capacitance, for 65° at the worst corner, and model each booster loop where it crosses over.
     - The sizing searches M10's length and M9's current with C2 from the tables, within the current budget. Its model gives 60.4° to 68.0° with the measured wiring allowances, the schematic's ac runs gave 57.2° to 67.0° at the seven corners (schematic results, Rows of the specification) and the extracted tile gives 55.7° to 65.9° (layout, Rows per corner after extraction), so the 55° row holds and the 65° target does not (row crubs:sizer:margin_target). The booster loops' crossovers are in the report and in the probe of DR3.
   * - DR18
     - Boosters at gm/ID 6 with diodes at gm/ID 20 leave too little headroom, VDSAT flatters the margin, and a diode at gm/ID 20 does not exist at 125 °C.
     - high
     - Take the margin over the knee (10 % loss of gm from its value at 1 V) from the tables, boosters near gm/ID 4 to 5, and refuse a look-up that a device can't reach at a corner.
     - `knee_sky130_against_ngspice` in tests/test_knee.tcl (the table's knee within 1.7 mV of a direct ngspice sweep for the NMOS and 1.2 mV for the PMOS), `lookup_refuses_gmid_20_at_ss_hot_low`, and the sizing's headroom table, which prints the knee margin with VDS − VDSAT beside it. The boosters run at gm/ID 4.85 (NMOS) and 4.53 (PMOS) at tt.
   * - DR19
     - The ac bench reads a passing margin while a booster loop oscillates, so only the settling row catches a missing Cgb.
     - high
     - A settling measure that gives no number when the output never stays in the band, and a `cgb_removed` fault that must fail spec:settling_1pct.
     - The oscillating macromodel case, on which the step bench prints no `settle_ns` and both `overshoot_pct` (tests/test_benches.tcl), and the `cgb_removed` `[[fault]]` (tests/faults/cgb_removed.patch). With the sizes of this change the fault is no longer caught. Without Cgb the schematic's follower still settles at every corner in the sign-off run, in 88 ns to 187 ns with up to 93 % overshoot (ff_cold_high, falling edge), so the fault stands as a listed miss in signoff/pending (row boosted_opamp_sky130:faults:cgb_removed). The earlier sizes were caught at ff_cold_high. On the layout the follower settles in 107.0 ns to 170.3 ns without any Cgb, still under 200 ns, while the phase margin falls to 50.5° at ff_cold_high and under 55° at four corners, so a second entry, `cgb_removed_phase_margin`, catches it there. The design is not made weaker to catch it.
   * - DR20
     - A measure with no number voids the run, so the new faults read as crashes, and a rising edge's record never ends before the falling edge.
     - high
     - Measure each edge in its own window, print `settle_ns` once per edge, and list every measure that a faulty design can leave without a number in `may_fail`.
     - The step bench measures each edge in its own window and prints `settle_ns` once per edge; the ac and step benches list `ugf_mhz`, `pm_deg` and `settle_ns` in `may_fail`. `signoff sim` on each patched copy at every corner printed a failing figure and no void run before the `[[fault]]` entries went in. In the sign-off run of this change every fault run ends with figures, `cc_halved` and `booster_tied` are caught, and `cgb_removed` is a listed miss (DR19).
   * - DR21
     - On the falling edge M9 sinks CL and both Cc, and a linear 100 mV step at 18 to 25 MHz needs more current than the second stage carries.
     - medium
     - Report the current that a linear step needs beside I9 at each corner, and size I9 to it within 20 % of margin to 500 µA, or make M9 a class-AB sink.
     - `size_slew_current_hand_calculation` and the report's slew table, in which M9 carries 230 µA at the nominal reference and 253 µA at ff_cold_high, against the 248 µA that the linear step needs there (`make sizing` with the measured wiring allowances). On the schematic benches/probes/slew_current.tcl finds M10's least current on the falling edge at 19 µA to 85 µA, so M10 never turns off, and no booster output comes within 590 mV of a rail. The class-AB sink is not built (row crubs:sizer:class_ab_sink), and the default specification exited 3 for it from CL = 10.25 pF with the earlier allowances. The extracted output's 188.5 fF of wiring is held at an allowance of 100 fF for the same reason (DR24).
   * - DR22
     - At 1 µHz the servo loop is closed, so a gain referred to the source reads 76 dB whatever the amplifier's gain.
     - medium
     - Take `gain_db` as v(out)/(v(inp) − v(inn)) at the op-amp's own pins.
     - The ac bench takes v(out)/(v(inp) − v(inn)) at the op-amp's pins, and its plateau case fails a source-referred gain (76 dB against 150 dB, `bench_ac_plateau_source_read_misses`). On the SG13G2 schematic ngspice found no DC point for the 1 GOhm servo at four corners, and its transient fallback held inn near 0 V through the 1 F, so the bench now runs through benches/seeded.tcl: a seed run with the servo closed hard (1 Ohm, 1 pF) gives every node's voltage as a .nodeset of the unchanged deck. The followers of the op, step and mc benches run through it too, seeded by their own follower; every seed's transient fallback runs 2 ms in 1 µs steps (ngspice's default of 10 µs in 100 ns steps failed in one SG13G2 mismatch sample and left the tied booster's output, which no loop holds, unsettled), because where their op falls back to ngspice's transient operating point the point can be unsettled (378.3 µA at ff_cold_high on SG13G2, where the Newton solution from it gives 364.4 µA); a measuring run that still needs the fallback says so in its command log. tests/test_seeded.tcl holds it to the hand figures of the two-pole and plateau macromodels, to the plain deck within 1 ppm, and to its refusals (no seed line, a cut .control block, a missing deck, netlist or header, a seed run that ends in an error, a garbled or empty seed log). On the sky130 tile every figure of the spec check equals that of the plain deck to the printed digit but one (UGF at ff_hot_high, 15.38992 against 15.38993 MHz).
   * - DR23
     - Node 2 sits at VDD − VSG10 at M9's current, and the shifter's two gate-source voltages drift apart with temperature.
     - medium
     - Model node 2 from VSG10 at I9 and the protected VDS with each device's own temperature slope, with every device of the stack in the headroom table.
     - The sizing sets node 2 from VSG10 at M9's current, looks up every corner's own table and checks M8's margin at ff_hot_high (85 mV, the least at that corner). In the sign-off run the op bench's VDS of M1, M2, M4, M5, M6 and M8 match the sizing at tt within 1.8 mV, and node 2 is in the startup window.
   * - DR24
     - The Cc choice accepts a count on the tool's own margin, which ran 5° high at ff_cold_high, where the margin is tightest (61.6° predicted, 56.6° on the schematic of the earlier sizes). A count that meets every row on the tool's figures can then fall under 55° on the schematic. Extraction adds wiring on nodes 1, 2 and 3, the mirror gate and out, about 1° to 2° more, and the count was judged before the fingers were rounded.
     - high
     - Judge each count on its final sizes, after the rounding and the headroom check, and accept it only where the predicted worst-corner margin clears the row by the kit's measured error (5.0° on the sky130 schematic, 4.8° on its extracted tile). The kit file gives a wiring allowance per node (n1, n2, n3, n4 and out), which the model and the small-signal netlist carry. Cc is an even count of 0.459 pF units.
     - `size_count_margin_against_error` (59.99° passed over and 60.01° accepted, with a row of 55° and an error of 5.0°), `size_count_choice_both_orders`, `size_override_of_the_chosen_count_writes_equal_sizes`, `size_override_that_misses_a_row` (four units exit 3 naming the phase margin and its corner) and `size_wiring_allowance_in_model_and_netlist`, all in tests/test_size.tcl. The sizing report's table of the counts tried, and the sign-off run of the tile change on the extracted netlist, with 55.67° at ff_cold_high against 60.4° predicted; the kit's measured error is now 4.8°, taken from that run, and the count of six units still clears it. tools/wiring.tcl holds each node's extracted capacitance inside its allowance, with its cases in tests/test_wiring.tcl (a node just past and just inside, both orders of two nodes over, a capacitor in parallel with a Cc counted apart, and missing, garbled or cut netlists), and `wiring_extracted_tile_within_allowances` runs it on the built tile. The allowances of nodes 1 to 4 were raised to the extracted figures, on which `make sizing` writes the same sizes. The output's 188.5 fF stays over its 100 fF, a listed miss (row crubs:layout:wiring_out), because 190 fF makes the sizing's linear step exceed M9's current budget (DR21). On SG13G2 the first schematic run, on the mirror at L = 4 µm, found 6.7° (60.8° predicted, 54.1° at ff_hot_high). With that error no count was accepted, and the mirror's pole lay on the unity-gain frequency; at L = 2 µm the tool predicts 65.6° at ff_cold_high and the schematic run of those sizes gives 63.54°, so the SG13G2 kit file takes 2.1°, and `make sizing` with it writes the same sizes (*boosted_opamp on SG13G2: schematic results*).
   * - DR25
     - About a quarter of the op-amp's area is MIM capacitor with no diffusion or poly under it, and the routing uses two or three metals, so the kits' minimum densities fail on the first drc run of the finished tile. The tile script only places, arrays, routes and labels.
     - high
     - `make layout` adds fill to the top cell with the kit's own fill generator before extraction, kept off nodes 1 to 3, the booster outputs and the capacitor arrays. The extracted netlist holds the fill's coupling, and the wiring allowances of DR24 include it. Leaf cells keep density off.
     - drc of the tile with `density = true` in the sign-off run of the tile change, which passes every density rule with no fill drawn; the leaf cells keep density off. The finding does not hold on sky130: its deck has no global minimum density of the kind the failing case names, and the twelve Cc units arrayed in the tile pass the MIM-area density that the cap_unit cell alone misses, so `make layout` draws no fill there. The fill stays to be judged on SG13G2, whose minimum densities the failing case names (row crubs:layout:boosted_opamp_sg13g2).
   * - DR26
     - Once the schematic is written from the sizes, a fault patch that changes what the tool reads needs a build that runs the sizer again. With Cc halved the tool then sizes the copy back near the original Cc and nothing fails. With the booster tied it sizes a circuit whose MGB2 has no shifter, the headroom check exits 3 and the build fails, which is a crash and not a catch.
     - high
     - The schematic writer reads the committed sizes file, and `make schematic` writes the schematic from it and the topology table without the sizer. A fault patch changes the sizes file, the topology table or a layout script in the copy, and its build runs `make schematic` and the layout targets, never `make sizing`. No switch for faults goes into the product.
     - The `[[fault]]` entries with build "make schematic layout" in the sign-off run of the tile change, each judged on its patched copy's extracted netlist, where every entry but `cgb_removed` against settling is caught (DR19). tests/test_schematic.tcl, with `schematic_committed_is_written` and the writer's refusals, and tests/test_fault_patches.tcl, which applies each patch to a copy and writes its schematic (it failed on the cgb_removed patch of the leaf-cell change, whose context predated the cell lines, until the patch was made again).
   * - DR27
     - `cap_unit` is one cell arrayed for both Cc, so halving the cell halves both (which is `cc_halved` again), and with three units per Cc leaving units out gives two thirds or one third, never a half. A single Cc at two thirds could escape every row. `booster_n` is one cell placed twice with MGB's gate node inside it, so a patch to it ties or lifts both boosters and collapses the operating point at every corner, which is another fault than the one the specification names.
     - medium
     - Each Cc is an even count of small units, so the tile makes a half by leaving out every other unit. A booster cell brings MGB's gate and MLS's source out as ports that the tile wires, so a fault moves the wire of one placement. A single fault becomes a `[[fault]]` entry only once a run shows a row that sees it. One that no row sees stands in signoff/pending as a row of our own with its figures.
     - Each Cc is six units, and an odd override is refused (`spec_refuses_odd_units` in tests/test_spec.tcl, `size_override_refused_values` in tests/test_size.tcl). The booster cells bring `gate` and `node` out as ports apart from the shifter's `shift` (`leaf_cell_booster_ports_split_the_gate` in tests/test_schematic.tcl), and `leaf_cell_placement_follows_a_moved_wire` shows that the booster_tied edit of the table moves only the second placement's nets. The cap_unit cell is one unit, arrayed six times per Cc by layout/sky130/tile.tcl, which wires each booster's ports per placement. The six single faults ran once on the layout: CC2 halved alone and Cgb removed from MGB2 or MGB4 alone fail the phase margin and are `[[fault]]` entries; CC1 halved alone and Cgb removed from MGB1 or MGB3 alone turn no row and stand in signoff/pending as crubs:fault:cc1_halved, crubs:fault:cgb1_removed and crubs:fault:cgb3_removed with their figures.
   * - DR28
     - CI took about 46 CPU-minutes for one kit at schematic level with three faults. The plan adds the SG13G2 benches, DRC, LVS and extraction of about a dozen cells per kit, every bench on extracted netlists, and up to ten fault entries per kit, each a copy with a build, an extraction and its row's bench at seven corners. Across both kits that is about 140 fault runs and 20 builds, which adds 40 to 50 minutes on two cores.
     - medium
     - A fault's build remakes only what its patch touches. Single faults that are caught carry `release = true` where CI time needs it, while the specification's two faults and `cgb_removed` run on every landing. The tool takes the widest characterised finger that a role's matching allows, which cuts the instance count. The budget table follows a timed run on two cores.
     - `size_fingers_widest_within_factor` and `size_fingers_whole_multiples_of_the_role` in tests/test_size.tcl, and the schematic of this change with 414 instances instead of 769 (M1 as 36 fingers of 5 µm, M9 as 115). The CI time of `make test` on two cores is measured with each change that adds to CI; the tile change's figure is in the README (CI time): 1893 s for `make test` on two cores, within the hour. With SG13G2 sized and judged, a clean clone took 3251 s for `make test` on two cores before the follower benches were seeded, so the three caught single faults of sky130 (cc2_halved, cgb2_removed, cgb4_removed) now carry `release = true`; the specification's faults still run on every landing. With the follower benches seeded, commit 22ddccc took 3611 s for `make test` and 60 min 13 s for .ci/run on two cores, 13 s over the hour (row crubs:ci:two_core_budget).
