# boosted_opamp on sky130: layout

The op-amp's tile is drawn by layout/sky130/tile.tcl from the ten leaf cells of layout/sky130/. `make layout` draws the leaf cells first, then the tile, then the floorplan picture below, all into build/layout/sky130/. The tile script reads the placements and their nets from the cell and place lines of the topology table sizer/boosted_opamp.topology and the unit count of each Cc from design/sky130/boosted_opamp.sizes, so a resize or a fault patch of either is drawn again by the same command. The committed layout/sky130/boosted_opamp.mag is a copy of the built one under `[[rebuilt]]`; no GDS is committed.

Runs quoted here:

| Run | Command | Where it leaves its logs |
|---|---|---|
| sign-off | `signoff run signoff/boosted_opamp_sky130.toml` on commit 4e2ba72 under `taskset -c 2-7` (drc 22 s, lvs 4 s, pex 4 s, spec 75 s, faults 426 s on six cores) | build/signoff/boosted_opamp_sky130/, kept as build/study/signoff_final/ |
| extraction | `signoff extract signoff/boosted_opamp_sky130.toml boosted_opamp`, then `tclsh tools/wiring.tcl build/extracted/boosted_opamp.spice sky130` | build/extracted/ |
| fault runs | each patch of tests/faults/ applied to a copy of the working tree that became commit a749d24, `make schematic layout`, `signoff run ... --only drc,lvs`, then `signoff sim` of the ac and step benches at every corner on the copy's extracted netlist | build/study/faults/ |
| schematic | the sign-off run of the leaf-cell change, *boosted_opamp on sky130: schematic results* | |

## Floorplan

![Floorplan of the sky130 tile](layout_sky130_floorplan.svg)

The picture is rendered by tools/floorplan.py (KLayout's Python module) from build/layout/sky130/boosted_opamp.mag, and its committed copy doc/layout_sky130_floorplan.svg is held equal to the built one by `[[rebuilt]]`. Each box is a placement of the table, named by its devices and its cell.

The tile has two rows of cells facing one routing channel. Each row is packed out from an anchor: the cascode's node 2 port in the bottom row and the mirror's in the top row, 11 µm apart, so that node 2, node 4 and the booster gates cross the channel over a short span.

| Row | Placements, left to right |
|---|---|
| top | CC1 (6 cap_unit), booster_n MGB1 mirrored, mirror, CC2 (6 cap_unit) mirrored |
| bottom | cgb_n CGB1, cgb_n CGB2, input_pair, booster_n MGB2 mirrored, cascode_n, second_stage mirrored, booster_p MGB4 and MGB3 mirrored, cgb_p CGB4 and CGB3 mirrored, bias mirrored |

Every leaf cell brings its ports out on metal3 (a MIM top plate on metal4) at the edge that faces the channel. A net with two ports or more, a pin or a probed node gets a metal2 track in the channel, and each port reaches its track by a metal3 stub; a MIM top plate leaves on metal4 past its plate. VDD and VSS run as 2 µm rails the length of the channel. The five nodes with a wiring allowance keep 1.2 µm from the tracks beside them instead of 0.6 µm, and sit at the channel's edge nearer most of their ports. The pins inp, inn, ibias, vdd and vss are labelled on metal2 at the channel's left edge, and out on its own track near the CC arrays, which keeps the output short. The nodes that the benches probe (tail, n1, n1a, n2, n3, n3a, n4 and the booster outputs g3, g4, g7 and g8) are labelled in the top cell, so that they survive extraction.

The tile is 418.75 µm by 95.99 µm as Magic writes it to GDS, where the implants and wells grow past the drawn layers (95.62 µm high in the picture), and its area is 40,196 µm² (figure boosted_opamp.area_um2 of the sign-off run) against the 50,000 µm² of the area row. The leaf cells over their placements take about 15,900 µm²; the rest is the channel and the gaps of 3 µm between cells.

## Sign-off of the tile

In the sign-off run the tile passes drc with `density = true` (the KLayout deck and Magic's full rules, zero errors), lvs against the written schematic with pins and sizes (netgen matches 43 devices on each side once the parallel fingers are merged), and pex. Every bench then runs on the extracted netlist.

No fill is drawn, because the density rules that the deck runs on the finished tile pass without it. The deck has no global minimum density. Its metal3 and metal4 rules m3.pd.1d and m4.pd.1d ask for at least 40 % of the area clear of the metal, so they bound the density from above, and fill could only make them worse. The cap_unit cell alone, run once with density on in a prototype configuration, misses both (15 % clear on metal4), while the tile, whose channel and transistor cells dilute the plates, passes. A fill prototype on an earlier tile passed drc as well and cut its extracted wiring from 2210 fF to 1943 fF, but the rules don't need it, so `make layout` has no fill step on sky130 (DR25).

## Wiring capacitance

tools/wiring.tcl sums, on each node with an allowance in the kit file, every capacitor of the extracted netlist from that node to another net. A capacitor between the two nets of a capacitor of the topology table lies in parallel with it, so it adds to that capacitor and not to the node's load, and it is printed apart. From the extraction run:

| Node | To other nets (fF) | In parallel with a capacitor (fF) | Allowance (fF) |
|---|---|---|---|
| n1 | 107.9 | 145.8 across CC1 | 110 |
| n2 | 39.2 | | 40 |
| n3 | 83.8 | 149.4 across CC2 | 85 |
| n4 | 134.1 | | 135 |
| out | 188.5 | 145.8 across CC1, 149.4 across CC2 | 100 |

Most of the wiring lies inside the leaf cells. On node 1 the input pair's drain strips run beside its gates and its tail (19.0 fF to inp, 13.2 fF to inn, 24.6 fF to tail); on node 4 the mirror's gate line lies over M5's and M6's sources (64.2 fF to vdd); on the output M9's 115 drain strips lie beside its gates (57.7 fF to ibias) and the Cc arrays' bottom plates lie over the substrate (110.9 fF to vss in all). The 145.8 fF and 149.4 fF across the Cc arrays are mostly the MIM generator's plate fringe, about 21 fF a unit, which makes each extracted Cc about 5 % larger than the kit model's 2.754 pF. Nothing bounds that part yet, and the sizing does not carry it (row crubs:sizer:plate_fringe).

The allowances began as estimates of 50, 30, 50, 50 and 100 fF (DR24). Nodes 1 to 4 now take the measured figures rounded up to 5 fF, and `make sizing` on them writes the same sizes and window; its predicted phase margin drops by 0.6° to 0.7° at every corner. The output keeps 100 fF: with 190 fF the sizing's linear step needs 234 µA of M9 against the 230 µA that the current budget leaves, and it exits 3 (`make sizing` on a copy of the kit file, build/study/allowance). The output is therefore a listed miss of the test wiring_extracted_tile_within_allowances and a pending row (crubs:layout:wiring_out) until M9 becomes the class-AB sink of DR21. The extracted output still settles at every corner (below).

## Rows per corner after extraction

From the sign-off run, beside the schematic's. Settling is given for the rising edge, then the falling edge.

| Corner | Gain (dB), schematic / extracted | UGF (MHz) | PM (deg) | Settling (ns) | Supply (µA) |
|---|---|---|---|---|---|
| tt | 153.3 / 153.3 | 16.88 / 16.09 | 62.1 / 60.8 | 41.1, 42.6 / 42.3, 60.5 | 363.4 / 363.4 |
| ss_hot_low | 141.7 / 141.7 | 10.79 / 10.34 | 67.0 / 65.9 | 69.4, 70.4 / 71.2, 73.0 | 326.1 / 326.1 |
| ss_cold_low | 151.2 / 151.2 | 16.76 / 16.05 | 63.0 / 61.8 | 40.5, 42.9 / 41.6, 61.8 | 324.4 / 324.4 |
| ff_cold_high | 156.0 / 156.0 | 25.03 / 23.73 | 57.2 / 55.7 | 42.0, 44.1 / 44.4, 47.3 | 400.2 / 400.2 |
| ff_hot_high | 144.5 / 144.5 | 16.25 / 15.39 | 60.7 / 59.3 | 42.7, 44.0 / 57.5, 63.3 | 401.3 / 401.3 |
| sf_cold_low | 153.8 / 153.8 | 20.36 / 19.40 | 60.3 / 58.9 | 47.7, 51.3 / 51.0, 55.3 | 361.5 / 361.5 |
| fs_cold_low | 154.1 / 154.1 | 20.06 / 19.11 | 60.1 / 58.8 | 48.0, 52.4 / 51.1, 56.2 | 359.8 / 359.8 |
| Limit | ≥ 100 | ≥ 10 | ≥ 55 | ≤ 200 | ≤ 500 |

Every row holds at every corner on the extracted netlist, and start-up is right at all seven. Extraction takes 0.45 to 1.30 MHz of unity-gain frequency and 1.1° to 1.5° of phase margin, as the extra Cc and the wiring on nodes 1 to 4 would. The least margins are the phase margin at ff_cold_high, 0.67° over the row, and the unity-gain frequency at ss_hot_low, 0.34 MHz over. The stretch row of offset gives σ = 0.811 mV over 30 mismatch samples at tt against 1 mV (0.603 mV on the schematic). The area row holds at 40,196 µm².

Our own row boosted_gain (at least 137 dB, reasoned under DR16 in the design review table) holds at every corner, the least 141.7 dB at ss_hot_low.

## Faults on the layout

Each patch changes the committed sizes file or the topology table and no leaf cell, so its entry's build, `make schematic tile` (since the SG13G2 change `make schematic tile SIZED_KITS=sky130`, which leaves the SG13G2 schematic unbuilt), writes the schematic and the tile again from the leaf cells already built, without the sizer. Every patched copy's tile passed drc and lvs in the fault runs. In the cgb_removed copy the cgb_n and cgb_p cells, which the patch takes out of the table, were not drawn, so those two checks ended in an error for their missing files. Phase margin in degrees per corner, from the fault runs. The sign-off run's faults check gave the same worst figure for every entry.

| Fault | tt | ss_hot_low | ss_cold_low | ff_cold_high | ff_hot_high | sf_cold_low | fs_cold_low | Seen by |
|---|---|---|---|---|---|---|---|---|
| cc_halved | 45.8 | 51.3 | 47.0 | 40.5 | 43.2 | 43.9 | 43.1 | phase margin, all seven corners |
| cgb_removed | 55.3 | 59.9 | 56.9 | 50.5 | 53.7 | 53.8 | 54.4 | phase margin, four corners |
| cc1_halved | 59.9 | 64.2 | 61.0 | 55.7 | 57.6 | 58.6 | 57.5 | no row |
| cc2_halved | 56.6 | 63.5 | 57.9 | 50.0 | 54.9 | 54.0 | 54.2 | phase margin, four corners |
| cgb1_removed | 64.6 | 69.4 | 65.8 | 59.8 | 63.1 | 62.9 | 63.2 | no row |
| cgb2_removed | 50.5 | 54.3 | 51.1 | 47.4 | 48.8 | 49.4 | 48.4 | phase margin, all seven corners |
| cgb3_removed | 60.5 | 65.5 | 61.5 | 55.6 | 59.1 | 58.8 | 58.6 | no row |
| cgb4_removed | 60.7 | 67.5 | 62.6 | 52.9 | 59.2 | 58.1 | 59.2 | phase margin, ff_cold_high |

booster_tied leaves 131.45, 125.58, 132.18, 130.05 and 128.74 dB at tt, ss_hot_low, ff_cold_high, ff_hot_high and fs_cold_low, where its operating point holds, and collapses at ss_cold_low and sf_cold_low (−127.98 and −130.18 dB, no unity-gain frequency). The gain row sees it at the two collapsed corners, and boosted_gain at all seven. Since the ac bench runs after a seeded operating point (benches/seeded.tcl), the faults check of the SG13G2 change finds the point at sf_cold_low too, 126.68 dB, and the collapse at ss_cold_low alone (−127.98 dB), where the gain row still sees the fault; every other figure of the fault is the same.

Without any Cgb the extracted follower still settles, at most 121.6, 120.4, 107.0, 170.3, 115.0, 116.3 and 109.5 ns at the seven corners in the order above, so the settling row does not see cgb_removed (DR19). It stays as an entry against that row and a listed miss in signoff/pending, and a second entry against the phase margin sees it. cc1_halved, cgb1_removed and cgb3_removed turn no row and stand in signoff/pending as rows crubs:fault:NAME with their figures (DR27). Since the SG13G2 change cc2_halved, cgb2_removed and cgb4_removed, which the phase-margin row sees, are entries that run in release runs only (`release = true`), for CI time on two cores (DR28). Settling with cgb2_removed, the slowest single fault, is at most 110.2 to 130.1 ns per corner.
