# CRUBS

CRUBS is a gm/ID sizing tool in plain Tcl for gain-boosted two-stage op-amps with indirect compensation, after "High Gain Amplifier with Enhanced Cascoded Compensation". The first stage is a telescopic amplifier whose cascodes are regulated by single-transistor boosters, and the compensation capacitors return through the low-impedance cascode nodes. We prove the tool on one op-amp (`boosted_opamp`, 3.3 V, CL = 10 pF), sized, laid out and signed off on sky130 and on SG13G2.

What exists today is the sizing tool without its `compare` command (kit files, the gm/ID tables it sweeps in ngspice, their look-up, the design equations of the reference, the sizing of the op-amp on sky130 at every locked corner with its choice of Cc, and the schematic writer), the sky130 transistor-level schematic written from the sizes, with the five benches that `signoff` runs on it at every corner, every sky130 leaf cell drawn from the sizes and signed off on its own, the sky130 op-amp's tile placed and wired from them and judged on its extracted netlist at every corner, the planted faults on that layout, and the sign-off configurations of both kits. signoff/pending lists every part and every row of the specification that is not built or not met.

## Required tools

| Tool | Used for |
|---|---|
| ngspice | characterisation, benches and the small-signal checks |
| Magic | drawing the leaf cells (`make layout`), extraction inside `signoff` |
| Netgen | LVS inside `signoff` |
| KLayout | the kits' DRC decks inside `signoff`, and its Python module (under $PYTHON_EXE, or python3) for the floorplan picture |
| tclsh 8.6 with tcllib | the sizing tool and our own tests |
| `signoff` | the project's sign-off |
| GNU make, bash | the build, and the sizer's parallel ngspice runs |
| patch | applying the planted test bugs of tests/planted/ and tests/faults/ to copies |

PDK_ROOT must hold sky130A and ihp-sg13g2. Every package the project needs is served as named, so no nearer substitute is in use.

## Commands

On a fresh machine:

| Command | What it does |
|---|---|
| `make` | the main job: builds the sky130 layouts from their scripts into build/layout/sky130, characterises each kit whose tables are missing, sizes the default op-amp into build/sizing/KIT and prints the summary of each report, then signoff/pending |
| `make test` | what CI runs: the layouts, the sizing (with the tables first), the schematic, our own tests, then `signoff run` whole on both configurations |
| `make layout` | only the sky130 layouts: the leaf cells, then the op-amp's tile and its floorplan picture, into build/layout/sky130 |
| `make tables` | the gm/ID tables of sky130 and SG13G2 at every locked corner, into build/tables/KIT (`JOBS=N` ngspice runs at once) |
| `make sizing` | only the sizing of the default op-amp (spec/boosted_opamp.spec) on sky130 and SG13G2, characterising a kit first if no finished characterise run of it is in build/ (`SIZED_KITS=sg13g2` for one kit) |
| `make schematic` | only the transistor-level schematics, written into build/schematic/KIT from each kit's committed sizes file and the topology table, without the sizer (`SIZED_KITS=sg13g2` for one kit) |
| `make lock` | copies the locked limits into signoff/ after the lock changes (for a developer, never run by CI) |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in signoff/pending, which is how both configurations end today. `make test` fails when either run ends in SIGNOFF FAIL or SIGNOFF ERROR, or when one of our own tests fails that is not a listed miss in tests/misses.txt.

### CI time

`.ci/run` must end within 60 minutes on two cores. On commit 22ddccc, with both kits sized and judged, a clean clone with an empty HOME under `taskset -c 0,1` took 60 min 13 s, of which `make test` took 3611 s: the layouts, characterising sky130 (543 s) and SG13G2 (530 s) from nothing and both sizings about 22 minutes, our own tests 384 s (test_size.tcl 298 s of them), the sky130 sign-off run about 9.5 minutes (drc 20 s, lvs 8 s, pex 8 s, spec 166 s, faults 392 s for five entries) and the SG13G2 run about 22.5 minutes (spec 354 s, faults 995 s for four entries, each with the clean copy's whole spec again). A sky130 sign-off run on the other six cores overlapped the first seven minutes. That is 13 s over the hour, and it stands in signoff/pending as row crubs:ci:two_core_budget. The tile change, with sky130 alone, had taken 31 min 37 s (commit 203558e).

## Sizing tool

The tool is plain Tcl 8.6 with tcllib, run as `tclsh sizer/crubs.tcl COMMAND`.

| Command | What it does |
|---|---|
| `characterise --kit K` | writes one ngspice control script per device, finger width and corner, runs them through make (one thread each, `--jobs N` at once) and writes the gm/ID tables to build/tables/K/ |
| `lookup --kit K --device D --width W --corner C --length L --vds V --vsb V --gmid G` | one interpolated point of a table (`--vgs V` or the current of one finger, `--id A`, in place of `--gmid`) |
| `equations --gm G --gm10 G --c2 C --cl C` | the equations of Section 4 of "High Gain Amplifier with Enhanced Cascoded Compensation", printed and corrected forms side by side; `--cc`, `--ro` and `--gmc` add figures, and `--fgbw F` takes Cc from equation 14 and gm10 from equation 16 |
| `size --kit K --spec FILE` | sizes the op-amp for a specification at every corner of the kit, choosing the count of capacitor units per Cc, and writes the sizes, the report, the small-signal netlist and a figures file into build/sizing/K/ (`--out DIR` elsewhere, `--tables DIR` for other tables) |
| `netlist --kit K` | writes the transistor-level schematic from design/K/boosted_opamp.sizes and sizer/boosted_opamp.topology into build/schematic/K/boosted_opamp.spice (`--sizes`, `--topology` and `--out` for other files) |
| `compare` | not built yet |

Exit status is 0 when done, 2 for bad input, 3 for a target that can't be met and 4 for an internal error, which prints its errorInfo. Every refusal names the file and line, the option or the corner. `--kit` takes a kit name from sizer/kits/ or the path of a kit file ending in `.tcl`.

### Kit files

sizer/kits/sky130.tcl and sizer/kits/sg13g2.tcl name each device's model, its ngspice instance line and operating-point parameters, the model library and its section per process, the valid length and finger-width ranges, the sweep grid and the corners of the locked limits. sky130 uses `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` from libs.tech/combined/sky130.lib.spice, whose models are continuous in W and L. Their subcircuits default to no drain or source diffusion, so the kit file gives each characterised finger half of a 0.29 µm strip on each side (ad = as = 0.145 µm × W), and the tables' Cdd holds the junction. SG13G2 uses `sg13_hv_nmos` and `sg13_hv_pmos` from cornerMOShv.lib (sections mos_tt to mos_fs) with cornerCAP.lib (cap_typ, cap_wcs on the slow corners, cap_bcs on the fast ones), and the generated .spiceinit loads the kit's OSDI files. The SG13G2 models accept any size, so the kit file holds L to 0.45 µm (NMOS) or 0.40 µm (PMOS) up to 10 µm and W to 0.3 µm to 10 µm per finger.

### Tables

Each table is one device at one finger width and corner, swept over lengths, VSB, VDS and VGS (magnitudes for either polarity). The default grid is VGS 0 V to 2.7 V in 25 mV steps, VDS 25 mV to 1 V in 25 mV steps and on to 3.6 V in 100 mV steps, VSB 0 V to 2 V in 250 mV steps (the wider shifter diodes that the sizing tries put the cascode sources above 1.5 V at 3.6 V and 125 °C), and eight lengths per device. The first line says the file is generated, and the second line holds the header: kit, device, model, finger width, corner, temperature, supply, model files, ngspice version, the command that wrote it, the leakage floor and the grid. Every row is one grid point, in grid order, with these columns per finger:

| Column | Unit | Meaning |
|---|---|---|
| `length`, `vsb`, `vds`, `vgs` | µm, V | the grid point |
| `id` | A | drain current |
| `gm`, `gds`, `gmb` | S | small-signal conductances |
| `cgg` | F | total gate capacitance, intrinsic and overlaps |
| `cgd` | F | gate-drain capacitance, intrinsic and overlap |
| `cdd` | F | total drain capacitance, intrinsic, overlap and junction |
| `vth`, `vdsat` | V | the model's threshold and saturation voltage |

The look-up was compared with ngspice runs of the same NMOS on each kit at gm/ID 10, L = 1 µm and VDS = 0.875 V, on a VSB node and halfway between two: current and gm within 0.7 %, and the three capacitance columns, against two ac runs, within 0.6 %. `make test` runs that comparison (tests/test_characterise.tcl) and writes its figures to build/tests/lookup_against_ngspice_K.txt. A table is refused when its header names another kit, device, width or corner, when a row is missing, out of grid order or short, or when a value is not a finite number. Points whose current lies at or below the leakage floor (1 pA per µm of width) take no part in gm/ID. A look-up at a gm/ID takes the strong-inversion side of the curve's peak, interpolates the current logarithmically and everything else linearly, and refuses a point outside the grid or a gm/ID that the device does not reach there, naming the corner. Between VSB nodes it weighs in sqrt(0.8 V + VSB), the shape of the body effect, rather than in VSB itself, because a straight line there sets VGS a few millivolts low halfway between nodes.

Each characterise run writes its script count, jobs and time to build/characterise/K/summary.txt. With VSB up to 2 V, `characterise --kit sky130 --jobs 8` on an 8-core machine swept the 28 sky130 scripts (two devices, two finger widths, seven corners) in 175 s. A table is read whole but each curve is parsed and checked the first time it is used, so loading a full table (nine VSB values) took 1.2 s to 1.5 s in two one-off runs on this machine.

The tests use small tables that the tool wrote (tests/cases/tables/K/), and the command that wrote each stands in its header.

### Sizing

`size` reads a specification (spec/boosted_opamp.spec is the project's): one `key value unit` a line, with the supply and temperature ranges, the load, the rows of the specification, the design targets (65° of phase margin, 18 MHz, 60° on every booster loop, 100 mV of headroom at tt and 50 mV at every corner) and the reference, booster and shifter currents. A line `compensation_units N units` fixes the count of capacitor units per Cc (an even number from 2 to 40), which the tool otherwise chooses. `role NAME gmid G S/A` and `role NAME length L um` lines override the kit file's defaults for a role (input_pair, cascode_n, mirror, cascode_p, booster_n, booster_p, shifter_n, shifter_p, bias_n, bias_p, second_stage). A key it does not know, a wrong unit or a value out of range exits 2 with the file and line.

The tool sizes the op-amp once for every even count of capacitor units per Cc, from two up to the count at which M9's current budget no longer covers the linear step of the falling edge (DR21). Each count is judged on its final sizes, after the rounding of the fingers and the headroom check. It is accepted where every row is predicted met and the worst-corner phase margin clears the 55° row by the tool's measured error on the kit, which the kit file gives with the run that measured it (4.8° of model minus extracted netlist on sky130, from the sign-off run of the extracted tile). Of the accepted counts the tool takes the one nearest the design targets, the worst-corner phase margin and the unity-gain frequency at tt, each relative to its target, and the least supply current between counts equally near. The report's table lists every count tried with its worst-corner phase margin, least unity-gain frequency and highest supply current, and why it was taken or passed over. In `make sizing` on sky130 at CL = 10 pF the tool takes six units of 0.459 pF (15 µm square), 2.754 pF per Cc: two units give no second stage with 55°, four clear the row by only 1.5°, and eight need 250 µA of M9 where the budget leaves 202 µA. That leaves M9 5 µA over the linear step's need at the worst corner (253 µA against 248 µA at ff_cold_high). Size runs of the default specification with only the load changed sized at 10.1 pF and exited 3 at 10.25 pF for the class-AB sink of DR21, which is not built (row crubs:sizer:class_ab_sink).

Every sized device gets its fingers at the widest of its role's finger widths (kit file) at which it stays within a factor of 1.5 of the width that its gm/ID asks, because every finger is an instance in every simulation, and in whole multiples of the role's pattern: four for the common-centroid pair, two for the matched halves of the cascodes and the mirror, one elsewhere. The mirrored devices are whole units of the shifter current on one finger width, so a mirror and its reference match. The kit file also gives a wiring allowance on nodes 1, 2 and 3, n4 and out (110, 40, 85, 135 and 100 fF on sky130, the first four measured on the extracted tile), which the model and the small-signal netlist carry and which the extracted netlist must stay within.

For each count the steps run in this order, every step on every corner's own tables:

1. The pair's current from the unity-gain target and Cc, and every mirrored branch in whole units of the shifter current.
2. The lengths of the pair and the PMOS mirror for the offset budget, √(pair² + mirror²), with the mirror referred through gm5/gm1.
3. M10's length and M9's current for the phase-margin target at the worst corner, then M9 up to the current that a linear follower step needs at every corner, (CL + 2 Cc) × step × 2π × fu, within a current budget that keeps the margin of the specification to the supply-current row.
4. The fingers of the shifter diodes that leave the most margin over the knee to the worst device of their stack, at both ends of the benches' input common mode. The margin is VDS minus the knee, the VDS at which gm is 10 % below its value at 1 V.
5. Cgb, the least that gives every booster loop its margin, raised until the op-amp's own margin reaches its target.
6. Every figure again with the final sizes, and the small-signal netlist with its runs.

The tool predicts with the node equations of the whole signal path, every device as its gm, gmb, gds, capacitances and transcapacitance at its operating point, and every MIM capacitor at the density of the corner's capacitance model, with only the tail idealised. The second simulation is ngspice on the written small-signal netlist (sizer/model/small_signal.sp, tail included): its AC response with the drive on inn, its follower step, and its poles, which are the eigenvalues of the netlist's own matrices because ngspice's `pz` stalls on it. The report gives both side by side with the closed forms of the reference. A device margin under the headroom targets, a row of the specification that the prediction misses, or a right-half-plane pole of the follower exits 3 after the outputs are written, and lists each. Where no count can be sized to the end (a device with no headroom left, say, or no second stage that reaches 55°), the tool exits 3 with each count's step and reason and writes the report so far instead: the step that each count stopped in, the count that came furthest with its figure, and the roles as sized; the sizes, window and netlist of an earlier run in the same folder are removed.

| Output | Contents |
|---|---|
| design/K/boosted_opamp.sizes | every device's role, model, finger width, fingers, length and current, and each capacitor's role, units and side |
| doc/sizing_K.md | the report: open loop per corner, compensation, booster loops, slew, headroom per device and corner, fault predictions, linear settling, offset, current, area and the devices |
| sizer/model/small_signal.sp (sky130), sizer/model/sg13g2/small_signal.sp | the small-signal netlist, one `.lib` section per corner |
| design/K/boosted_opamp.window | the start-up window per corner, which the startup bench's post script reads |

All four are written into build/sizing/K/ by `make sizing`, and the committed copies are those files. Each configuration's `[[rebuilt]]` entries have `signoff` hold them equal, so after a change to the tool, a kit file or the specification, run `make sizing` and copy the four files of each kit back.

On SG13G2 the tool takes two units of cap_cmim (26 µm square, 1.018 pF) per Cc, 2.036 pF: four units need 250 µA of M9 for the linear step where the budget leaves 190 µA. The kit file's roles were chosen by size runs of the default specification (build/study/sg13g2). With the PMOS mirror at L = 4 µm its pole (DR11) lay at 14.9 MHz, on the unity-gain frequency, and the schematic reached only 53.4° at ff_cold_high; at L = 2 µm the tool predicts 65.6° there and the schematic gives 63.5°. The kit's measured phase-margin error, 2.1°, comes from that schematic run, and `make sizing` with it writes the same sizes.

## Schematic and benches

design/sky130/boosted_opamp.spice and design/sg13g2/boosted_opamp.spice are the transistor-level schematics of the op-amp on each kit. Each is generated: `make schematic` writes it into build/schematic/KIT from the kit's committed sizes file and the topology table sizer/boosted_opamp.topology, which names every port, net, transistor and capacitor with its role and terminals. The small-signal netlist and the tool's model are written from the same table, so the three can't differ in a connection. Every finger is its own instance (X<device>_<n>, nf = 1 on sky130 with the diffusion strips of the tables, ng = 1 on SG13G2), parallel fingers are repeated instances and never `m=`, and the capacitors are cap_mim_m3_1 units on sky130 and cap_cmim units on SG13G2. The MIM's top plate is the capacitor's first terminal in the table, and each Cc has its bottom plate, which couples to the substrate, on the output. `make schematic` writes the leaf cells' schematics into build/schematic/KIT/cells from the same table (see Layout). Each configuration's `[[rebuilt]]` entries hold the committed copies equal to the built ones, so after `make sizing` changes a size, run `make schematic` and copy the files back. tests/test_schematic.tcl holds the written instances to the sizes file and the table, and checks the writer's refusals and those of the table's cell and place lines.

The benches in benches/ are ngspice decks that `signoff` runs on `boosted_opamp` at every corner of the locked limits, the same five for both kits (`signoff sim signoff/boosted_opamp_KIT.toml BENCH`, `--corner C` for one, `--schematic` on SG13G2 until its layout exists):

| Bench | Set-up | Prints |
|---|---|---|
| ac.sp | open loop, servo of 1 GOhm and 1 F from out to inn, drive on inn through the 1 F, inp at AC ground; run by benches/seeded.tcl after a seed run with the servo closed hard, whose node voltages are the deck's .nodeset (step, op and mc run through it too, seeded by their own follower; each seed lets ngspice's transient fallback run 2 ms) | `gain_db` at 1 uHz, `ugf_mhz`, `pm_deg` of v(out)/(v(inp) - v(inn)) |
| step.sp | follower, 100 mV up at 200 ns and down at 1200 ns, 1 ns edges, each edge judged in its own window | `settle_ns` (1 %) and `overshoot_pct` per edge, `follower_error_mv` |
| op.sp | follower at VDD/2 | `idd_ua` with the reference, the VDS of M1, M2, M4, M5, M6 and M8 |
| mc.sp | follower at VDD/2, one mismatch sample per run | `offset_mv` |
| startup.sp | VDD, reference and input ramp in 1 us and then in 100 us, 20 ns step cap | the protected node voltages 5 us after each ramp; its post script benches/startup_window.tcl prints `startup_ok` against design/KIT/boosted_opamp.window |

tests/test_benches.tcl runs the same decks on the macromodels of tests/cases/macromodels (single pole, two poles, a 150 dB plateau, a follower that rings, a bistable model, a common-mode feedforward term) and compares each figure with its hand calculation. tools/bench.tcl assembles a bench as `signoff` does and runs it with plain ngspice, for those tests and for the probes in benches/probes/: the booster-loop probe (booster_loop.tcl), the follower's loop gain against the ac bench (follower_loop.tcl), M10's current on each edge against the sizing's slew line (slew_current.tcl) and the runs with each booster output started at a rail (rail_start.tcl). The probes write into build/probes/, and CI does not run them; the booster-loop probe takes `--kit sg13g2`. The figures of every run are in doc/schematic_sky130.md and doc/schematic_sg13g2.md. tests/test_seeded.tcl runs the seeded ac bench on the two-pole and plateau macromodels against their hand figures and the plain deck, and checks its refusals.

The three planted faults are patches in tests/faults/, each a `[[fault]]` of both configurations that `signoff` applies to a copy: Cc halved (phase margin), MGB2's gate tied to MGB1's with its shifter diode lifted (DC gain, and our own boosted_gain) and every Cgb removed (settling). Each patches what the schematic is written from, a kit's committed sizes file or the topology table, and its build writes that kit's views alone (`make schematic tile SIZED_KITS=sky130`, `make schematic SIZED_KITS=sg13g2`), never the sizer, which would size around the fault (DR26). The tied booster is one patch of the shared table for both kits; Cc halved and Cgb removed have a patch per kit (sg13g2_*.patch). tests/test_fault_patches.tcl applies every patch to a copy and runs each build that an entry gives it there, so that a patch gone stale fails the own tests and can't pass for a fault that no row sees.

## Layout

The sky130 leaf cells are drawn by Magic Tcl scripts in layout/sky130/, one per cell, with shared procedures in draw_lib.tcl. Each script takes its devices' finger counts, widths and lengths from design/sky130/boosted_opamp.sizes, and the devices of its cell from the cell and place lines of the topology table, through the tool's own readers. A new sizing is therefore redrawn by `make layout`, which runs every script in batch Magic (8.1 s for the ten cells, `time make layout` on an 8-core machine of the workplace) and writes the .mag files into build/layout/sky130/. A sizes file that lacks a device of a cell, sizes two placements of one cell apart, or gives a count that the cell's pattern can't divide stops that script with a line "layout error: CELL: ..." naming the device, and no .mag is written. Every cell is saved with the same fixed timestamp, so a rebuild is byte-equal. The committed .mag beside each script is a copy of the built one, held equal by the sky130 configuration's `[[rebuilt]]` entry, so after a script or the sizes change, run `make layout` and copy build/layout/sky130/*.mag into layout/sky130/. The transistors and capacitors come from the kit's Magic generators, and the arrangement, dummies, guard rings and wiring are placed by the scripts.

| Cell | Contents | Area µm² |
|---|---|---|
| `input_pair` | M1 and M2 in common centroid, ABBA over BAAB, each in four units of 9 fingers of 5 µm × 2 µm, a 2-finger shorted dummy at each row end, the tail source MB (50 fingers) in a row below under a tap row, one substrate guard ring | 2623.4 |
| `cascode_n` | M3 and M4 interdigitated in 2-finger units (ABBA ABBA, 8 fingers of 5 µm × 1 µm each), a shorted dummy at each row end, substrate ring | 303.18 |
| `mirror` | M5 and M6 as matched halves A B B A (9 fingers of 5 µm × 4 µm a half), M7 and M8 the same in the row above (5 fingers of 5 µm × 1 µm a half) with the start-up diode MD7 on the axis, a shorted dummy at each row end, one n-well with its n-tap ring | 2834.5 |
| `booster_n` | shifter diode MLS (15 fingers) along the bottom, booster MGB in its own substrate ring above, load MLN and shifter source MSN in an n-well; the booster's gate (`gate`) and the diode node (`shift`) are separate ports at the top edge | 448.14 |
| `booster_p` | load MLP and sink MSP in a substrate ring, booster MGB in the vdd well, shifter diode MLS (8 fingers) in an n-well of its own tapped to `node`, 2 µm from the vdd well; `gate` and `shift` separate as in booster_n | 447.76 |
| `second_stage` | M9 (115 fingers of 5 µm × 2 µm) in six rows with a tap row between rows, M10 (10 fingers of 5 µm × 0.5 µm) in its own n-well above | 2881.5 |
| `bias` | MR and MRP in a substrate ring under one ibias gate bar, MPR in its own n-well | 256.68 |
| `cap_unit` | one cap_mim_m3_1 of 15 µm, the bottom plate's metal3 to every edge and the top plate to a metal4 bar on the bottom edge, so that abutted units join | 293.08 |
| `cgb_n`, `cgb_p` | one cap_mim_m3_1 of 17.17 µm and of 19.85 µm, in cap_unit's frame (the two scripts source cap_unit.tcl) | 372.09, 482.67 |

The areas are the figures CELL.area_um2 of the sign-off run of this change (`signoff run signoff/boosted_opamp_sky130.toml`), where every cell passes drc (the KLayout deck and Magic's full rules), lvs with pins and sizes, pex and rebuilt on its own. Summed over their placements (twelve cap_unit, two of each booster and Cgb cell) the cells above take about 15,900 µm², against the 50,000 µm² of the area row. The dummies are drawn inside the cell whose rows they end, never as a cell of their own, so that each sits inside its cell's guard ring. Leaf cells carry no fill and keep density off (DR25). The booster cells bring the booster's gate and the shifter diode's source (`node`) out as ports, so that the tile wires them and a fault moves the wire of one placement alone (DR27).

Each cell's schematic in design/sky130/cells/ is written by `make schematic` from the devices of the cell's first placement, with every terminal on the cell's port or inner net (a capacitor cell holds one unit), and held equal by `[[rebuilt]]`. Every finger of a matched device carries a mark on Magic's comment layer with the device's name, which is neither extracted nor written to GDS. tools/centroid.tcl reads those marks and the gates in a built .mag (`tclsh tools/centroid.tcl FILE.mag A B [A B ...]`) and passes a pair whose centroids coincide within 0.01 µm on both axes; tests/test_centroid.tcl runs it on input_pair (M1, M2), cascode_n (M3, M4) and mirror (M5, M6 and M7, M8), and on small cases written for it in tests/cases/centroid. tests/test_layout_sizes.tcl runs `make layout` on copies of the sizes file: with one more multiple of M1 and M2, without MB, and with counts that the pair, the cascodes and the mirror can't divide into their patterns.

layout/sky130/tile.tcl places the leaf cells in two rows on one routing channel, arrays six cap_unit cells for each Cc from the unit count of the sizes file, wires every net of the topology table's place lines on metal2 tracks with metal3 stubs, runs VDD and VSS as rails, and labels the six pins and every node that a bench probes in the top cell. Every leaf cell brings its ports out on metal3 (a MIM top plate on metal4) at the edge that faces the channel. The tile is 418.75 µm × 95.99 µm as written to GDS (40,196 µm², the area row's box), and `make layout` draws the ten cells and the tile in 7.6 s (`time make layout` on an 8-core machine). `make tile` draws the tile alone from leaf cells already built, which is the build of every planted fault. The sign-off configuration judges it with `density = true`, which passes with no fill, and every bench runs on its extracted netlist. tools/floorplan.py renders the floorplan picture doc/layout_sky130_floorplan.svg from the built tile, and tools/wiring.tcl holds the extracted capacitance of nodes 1 to 4 and the output to the kit file's wiring allowances (`tclsh tools/wiring.tcl NETLIST.spice KIT`, after `signoff extract signoff/boosted_opamp_sky130.toml boosted_opamp`). *boosted_opamp on sky130: layout* gives the floorplan, the wiring, the rows per corner after extraction beside the schematic's, and the faults on the layout.

## Repository

| Folder | Contents |
|---|---|
| design/K/ | schematics per kit |
| layout/K/ | leaf-cell and tile scripts and their layouts per kit |
| signoff/ | sign-off configurations, locked limits, pending list |
| spec/ | the specification that the size command reads |
| sizer/ | the sizing tool, with the topology table, its kit files in sizer/kits/, the generated small-signal netlists in sizer/model/ (SG13G2's in sizer/model/sg13g2/) and the shifter leakage decks |
| benches/ | the ngspice benches, the seeded run of the ac bench, the startup bench's post script and the probes |
| tools/ | our own netlist checks, the common-centroid and wiring checks, the floorplan renderer and the bench runner |
| tests/ | our own tests (`tclsh tests/run.tcl`), test inputs we wrote in tests/cases/, inputs taken from elsewhere in tests/fixtures/, planted bugs in tests/planted/ |
| doc/ | the design review table, the sizing report, the schematic and layout results with the floorplan picture, and the design notes |
