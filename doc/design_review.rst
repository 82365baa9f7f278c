Design review
=============

This table keeps the findings of the design reviews of the CRUBS plan, one row each. A finding is covered by the test or run in the last column. Where that test or run does not exist yet, the column says "not yet built" and the part that will carry it stands in signoff/pending.

DR1 to DR13 come from the first review of the plan. DR14 and DR15 come from the second review (cases 1 and 2 of its list). The figures in the failing cases are the reviews' own hand calculations. Those of DR1, DR2 and DR10 are evaluated again by the `equations` tests in tests/test_equations.tcl, and DR15 was checked with a small-signal ngspice model (tests/test_second_pole_case.tcl). The others have not been rerun. DR14 has not been simulated, because the op-amp and its ac bench do not exist yet.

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
     - `equations_dr1_fgbw_mode` in tests/test_equations.tcl (the `--fgbw` mode gives 47.9° and gm10 = 0.144 mS at that point). The `size` refusal is not yet built (row crubs:sizer:size).
   * - DR2
     - Printed equation 12 counts one Cc current, while both reach node 2, so it gives half the second pole.
     - high
     - Report equation 12 as printed and size with the corrected form. The 220 MHz real pole that the plan's test expects is itself wrong for real cascodes (see DR15).
     - `equations_dr2_second_pole` (220.5 MHz corrected against 110 MHz printed, the two-pole limit of ideal cascodes). The device-level netlist and the accuracy study are not yet built, and their expected figure follows DR15.
   * - DR3
     - Cc on nodes 1 and 3 pulls the cascode-source pole down to about 40 MHz, and the booster loops cross over near 190 MHz with negative margin.
     - high
     - A compensation capacitor Cgb (about 0.6 pF) on every booster output, sized by the tool, with each loop's margin reported at every corner.
     - Unit test that no pole of the sized design is in the right half-plane, a loop-gain probe at tt and ff_cold_high, and `step.overshoot_pct`. Not yet built.
   * - DR4
     - With the first-cut sizes (83° at tt) halving Cc leaves 67°, so the planted fault does not fail the 55° row.
     - high
     - Target 65° at the worst corner, which needs gm10 of 0.3 to 0.5 mS. The tool prints the margin with Cc halved. A fault that is not caught becomes a listed miss, and the design is not weakened.
     - The `cc_halved` fault in `signoff run` and the sizing report's prediction. Not yet built (row crubs:fault:cc_halved).
   * - DR5
     - Tying MGB2's gate to a fixed bias line cuts M4 off, the output sits at VSS and the ac bench has no crossing, which is a crash and not a catch.
     - high
     - Tie MGB2's gate to MGB1's gate and lift MGB2's shifter diode off node 1, so the gain falls by about 35 dB with the operating point held.
     - `signoff sim` of the ac bench on the patched copy at tt and ff_cold_high, then the `booster_tied` fault. Not yet built (row crubs:fault:booster_tied).
   * - DR6
     - With body effect on the shifter diode the protected VDS is only about 0.21 V, leaving 20 mV above VDSAT for M1 and M6.
     - high
     - PMOS diodes in their own n-well with body tied to source. The tool chooses the booster gm/ID and the diode size with body effect for 100 mV of margin at tt and 50 mV at every corner.
     - The tool's headroom table against the op bench at tt, within 20 mV. Not yet built.
   * - DR7
     - A follower hides a booster stuck at a rail, because the output error stays near 0.3 mV with 35 dB of gain lost.
     - medium
     - The startup bench also checks every protected VDS and booster output against the sizing report's window 5 µs after the ramp. Those nets are labelled in the top cell.
     - A bistable macromodel in tests/cases and runs with each booster output started at each rail. Not yet built (row crubs:bench:startup).
   * - DR8
     - With only sky130 built, a missing SG13G2 configuration ends in SIGNOFF ERROR and its spec rows in SIGNOFF FAIL.
     - high
     - Both configurations are committed from the first landing, with the unbuilt SG13G2 items and spec rows in signoff/pending.
     - CI's `signoff run` on both configurations. Built: both ended SIGNOFF OPEN in the clean-clone .ci/run of the first leaf-cell landing.
   * - DR9
     - tclsh exits 1 on any uncaught error, so a crash of the sizer reads as "cannot be met".
     - medium
     - Every command runs under `try`, with exit status 2 for bad input, 3 for an unmeetable target and 4 for an internal error.
     - tests/test_tables.tcl (tables with `nan`, `-inf`, a garbled number, a short line, missing rows, rows out of order, another kit or corner in the header, a missing file), tests/test_equations.tcl (a negative CL, an unknown option, `nan`) and tests/planted/divide_by_zero.patch, under which the worked example exits 4 with its errorInfo. Each asserts the exact exit status and message. The unmeetable specification waits for `size` (row crubs:sizer:size).
   * - DR10
     - The worked example gives 2.873 pF and 27.70 MHz. Only the paper's rounded 2.8 pF gives 28.42 MHz, so a 1 % test against 28.4 MHz fails correct code.
     - medium
     - Expect 2.873 pF, 27.70 MHz, 28.42 MHz at 2.8 pF, 56.3° from equations 12 and 15, and a Miller Cc of 31.9 pF, each to 0.5 %.
     - `equations_worked_example`, through the command line, and tests/planted/drop_two_pi.patch, under which that check fails. `equations_mixed_units_margin` gives 83.9° when hertz meet rad/s.
   * - DR11
     - The offset budget leaves out the PMOS mirror (total 1.00 mV) and the pole near 48 MHz that a large mirror adds.
     - low
     - Budget the root sum of pair and mirror at 0.8 mV or less, with M5 and M6 near gm/ID 5, and put the mirror pole in the device-level model.
     - The mc bench with 30 samples against the tool's prediction, in the accuracy study. Not yet built (row crubs:stretch:offset_sigma).
   * - DR12
     - The 100 µs start-up ramp with a 1 ns step takes about 25 minutes per kit.
     - medium
     - Cap the step at 20 ns and run the short form at tt and the two extreme corners.
     - The CI time of the first full run with the startup bench. Not yet built.
   * - DR13
     - The per-size sky130 models are micro-binned and refuse off-bin sizes.
     - low
     - Not a fault as stated, because the tool and `signoff` load the continuous combined library. The tables are still swept at every finger width the sizing uses.
     - `kits_sky130_uses_the_combined_library` holds the kit file to the combined library. The test that every device in the sizes file has a characterised finger width waits for the sizes file (row crubs:sizer:size).
   * - DR14
     - The NMOS boosters sit on the tail node, so an input drives the tail and, through MGB2, node 1 and Cc. An ac bench that drives inp sees a left-half-plane zero, while the follower closes its loop through inn, where the same term is a right-half-plane zero. By the case's estimate a bench reading 60° and 11 MHz can hide a loop near 46° and 9 MHz.
     - high
     - The ac bench drives inn through its 1 F capacitor with inp at AC ground, and takes `ugf_mhz` and `pm_deg` from that inverted response. The sizer sizes the phase margin on the same path. Not simulated yet.
     - The ac bench and a comparison with the follower's loop gain at tt. Not yet built (row crubs:bench:ac_inverting_drive).
   * - DR15
     - With the cascode gm finite (0.67 mS, from the 40 MHz cascode-source pole) the second pole is a complex pair, 1 + s·C2(CL + 2Cc)/(2·gm10·Cc) + s²·C2·CL/(2·gm10·gmc). At gm10 = 1 mS, Cc = 2.65 pF, C2 = 0.25 pF and CL = 10 pF that is 116 MHz with Q near 1.9, not a real pole at 220 MHz.
     - high
     - The sizer uses the quadratic with the cascode gm from the tables in its solver and report, and its test checks the pair's frequency and Q against the device-level netlist.
     - tests/test_second_pole_case.tcl, whose ngspice poles of tests/cases/second_pole/cascode_quadratic.spice agree with the quadratic (116.5 MHz, Q 1.89), and `equations_dr15_cascode_pair`, where `equations --gmc` gives the same pair. Sizing with the cascode gm from the tables is not yet built (row crubs:sizer:second_pole_cascode).
