# Summer wiring of the drawn DFE core too heavy for the tap-1 loop

The extracted summer rows of `rx_dfe` loaded the summer outputs with three to four times the wiring that the schematic summer carried. At ss_cold the summer's bandwidth on the extracted core was 2.03 GHz against 4.71 GHz on the schematic, and the core's tap-1 loop took 942 ps (limit 545 ps at ss_cold and ss_hot), of which 496 ps was the data slicer.

## Cause

Four things in `layout/rx_dfe.tcl` made the wiring heavy:

- The tap-1 steering sources `sa1`, `sb1` and the split node `m1` ran on met3 spines 0.7 µm apart for 231 µm, from the steering row at the slicer to the last tap-1 unit cell. In each of the 15 unit cells their met1 tracks lay on neighbouring tracks at 0.16 µm spacing for 17 to 20 µm, because the cell's switches sat behind its two L = 1 sources.
- The tap-1 steering quad sat at the left of its row, and the tap-1 wires entered at the row's right end, so `dp` and `dn` ran 26 to 30 µm across the split pair and the sign inverter. The inverter's `t1s` track lay beside them.
- The four tap-1 wires crossed the axis on met3 side by side, each next to its complement.
- The output tracks had other nets on the tracks either side of them in every row.

## Fix

The output spines and the tap-1 source spines now stand with empty slots beside them (`spine_nets`). A fixed track keeps the tracks either side of it empty along its span, and the outputs have `vss` between them in the rows that have `vss` on that side, so that they do not see each other across the empty track. The tap-1 row holds the split pair at its left and the steering quad at its right end, where the tap-1 wires come in. Its sign inverter moved to the tap-1 bias row. The unit cell's three switches are placed next to the spines, with `sa1`, `sb1` and `m1` on fixed tracks two apart. The tap-1 wires cross the axis in two pairs with a 2.4 µm gap between them (`dq_e` beside `dqb_o`, then `dq_o` beside `dqb_e`). The slicer's `q` leaves it farther from the axis than `qb`, so each pair joins two wires that run side by side for the same length, and no wire runs beside its complement. Sizes and finger counts are as in `blocks/rx_dfe.spice`.

The table gives each net's capacitance to ground and to every other net, summed over the netlist that `signoff extract signoff/rx_dfe.toml rx_dfe` wrote. Before is the layout of commit 6fcbf5a (unchanged since e13b00b), after is commit d9cad4c. All figures are from the extracted layout. The odd half is alike.

| Net | Before, fF | After, fF | Estimate in the schematic, fF |
|---|---|---|---|
| summer outputs `sep`, `sen` | 51.9, 62.0 | 52.3, 54.3 | 15 |
| of which between `sep` and `sen` | 1.4 | below 1.7 | |
| tap-1 wires `dq_e`, `dqb_e`, `dq_o`, `dqb_o` | 28.8, 26.4, 26.9, 27.7 | 22.5, 21.7, 23.1, 21.1 | 15 |
| tap-1 steering sources `sa`, `sb` | 126.3, 143.3 | 67.8, 75.8 | 4 |
| tap-1 split node `m` | 141.6 | 75.3 | 4 |
| degeneration `sp`, `sn` | 35.7, 45.9 | 37.6, 45.5 | none |
| VGA inputs `vgap`, `vgan` | 31.9, 34.8 | 32.1, 34.2 | 25 |

The core is 116.5 by 846.2 µm (98,578 µm²) after the change, against 110.2 by 814.2 µm before. `signoff run signoff/rx_dfe.toml --only drc,lvs,pex` on commit d9cad4c passed DRC in Magic and KLayout with no violation, and LVS matched.

## Bench figures

The tap-1 bench ran on the extracted core of commit 6af8d90 at ss_cold (`signoff sim signoff/nipe.toml tap1 --corner ss_cold --samples 0`), the other blocks being schematic. Commit d9cad4c changed only the crossing of the tap-1 wires, which this bench holds at DC.

| Figure | Commit e13b00b | Commit 6af8d90 |
|---|---|---|
| summer bandwidth, GHz | 2.03 | 2.22 |
| tap-1 range, mV | 99.18 | 99.18 |
| largest tap-1 step, mV | 6.64 | 6.64 |
| tap-1 settling, ps | 444.7 | 345.9 |

The core's tap-1 loop (`signoff sim signoff/rx_dfe.toml tap1_loop --corner ss_cold`) gave no figure on commits 6af8d90 and d9cad4c. The even data slicer never changed its decision, although its input alternated between about +8.3 and -10.5 mV, so `tq` and `tqb` found no crossing and the odd summer output stayed near -114 mV. The same bench on the layout of commit 6fcbf5a, before this change, failed in the same way (+8.1 and -10.7 mV at the input, -118 mV at the odd output), so the missing figure does not come from the summer wiring. It agrees with the data slicer's bias of more than 16 mV found on the extracted core (`layout-dfe-extracted-lane.md`). The 942 ps recorded for the layout of commit e13b00b was not reproduced here, and which change since then stops the slicer was not looked into. `tap1_loop_time` stays unmeasured until the slicer decides in this bench.

## What still misses

The outputs did not get lighter. With the slicer's inputs left unconnected in a scratch copy of the script, Magic's extraction of the top cell gave 44.7 and 45.1 fF on `sep` and `sen`, so about 8 to 9 fF of each output lies in the slicer's input wiring and its connection, and about 45 fF in the summer rows and the output spines. The rows are long because every short multi-finger device is drawn as single fingers, each in its own guard ring 0.6 µm from the next, so the output tracks cross 8 to 10 rings in each of the tap-1, tap-2 and tap-3 steering rows. A first cut (not committed) left the track between the outputs empty as well, and gave 48.6 and 52.2 fF with 5.1 fF between `sep` and `sen`, which counts twice in the differential load, so `vss` now runs between them. The empty tracks moved coupling from the other nets to `vss`, but did not shorten the outputs. The next attempt draws the steering quads and split pairs as multi-finger devices that share their drains in one ring, with alternate gate contacts above and below the fingers, so that each output row is about half as wide, and puts the slicer's input pins where the output spines pass.

The tap-1 sources remain an order of magnitude above the schematic's 4 fF because they run the length of the 15 unit cells (165 µm) and of the five rows between the steering row and the cells. Moving the steering row next to the cells would lengthen the tap-1 wires by the same rows, which load the data slicer's latch directly.
