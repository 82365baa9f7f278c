# Design of boosted_opamp

## Level shifters in place of the floating batteries

Each booster of the first stage senses its cascode's source through a voltage step between that node and the booster's gate. The reference design makes that step with a floating battery. We make it with a diode-connected transistor that carries a small bias current, so that every node of the booster loop has a DC path that we design. The figures below are for sky130 and the sizes in design/sky130/boosted_opamp.sizes. Unless a table says otherwise they come from the sizing run `tclsh sizer/crubs.tcl size --kit sky130 --spec spec/boosted_opamp.spec` (`make sizing`), which writes the sizes, the report, the per-corner operating points and the small-signal netlist into build/sizing/sky130. A later sizing run can move them.

### The battery of the reference design

In "High Gain Amplifier with Enhanced Cascoded Compensation" (Section 2) the battery is a quasi-floating gate. A capacitor Cb couples the cascode's source node to the booster gate, and a transistor Mr1, connected as a reverse-biased P-N junction of gigaohms, weakly ties that gate to a bias voltage Vb (Vbn and Vbp in Section 3). The paper uses Cb = 1 pF (Section 5). At signal frequencies Cb carries the step. At DC the gate is a floating node. Mr1 and every other junction on it carry only their leakage, so the gate sits where those leakage currents balance, and no design quantity sets that level.

At room temperature these currents are femtoamperes and the gate moves slowly. At 125 °C they are not. The junction cards of the kit raise the saturation current by a factor of about 5 × 10⁴ for the NMOS and 3.5 × 10⁴ for the PMOS between 27 °C and 125 °C (from jss, njs and xtis with the BSIM4 temperature law). The junctions on the gate node differ in type, area and bias, so the level where they balance moves with temperature, and with nanoamperes on a picofarad it gets there within milliseconds. The booster then leaves its operating point and the DC gain collapses, as the plan ("CRUBS architecture", section "Level shifters in place of the floating batteries") states.

### The shifter as built

The shifter is a diode of the booster's own type, fed with Is = 2 µA from the bias network. On the NMOS side MSN1 (PMOS) pushes Is into the booster gate s1, and the diode MLS1 runs from s1 down to the protected node n1a. On the PMOS side the diode MLS3 runs from n3a down to the booster gate s3, and MSP3 sinks Is. MLS2, MSN2, MLS4 and MSP4 repeat this for MGB2 and MGB4. The booster gate sits one booster VGS from the booster's source and one diode VGS from the protected node, so

VDS(protected) = VGS(booster) − VGS(diode)

Both terms are gate-source voltages of the same device type at currents that we choose, so the difference follows the process to first order. The booster runs in strong inversion and the diode near weak inversion, which makes the difference large.

| Device | Role | Fingers × W / L (µm) | gm/ID at tt (S/A) |
|---|---|---|---|
| MGB1 | NMOS booster, source on the tail | 1 × 2 / 2 | 4.85 |
| MLS1 | NMOS shifter diode, s1 to n1a, body on the substrate | 15 × 5 / 1 | 20.82 |
| MSN1 | PMOS source of Is into s1 | 1 × 5 / 2 | 8.96 |
| MGB3 | PMOS booster, source on VDD | 1 × 5 / 2 | 4.53 |
| MLS3 | PMOS shifter diode, n3a to s3, body on its source | 8 × 5 / 1 | 19.10 |
| MSP3 | NMOS sink of Is from s3 | 1 × 5 / 2 | 13.11 |

The fingers, lengths and gm/ID are those of the Devices table in the sizing report ("Sizing of boosted_opamp on sky130"). At tt this gives 386 mV across M1 and M2 and 432 mV across M5 and M6 (section Headroom of that report).

The NMOS diode pays body effect. Its body is the substrate, and its source sits one protected VDS above the tail, where MGB1's source is. At tt its VSB is 0.97 V against the booster's 0.58 V (the sizing run's operating point). The tool's look-up puts the diode at 1.003 V of VGS there and at 0.896 V if it had the booster's VSB (`tclsh sizer/crubs.tcl lookup --kit sky130 --device nmos --width 5 --corner tt --length 1 --vds 1.003 --vsb V --id 1.333e-7` with V = 0.966 and 0.580), so body effect takes 107 mV off the protected VDS. This is the loss that DR6 found in the plan, and it is why the boosters start near gm/ID 4 to 5 with wide diodes (DR18). The PMOS shifter diodes sit in their own n-well with the body tied to the source, so they have no body effect. Their wells hang on n3a and n3, which the cascodes hold at low impedance.

The diode's 1/gm and the capacitance on the booster gate make the shifter's pole. MLS1 is wide, though, and its own gate-source capacitance bridges the 1/gm, which does the job of the optional bypass capacitor Cb of the plan. The shifter then passes the signal of the booster loop with a pole closely followed by a zero. The sizing report gives both at every corner in its section on the booster loops, and the tool's booster-loop model holds them. No separate Cb is placed, because every booster loop keeps its margin with the shifter in it.

### Leakage at 125 °C

The gm/ID tables hold drain current only, so the junction leakage comes from a deck of its own, sizer/model/shifter_leakage.sp. It places every device of the shifter nodes finger by finger with the sizes above, biases each drain junction in reverse at the voltage that the device sees at the hot corners, keeps the channel off by tying gate and source to the body, and prints the current in each device's body through a 0 V source. It runs on the combined sky130 models, section ss for ss_hot_low and section ff for ff_hot_high. The node voltages (s1, s3 and n3a at VDD/2) come from the op bench, benches/op.sp, run on design/sky130/boosted_opamp.spice at those two corners through tools/bench.tcl with v(xdut.s1), v(xdut.s3) and v(xdut.n3a) printed.

Two things in the kit's models had to be handled before the figures meant anything. The subcircuits default ad and pd to zero, so a device written without them simulates with no junction at all. A finger written that way printed 0.01 pA at ss_hot_low and 0.02 pA at ff_hot_high. The deck therefore gives every finger the drain and source strip of a single-finger generator device, ad = 0.29 µm × W and pd = 2 (W + 0.29 µm). Magic's extraction of the booster_n leaf cell (build/layout/sky130/booster_n.mag from `make layout`, through `extract all` and `ext2spice`) gives the same strip. That cell is drawn at its own trial sizes rather than those above, and its single-finger booster of 5 / 3 extracts with ad = 1.45 µm² and pd = 10.58 µm. A multi-finger layout shares its strips, so the figures below are an upper bound. The same default had left the junction out of the gm/ID tables' Cdd. The sky130 kit file now gives each characterised finger half a strip on each side (ad = as = 0.145 µm × W), as a row of fingers that share their strips has. ngspice also puts gmin across every junction, and the default 1 pS would add 0.8 to 2.3 pA per finger (its reverse bias times 1 pS), about as much as a PMOS finger leaks. The deck sets it to 1 fS.

The runs are `ngspice -b sizer/model/shifter_leakage.sp` for ss_hot_low and the test `shifter_leakage_matches_junction_cards` in `tclsh tests/run.tcl` for both corners, whose logs are build/tests/shifter_leakage_ss_hot_low.log and build/tests/shifter_leakage_ff_hot_high.log. The junction cards do not change with the process corner, and the reverse current is saturated at these voltages, so both corners print the same currents within 0.3 %.

| Device | Junction | Reverse bias, ss_hot_low / ff_hot_high (V) | Current at 125 °C (pA) | Direction |
|---|---|---|---|---|
| MLS1 | n+ drain to substrate | 1.75 / 2.22 | 430 | out of s1 |
| MSN1 | p+ drain to n-well on VDD | 0.95 / 1.38 | 1.3 | into s1 |
| MLS3 | p+ drain to its n-well on n3a | 0.83 / 0.75 | 10 | into s3 |
| MSP3 | n+ drain to substrate | 1.37 / 2.32 | 29 | out of s3 |

The MLS1 and MSN1 figures agree with a hand calculation from the junction cards (saturation current densities of area and sidewall, emission coefficient and temperature exponent) within 0.4 %, and the test holds them to 3 %.

The leakage onto s1 is at most 0.43 nA, which is 2.2 × 10⁻⁴ of Is. Onto s3 it is at most 39 pA, 1.9 × 10⁻⁵ of Is. The two currents on each node flow in opposite directions, so the net is smaller, 0.43 nA out of s1 and 19 pA out of s3. The source junction of MLS1 and the well of MLS3 leak onto n1a and n3a, which the cascodes hold, so they do not reach the gates.

With the shifter, that current only changes the diode's current, so VGS(diode) moves by about ln(1 + I_leak/Is) / (gm/ID). At the hot corners Is is 1.8 µA (ss_hot_low) and 2.2 µA (ff_hot_high), and the tool's look-up puts MLS1 at gm/ID 15.3 and 15.8 S/A and MLS3 at 14.8 and 14.6 S/A there (for MLS1 at ss_hot_low, `tclsh sizer/crubs.tcl lookup --kit sky130 --device nmos --width 5 --corner ss_hot_low --length 1 --vds 0.862 --vsb 0.892 --id 1.2e-7`, at the sizing run's operating point). The step then moves by at most 16 µV on s1 and 1.5 µV on s3. With the battery, the same 0.43 nA would discharge a 1 pF Cb at I_leak/Cb = 0.43 V/ms, which is 430 V over one second. In practice the gate leaves a 100 mV window in about 0.23 ms and runs to wherever the junctions balance, because nothing else sets that node.

### Leakage at 125 °C on SG13G2

On SG13G2 the same deck is sizer/model/shifter_leakage_sg13g2.sp, run at 125 °C on cornerMOShv.lib, section mos_ss for ss_hot_low and mos_ff for ff_hot_high, from a folder whose .spiceinit loads the kit's OSDI files. Its node voltages come from the op bench on design/sg13g2/boosted_opamp.spice at those corners, through tools/bench.tcl: s1 at 1.773 / 2.239 V, s3 at 1.575 / 2.529 V and n3a at 2.192 / 3.060 V. The kit's subcircuits give every finger of ng = 1 the strip of a single-finger device (0.34 µm × W), so the schematic's own lines carry their junctions, and the deck writes them the same way. PSP's junction model JUNCAP2 splits each junction into its bottom, its edge along the isolation oxide and its edge along the gate. Most of a PMOS finger's current comes from the gate edge, which no layout shortens, so here the PMOS junctions dominate and the net current flows into both gate nodes. The test `shifter_leakage_sg13g2_matches_juncap` evaluates JUNCAP2's reverse-current equations from the kit's model cards and agrees with the deck to five digits; it holds them to 2 %. The body current that the deck also prints carries the weak avalanche of each off channel (16 % more than the junction for MLS1 and 45 % for MSP3 at ff_hot_high), which the real bias does not share, so the table gives the junction currents. The gmin of 1 fS changes nothing here, because ngspice puts no gmin across the junctions of an OSDI model.

| Device | Junction | Reverse bias, ss_hot_low / ff_hot_high (V) | Current at 125 °C, ss_hot_low / ff_hot_high (pA) | Direction |
|---|---|---|---|---|
| MLS1 | n+ drain to substrate | 1.77 / 2.24 | 3.2 / 3.6 | out of s1 |
| MSN1 | p+ drain to n-well on VDD | 0.93 / 1.36 | 24 / 38 | into s1 |
| MLS3 | p+ drain to its n-well on n3a | 0.62 / 0.53 | 27 / 27 | into s3 |
| MSP3 | n+ drain to substrate | 1.58 / 2.53 | 0.085 / 0.11 | out of s3 |

The net leakage is 21 / 34 pA into s1, 1.1 × 10⁻⁵ / 1.7 × 10⁻⁵ of Is, and 27 pA into s3, 1.3 × 10⁻⁵ / 1.4 × 10⁻⁵ of Is, against sky130's 0.43 nA out of s1. With Is at 1.8 µA and 2.2 µA, the tool's look-up puts MLS1 at gm/ID 22.4 and 23.3 S/A and MLS3 at 12.1 and 11.9 S/A (for MLS1 at ss_hot_low, `tclsh sizer/crubs.tcl lookup --kit sg13g2 --device nmos --width 5 --corner ss_hot_low --length 1 --vds 0.754354 --vsb 1.00625 --id 1.2e-7`, at the sizing run's operating point). The step moves by at most 0.66 µV on s1 and 1.2 µV on s3, against sky130's 16 µV. One current is larger than all of these and is not leakage: at ff_hot_high MSP3, which carries 2.34 µA at VDS = 2.53 V in operation, adds 2.3 nA of weak avalanche, which raises MLS3's current by 0.1 % and moves its step by about 90 µV. The tables take the plain drain current, so the sizing does not carry it. The well junction of MLS3's own n-well, which the kit's subcircuit does not model, leaks onto n3a and not onto s3.

### Temperature

The difference of the two gate-source voltages follows the process, not the temperature. Strong and weak inversion have different slopes, so the protected VDS grows with temperature (DR23). The pairs below share process, supply and reference current and differ only in temperature, from −40 °C to 125 °C. Voltages are magnitudes in V, protected voltages in mV, at VDD/2.

| Corner | T (°C) | VGS MGB1 | VGS MLS1 | VDS of M1 | VSG MGB3 | VSG MLS3 | VSD of M5 |
|---|---|---|---|---|---|---|---|
| ss_cold_low | −40 | 1.323 | 1.032 | 291 | 1.508 | 1.151 | 357 |
| ss_hot_low | 125 | 1.334 | 0.862 | 473 | 1.328 | 0.832 | 496 |
| ff_cold_high | −40 | 1.403 | 1.077 | 325 | 1.452 | 1.068 | 384 |
| ff_hot_high | 125 | 1.423 | 0.908 | 515 | 1.282 | 0.753 | 530 |

| Slope (mV/K) | MGB1 | MLS1 | VDS of M1 | MGB3 | MLS3 | VSD of M5 |
|---|---|---|---|---|---|---|
| ss | +0.07 | −1.03 | +1.10 | −1.09 | −1.93 | +0.84 |
| ff | +0.12 | −1.03 | +1.15 | −1.03 | −1.91 | +0.89 |

Each figure is the device at its own operating point, body bias included. The NMOS booster's slope is positive because the tail, and with it the booster's VSB, rises by 0.13 V from cold to hot. The PMOS pair has no body effect, and its diode falls about 0.85 mV/K faster than its booster. The VGS columns come from the sizing run's operating points (build/sizing/sky130/figures.txt) and the protected voltages from the sizing report's Headroom section. The tool iterates each operating point until no VDS moves by more than 10 µV.

The tool models each device's own slope because it looks up every corner in the table characterised at that corner's own temperature, with the device's VDS and VSB there. The protected VDS at ff_hot_high is therefore taken from the cascodes above it, and the headroom table shows the cost. M8 has its least margin at ff_hot_high, 85 mV against the 50 mV target.

### Why the shifter holds

The battery's DC level is whatever its leakage paths agree on, and at 125 °C those paths are four to five decades stronger than at room temperature while the path meant to set the gate is itself a junction. The shifter's level is set by Is = 2 µA through a diode, and the junctions on its gate node leak at most 0.43 nA, about two parts in ten thousand of that current, which moves the step by at most 16 µV. What does move with temperature is the step itself, by about 1 mV/K, and that is a designed figure that the tool tracks corner by corner.
