# Summer wiring of the drawn DFE core too heavy for the tap-1 loop

The extracted summer rows of `rx_dfe` loaded the summer outputs with three to four times the wiring that the schematic summer carried. At ss_cold the summer's bandwidth on the extracted core was 2.03 GHz against 4.71 GHz on the schematic, and with the slicer's third drawing (commit 73899cc) the core's tap-1 loop took 942 ps (limit 545 ps at ss_cold and ss_hot), of which 496 ps was the data slicer.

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

The core's tap-1 loop (`signoff sim signoff/rx_dfe.toml tap1_loop --corner ss_cold`) gave no figure on commits 6af8d90 and d9cad4c. The even data slicer never changed its decision, although its input alternated between about +8.3 and -10.5 mV, so `tq` and `tqb` found no crossing and the odd summer output stayed near -114 mV. The same bench on the layout of commit 6fcbf5a, before this change, failed in the same way (+8.1 and -10.7 mV at the input, -118 mV at the odd output), so the missing figure does not come from the summer wiring. It agrees with the data slicer's bias of more than 16 mV found on the extracted core (`layout-dfe-extracted-lane.md`). The 942 ps that had been quoted for comparison was measured with the slicer's third drawing (commit 73899cc, `layout-slicer-two-bands.md`), not on the layout of commit e13b00b, so it was not expected here. `tap1_loop_time` stays unmeasured until the slicer decides in this bench.

## What still misses

The outputs did not get lighter. With the slicer's inputs left unconnected in a scratch copy of the script, Magic's extraction of the top cell gave 44.7 and 45.1 fF on `sep` and `sen`, so about 8 to 9 fF of each output lies in the slicer's input wiring and its connection, and about 45 fF in the summer rows and the output spines. The rows are long because every short multi-finger device is drawn as single fingers, each in its own guard ring 0.6 µm from the next, so the output tracks cross 8 to 10 rings in each of the tap-1, tap-2 and tap-3 steering rows. A first cut (not committed) left the track between the outputs empty as well, and gave 48.6 and 52.2 fF with 5.1 fF between `sep` and `sen`, which counts twice in the differential load, so `vss` now runs between them. The empty tracks moved coupling from the other nets to `vss`, but did not shorten the outputs. The next attempt draws the steering quads and split pairs as multi-finger devices that share their drains in one ring, with alternate gate contacts above and below the fingers, so that each output row is about half as wide, and puts the slicer's input pins where the output spines pass.

The tap-1 sources remain an order of magnitude above the schematic's 4 fF because they run the length of the 15 unit cells (165 µm) and of the five rows between the steering row and the cells. Moving the steering row next to the cells would lengthen the tap-1 wires by the same rows, which load the data slicer's latch directly.

## Second pass: compact output rows

The second pass draws the devices on the summer outputs as the schematic has them. A short two-finger device (the steering quads, the main pair) is one generator cell with the output on its shared middle strip, as the schematic's drain area assumes, and its sources on the outer strips. The generator puts the first finger's gate contact below the device and the second one's above it, so the upper contact is brought on met1 past the device's right side to a gate stub below it. The steering quad and split pair of taps 2 and 3, the tap-1 steering quad and the main pair each share one guard ring, drawn with the kit's ring procedure round devices generated without a ring of their own. The strip vias sit at the top of the strips, and the met2 stubs are of minimum width between their via pads, so that the stubs of neighbouring strips run side by side only above the device and 0.335 µm apart. Sizes and finger counts are those of `blocks/rx_dfe.spice`.

The first cut left one finger of one device in each tap-2, tap-3 and main-pair row without a gate, and LVS of `rx_dfe` counted 34 low-threshold nfets against 28. The upper gate stub stood half a finger pitch (0.2375 µm) from the device's centre, so its via was centred on a 2.5 nm point. The via area was snapped 5 nm narrow and the GDS writer cut no via in it. Magic's DRC did not flag it. Gate stubs are now placed on the 10 nm grid.

The table gives each net's capacitance to ground and to every other net, summed over the netlist that `signoff extract signoff/rx_dfe.toml rx_dfe` wrote. Before is the layout of commit 962ce98, after is commit 33430e3. All figures are from the extracted layout, and the odd half is equal to the even half.

| Net | Before, fF | After, fF |
|---|---|---|
| summer outputs `sep`, `sen` | 52.6, 52.8 | 36.1, 36.0 |
| of which between `sep` and `sen` | 1.6 | 1.6 |
| tap-1 wires `dq_e`, `dqb_e`, `dq_o`, `dqb_o` | 16.3, 16.3, 16.8, 15.8 | 17.0, 16.6, 16.9, 16.0 |
| tap-1 steering sources `sa`, `sb` | 67.8, 75.8 | 64.8, 71.7 |
| tap-1 split node `m` | 75.3 | 72.2 |
| degeneration `sp`, `sn` | 37.6, 45.5 | 35.4, 42.7 |

The outputs came down in four steps: 40.6 and 40.6 fF with the two-finger devices drawn whole (commit ef57879), 38.2 and 38.4 fF with the shared rings (5d3c97d), 37.2 and 37.3 fF with the strip vias at the top (a75cc30), and 36.1 and 36.0 fF with the narrow stubs (33430e3). The tap-1 wires are 0.1 to 0.7 fF heavier than before, which is the met1 of the upper gate contacts of the tap-1 quad. The core stays 116.5 by 822.9 µm (95,863 µm²), because the rows that got shorter are not the widest. On commit 33430e3, `signoff run signoff/rx_dfe.toml --only drc,lvs,pex` found no violation in Magic or KLayout, and LVS matched 920 devices and 76 ports.

Four other changes were tried and not kept (extracted, each against the layout before it):

- Loads moved into the main-pair row gave 40.1 and 41.3 fF, with 3.3 fF more on `sn`.
- The outputs on tracks 0 and 3 with no `vss` between them gave 37.6 and 39.1 fF, but 2.9 fF between them, and `sa`, `sb` and `m` got heavier.
- The tap-1 split pair in the quad's ring gave 37.7 and 37.9 fF, but put 0.3 fF more on `m` and 0.6 fF more on the tap-1 wires.
- An empty spine slot more between `m` and `outp` gave 35.5 and 36.0 fF, but 0.4 to 1.4 fF more on `sa`, `sb` and `m`.

### Bench figures

The tap-1 bench ran on the extracted core at ss_cold (`signoff sim signoff/nipe.toml tap1 --corner ss_cold --samples 0`), the other blocks being schematic. The first column is from the first pass (commit 6af8d90, above).

| Figure | Commit 6af8d90 | Commit ef57879 | Commit 33430e3 |
|---|---|---|---|
| summer bandwidth, GHz | 2.22 | 2.89 | 3.12 |
| tap-1 range, mV | 99.18 | 99.18 | 99.18 |
| largest tap-1 step, mV | 6.64 | 6.64 | 6.64 |
| tap-1 settling, ps | 345.9 | 255.0 | 244.5 |

The bench took 216 CPU s on commit ef57879 and 197 CPU s on commit 33430e3.

The core's tap-1 loop (`signoff sim signoff/rx_dfe.toml tap1_loop --corner ss_cold`) on commit ef57879 measured 891.06 ps (limit 545 ps), of which 470.0 ps in the data slicer and 451.1 ps in the summer, with the summer output 14.3 to 19.3 mV from its final value at the next sampling edge. It took 362 CPU s. On commit 33430e3 it gave no figure: both transient runs stopped at their first time point ("Timestep too small", at a source node of the odd slicer's trim DAC `xtrim_ro`, which is schematic), after 104 CPU s. The operating point converged by gmin stepping in both runs, as it did on commit ef57879, where the transient then started. The layout of commit a75cc30 failed in the same way.

## What still misses after the second pass

The outputs carry 36 fF against a target of 20 to 30 fF. In the summer rows the tap-1 steering row holds about 7.5 fF of each output, the tap-2 and tap-3 rows about 5.5 to 6 fF each and the main pair and loads about 5.5 fF together (Magic's extraction of each row cell alone, commit 5d3c97d). About a third of each row's share is to the substrate along the tracks and stubs, and 40 to 50 % is to the steering sources, whose strips and stubs stand either side of the output's. The other 13 fF or so lies outside the row cells, in the output spines, the slicer's input wiring and the coupling between cells. The tap-1 loop stays unmeasured on the final layout until its transient starts.
