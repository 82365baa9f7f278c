# CRUBS

CRUBS is a gm/ID sizing tool in plain Tcl for gain-boosted two-stage op-amps with indirect compensation, after "High Gain Amplifier with Enhanced Cascoded Compensation". The first stage is a telescopic amplifier whose cascodes are regulated by single-transistor boosters, and the compensation capacitors return through the low-impedance cascode nodes. We prove the tool on one op-amp (`boosted_opamp`, 3.3 V, CL = 10 pF), sized, laid out and signed off on sky130 and on SG13G2.

The sizing tool is not built yet. What exists today are the first sky130 leaf cells and the sign-off configurations of both kits. signoff/pending lists every part and every row of the specification that is not built or not met.

## Required tools

| Tool | Used for |
|---|---|
| ngspice | characterisation, benches and the small-signal checks |
| Magic | drawing the leaf cells (`make layout`), extraction inside `signoff` |
| Netgen | LVS inside `signoff` |
| KLayout | the kits' DRC decks inside `signoff` |
| tclsh 8.6 with tcllib | the sizing tool and our own tests |
| `signoff` | the project's sign-off |
| GNU make, bash | the build |

PDK_ROOT must hold sky130A and ihp-sg13g2. Every package the project needs is served as named, so no nearer substitute is in use.

## Commands

On a fresh machine:

| Command | What it does |
|---|---|
| `make` | the main job. Until the sizer lands it rebuilds the sky130 leaf-cell layouts from their scripts and prints signoff/pending |
| `make test` | what CI runs: our own tests, then `signoff run` whole on both configurations |
| `make layout` | only the leaf-cell layouts |
| `make lock` | copies the locked limits into signoff/ after the lock changes (for a developer, never run by CI) |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in signoff/pending, which is how both configurations end today. `make test` fails when either run ends in SIGNOFF FAIL or SIGNOFF ERROR, or when one of our own tests fails that is not a listed miss in tests/misses.txt.

## Layout

The sky130 leaf cells are drawn by Magic Tcl scripts in layout/sky130/, one per cell, with shared procedures in draw_lib.tcl. Each script writes its .mag beside it, and both are committed. The devices come from the kit's Magic generators, and the arrangement, dummies, guard rings and wiring are placed by the script. None of the cells is hand-drawn. A test rebuilds every cell and compares it with the committed .mag.

| Cell | Contents | Schematic |
|---|---|---|
| `input_pair` | M1 and M2, four units each of 4 fingers 5 µm × 2.5 µm (200 µm² of gate per device), ABBA over BAAB, `dummy_n` at both ends of each row, tail MB (8 fingers 5 µm × 2 µm), substrate guard ring | design/sky130/cells/input_pair.spice |
| `booster_n` | NMOS booster MGB, shifter diode MLS, PMOS load MPL and shifter source MPS (5 to 1), guard rings | design/sky130/cells/booster_n.spice |
| `cap_unit` | one cap_mim_m3_1 of 21 µm × 21 µm, 0.895 pF at tt (ngspice in tests/test_cap_unit_value.tcl), so three units make 2.68 pF of Cc | design/sky130/cells/cap_unit.spice |
| `dummy_n` | the shorted end dummy of the input-pair rows | design/sky130/cells/dummy_n.spice |

`dummy_n` has no substrate tap of its own, so alone it breaks the kit's latch-up rule. It is signed off only as part of `input_pair`, whose ring taps it, and is not listed as a cell of its own in the sign-off configuration.

The sizes are the starting budget of the architecture. The cells are redrawn to the sizer's sizes once it exists.

## Repository

| Folder | Contents |
|---|---|
| design/K/ | schematics per kit |
| layout/K/ | leaf-cell scripts and layouts per kit |
| signoff/ | sign-off configurations, locked limits, pending list |
| tools/ | our own netlist and layout checks |
| tests/ | our own tests (`tclsh tests/run.tcl`), test inputs we wrote in tests/cases/ |
| doc/ | the design review table |
