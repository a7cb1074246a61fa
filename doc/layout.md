# Drawn DFE core

`rx_dfe` is the one drawn block of Nipe: both summers with their three tap DACs, both data slicers and the tap-1 wires between the halves (`blocks/rx_dfe.spice`). Its schematic holds its own copy of the summer without the estimated wire loads that the lane's schematic summer carries, because LVS refuses a plain capacitor (`doc/failures/lane-word-format-summer-estimates.md`). `layout/rx_dfe.tcl` draws it in Magic from the kit's device generators, and `make layout` writes `build/gds/rx_dfe.gds`, which is never committed. `signoff/rx_dfe.toml` holds its DRC, LVS and extraction, the planted layout fault and the tap-1 loop on the extracted netlist (`benches/tap1_loop_core.sp`, which runs the schematic core with `signoff sim signoff/rx_dfe.toml tap1_loop --schematic`). The lane and `tap1` in `signoff/nipe.toml` run the extracted core (below).

![layout](plots/rx_dfe_layout.png)

The picture (`make layout-plot`, from the GDS of the commit that last changed `layout/rx_dfe.tcl`) is turned a quarter left: the even half is on the left, the odd half on the right, and the tap-1 wires cross in the middle.

## Floorplan

Each half is drawn once as the cell `rx_dfe_half` and placed twice, the odd half mirrored about the axis between them. A half is a band of met3 spines that runs away from the axis in its middle, with rows of devices on both sides of it. A row on the left is drawn like one on the right and placed mirrored. From the axis outwards the half holds three sections:

| Section | Right of the band | Left of the band |
|---|---|---|
| 1, summer | output row at the axis, loads on it at the band end, data slicer beside the loads | sign rows of taps 2 and 3, then the degeneration, tails and bias diode |
| 2, tap-1 DAC | tap-1 unit cells | tap-1 unit cells, then the tap-1 bias and sign inverter |
| 3, tap-2 and tap-3 DACs | unit cells, one tap-2 and one tap-3 cell a row | the same |

Every device is a generator cell in a guard ring kept on li, so that met1 may cross it, and the devices of a group share one ring with their two fingers drawn whole. Sources and drains go up on met2 stubs to met1 tracks above the devices, gates go down to tracks below them, and a net found on both sides of a row is joined by a met2 jumper at the row's far end. Each track of a band net runs from its spine to the devices, so the order of the spines decides how long the tracks are. The critical nets take the slots nearest to their devices.

Section 1 is built around the summer outputs. Every device on them except the loads stands in one output row, so that each output is a single met1 track along that row rather than a track in every row and a spine between them. From the band outwards the row holds taps 2 and 3 in one ring, the tap-1 split pair in another, the main pair, and the tap-1 quad at the right end, where the VGA inputs leave and the tap-1 wires come in. Its rings are aligned at the top, so that the short devices of taps 2 and 3 reach the output tracks on short stubs. The outputs take the lowest tracks, 0.14 µm wide, with a vss track of the same width between them. The loads sit on the output row at the band end, and their output tracks go on past the loads to the slicer's inputs. Both rows reach the outputs' two slots, which stand at the band's edge nearest the output row. The sign rows and the tails on the left hold the devices of section 1 that are not on the outputs. Their nets (`sa2`, `sb2`, `sa3`, `sb3`, `sp`, `sn`) cross the band to the output row. Where a track of one side would meet a track of another net from the other side, the later row is moved up in 50 nm steps until it clears.

In sections 2 and 3 the unit cells stand in pairs, one on each side at the same height, and both cells of a pair reach the same spines. Each cell pins its band nets to fixed tracks, so that the left and the right cell of a pair only ever meet on one net in a track. The 15 tap-1 cells take eight levels instead of fifteen rows, and `sa1`, `sb1` and `m1` run on one spine each, with two empty slots between them and two empty tracks between their tracks in the cells. A cell goes on a side only where that side is free, so a section starts on the lower column first. The spines of taps 2 and 3 and the bias pass through section 2 on the left of the band. Where two sections place a net at different slots (`m2`, `m3`) a met4 strap joins the spines, and the 2.6 µm gap above section 1 holds those straps. The slot lists keep straps off neighbouring slots, whose via pads would stand 0.28 µm apart on met3.

The code wires of both halves meet on met4 lines beside the rows that use them, the left rows' on the left and the right rows' on the right. A line stands no further out than the rows between it and the axis, so the VGA inputs, for example, run from the output row's right end just past the tap-1 wires rather than at the edge of the core. The supplies and `t1s` cross the axis on their spines.

Every device size is read from `blocks/rx_dfe.spice` and `blocks/rx_slicer.spice` when the script runs, so a resize is a change to the schematic alone. The Makefile's rule for the GDS lists both schematics beside the script, so `make layout` redraws the core after a resize. The slicer takes its device widths from `rx_slicer` as well, but its positions are set by hand for those widths, and a larger slicer needs its coordinates reworked. Nothing on the right stands above it in section 1, so it has room to grow upwards and to the right. To check the room for the next sizes, a scratch copy of the schematic with the tails at 50 fingers and every DAC unit source and the tap-1 bias replica 1.5 times as wide was drawn and checked with `signoff run signoff/rx_dfe.toml --only drc,lvs` (commit 06d258b with the scratch schematic, not committed). It had no DRC violation, LVS matched, and the core grew to 72,517 µm².

Each slicer's `q` and `qb` leave its right edge on met2, come down on met3 beside the output row, cross the axis and enter the other half's output row at its right end. The four tap-1 wires come down 1.4 µm apart in two pairs with a 2.4 µm gap between them (`dq_e` beside `dqb_o`, then `dq_o` beside `dqb_e`), so that no wire runs beside its complement (`doc/failures/layout-dfe-summer-wiring.md`). The slicer's lower rail reaches the vss spine on met4 from the slicer's own vss riser, over the loads.

The slicer is drawn in two bands. The StrongARM is one band, mirrored about a vertical axis through the clocked tail and the equaliser, with its devices on their sides so that each strip meets the next device's strip on the same node, and the set and reset inverters at the ends of the `on1` and `on2` strips. Only the cross-coupled gates, the clock, the trims and the inputs cross its axis, and the inputs swap heights there with a `vss` track between them. The latch is the second band, mirrored about a horizontal `vss` strap, so that `q` and `qb` both leave on the right. The devices' source and drain strips are li alone, with an mcon only where met1 lands, and strips on one node are joined by li plates (`doc/failures/layout-slicer-two-bands.md`, `doc/failures/layout-slicer-li-strips.md`).

## Checks

Run P4 is `signoff run signoff/rx_dfe.toml --only drc,lvs,pex -j 1` on the layout of commit 769c6cd (the last change to `layout/rx_dfe.tcl`; the commits after 06d258b changed only comments and extract the same), with the capacitances below summed over the netlist that the same run extracted. Run P3 was the same command on the folded layout of commit 3d98194, and run P2 on the column layout of commit 4f9c853. All their figures are from the extracted layout.

| Check | Run P2 (4f9c853) | Run P3 (3d98194) | Run P4 (769c6cd) |
|---|---|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation | no violation | no violation |
| LVS, Magic extraction and netgen against `rx_dfe` | 920 devices and 76 ports match | 920 devices and 76 ports match | 920 devices and 76 ports match |
| extraction (capacitance only) | 8,084 fF of wiring, 5,196 capacitors | 6,233 fF of wiring, 4,977 capacitors | 6,239 fF of wiring, 5,018 capacitors |
| area | 95,863 µm² (116.5 by 822.9 µm) | 65,164 µm² (148.6 by 438.6 µm) | 67,625 µm² (162.7 by 415.5 µm) |
| DRC, LVS and extraction together | about 31 s of wall time | about 45 s of wall time on one core | 52 s of wall time and 51 CPU s on one core |

The layout fault `tests/faults/tap1_gate_via_missing.patch` leaves out the via from one tap-1 steering gate to its stub, and LVS of `rx_dfe` then fails. On the layout of run P4 (`signoff run signoff/rx_dfe.toml --only faults -j 1`, commit e6b00c7 with the patch rebuilt for the output row) it was caught with 30 low-threshold nfets in the layout against 28 in the schematic, the outputs `sep` and `sop` with one source or drain too many, and one gate on a net of its own.

Wire resistance is not extracted (`parasitics` is left at "c"). The slicer's source and drain strips are li alone, and at 12.8 ohm a square a hand estimate puts about 47 ohm under each input device and 40 to 50 ohm in series with each pull-up of the latch. A run of the core's tap-1 loop with resistance extracted (41,075 resistors) did not finish within its 12-minute time-out, so these resistances have not been simulated.

## Wiring against the schematic's estimates

The schematic carried estimated wire loads on the nets that the core now draws. Extraction gives the following, each net's capacitance to ground and to every other net (extracted). The odd half's nets equal the even half's within 0.1 fF.

| Net | Estimate in the schematic, fF | Run P2, fF | Run P3, fF | Run P4, fF |
|---|---|---|---|---|
| tap-1 wire, even slicer to odd summer (`dq_e`, `dqb_e`) | 15 | 15.3, 14.9 | 14.8, 14.3 | 13.9, 14.6 |
| tap-1 wire, odd slicer to even summer (`dq_o`, `dqb_o`) | 15 | 15.3, 14.4 | 14.7, 13.8 | 14.7, 13.9 |
| summer output, each half (`sep`, `sen`; `sop`, `son` alike) | 15 (5 in the summer, 10 in the lane) | 35.9, 35.8 | 35.2, 37.7 | 25.6, 25.7 |
| of which between the two outputs | | 1.6 | 2.0 | 2.4 |
| tap-1 steering sources, each half (`sa`, `sb`) | 4 | 64.8, 71.7 | 41.2, 50.6 | 47.2, 61.0 |
| tap-1 split node, each half (`m`) | 4 | 72.2 | 58.4 | 67.2 |
| slicer's regenerative nodes (`on1`, `on2`) | none | 3.3, 3.3 | 3.3, 3.3 | 3.3, 3.3 |
| VGA inputs (`vgap`, `vgan`) | none in the core (the lane adds 15 outside it) | 30.0, 32.1 | 9.1, 7.4 | 12.7, 10.9 |

Run P2 had no figure for the VGA inputs, so that column's are from the same command rerun on its layout (commit bbc8039), which gave P2's other figures exactly. The output row took the summer outputs down by 10 to 12 fF and made them equal. They still carry 25.6 fF against 20 fF aimed at. Cut into pieces at every via and extracted piece by piece, 5.6 fF of it lies in the output devices' contact strips, 3.3 fF in the stubs, 7.3 fF in the output track along the row, 3.2 fF in the loads row, 1.6 fF in the spines and the link to the slicer, and 4.7 fF in the slicer's own input wiring, which runs about 20 µm to the kickback dummies at both ends of the StrongARM. The tap-1 sources, the split node and the VGA inputs got heavier, because the tap-1 quad and the main pair sit at the far end of the output row. On the extracted core of commit 06d258b, which has the layout of run P4, the tap-1 loop settles in 541.7 ps at ss_cold and 588.4 ps at ss_hot against 545 ps (`doc/failures/layout-dfe-output-row.md`, which holds the three attempts and the trials not kept).

## Tap-1 loop on the extracted core

`tap1_loop` of `signoff/rx_dfe.toml` (`benches/tap1_loop_core.sp`) clocks the odd data slicer once to write its decision, then clocks the even slicer with 10 and then 20 mV alternating at its input and times each edge to the odd summer's output settled within 1 LSB, through the even slicer, its latch and the odd summer's tap-1 DAC (R4, limit 545 ps at ss_cold and ss_hot). Where the output is still more than 1 LSB from its final value when the odd half samples it (623 ps after the clock), the search runs on to the end of the cycle, so `loop_ps` then reads 870 ps or more and the figure that shows the progress is the error left at the sampling edge (`err_at_sample`). On the schematic the loop is 387 ps at ss_cold and 427 ps at ss_hot, with the slicer taking 346 and 360 ps (run D of `doc/datasheet.md`), and the same bench on the schematic core (`--schematic`, commit 2e40c63) gives 356.7 ps at ss_cold with the slicer taking 327.9 ps and 0.5 to 0.6 mV left at the sampling edge (254 CPU s).

| Layout (commit) | Corner | Slicer, 10 mV, ps | Error left at the sampling edge, mV | `loop_ps` | Note |
|---|---|---|---|---|---|
| slicer in one row of each half (1d48d2b) | ss_cold | no decision | | | `layout-dfe-extracted-lane.md` |
| slicer mirrored about a vertical axis (3a8d11a) | ss_cold | 787.9 | | 1048.5 | `layout-slicer-vertical-axis-first-cut.md` |
| slicer in two bands (8923148) | ss_cold, ss_hot | 483.9, 496.7 | 38.0 to 61.3 | 941.2, 930.7 | `layout-slicer-two-bands.md` |
| and the summer's first wiring pass (962ce98) | ss_cold, ss_hot | 469.7, 481.5 | 20.9 to 36.3 | 902.4, 902.2 | `layout-dfe-summer-wiring.md` |
| and the summer's compact output rows (ef57879) | ss_cold | 470.0 | 14.3 to 19.3 | 891.1 | `layout-dfe-summer-wiring.md` |
| slicer strips in li, first wiring pass (8df2082) | ss_cold, ss_hot | 444.5, 456.6 | 15.8 to 28.8 | 870.4, 885.8 | `layout-slicer-li-strips.md` |
| both, as drawn now (4f9c853) | ss_cold, ss_hot | 445.8, 458.5 | 8.3 to 11.5, 14.2 to 18.7 | 1046.0, 871.8 | LSB 7.18 mV at ss_cold |

Every run decided both ways with no decision error, except the first, and each took 300 to 360 CPU s. The drawn slicer is about 100 ps slower than the schematic one at 10 mV even with its own wiring down to 2 to 4 fF a node, because the generator's devices bring their contact strips and the schematic carries none. The summer's outputs still carry 36 fF against 15 fF estimated, so its bandwidth is 3.1 GHz at ss_cold against 4.7 GHz. Together they leave the loop short of settling by the sampling edge. The schematic loop had 158 ps of margin at ss_cold, and extraction took more than that, which is the risk R13 named. Meeting 545 ps on the extracted core needs a faster slicer circuit or a lighter summer load, which is a change to the schematic and the lane's other benches, and the row stays open with these records.

## The extracted core in the lane

`rx_lane` instantiates `rx_dfe`, and signoff supplies its extracted netlist to the lane, the lane's AC deck and `tap1` (`signoff/nipe.toml`), with the other blocks on their schematics. The lane's remaining wire estimates are those outside the core (the VGA outputs to the core's edge and the edge slicers, the summer outputs to the error slicers, the decisions to the deserialisers). The lane's AC deck holds the tap-1 decisions through 100 ohm by their names inside the core, because an operating point leaves the latches balanced.

Run E3 is the lane bench once at each corner on the layout of run P2 (commit 4f9c853). It had no bit error and no word bit that differed from its slicer's decision at any corner, with summer eyes of 204.1, 223.5, 155.6, 185.5 and 209.5 mVppd (tt, ss_cold, ss_hot, ff_cold, ff_hot) and widths of 0.789 to 0.847 UI, so `summer_eye` and `summer_eye_width` hold on the extracted core. The model's eye was within 7.0 to 8.1 % of the lane's except at ss_hot, where it was 26.4 % above it (`doc/failures/lane-extracted-model-agreement.md`). Run E2, on the layout before the summer's second wiring pass and the slicer's li strips (commit 962ce98), also had no bit error, but one word bit of 1200 differed at ss_cold and the model missed by 20.9 % at ss_hot. Run E, with the first drawn slicer, lost its data at the slow corners (`doc/failures/layout-dfe-extracted-lane.md`). The figures are in `doc/datasheet.md`.

The lane transient took 9.13 to 9.68 CPU s a bit on the extracted core in run E3 (7.1 to 8.6 on the schematic, run G), and the whole bench 2572 to 2885 CPU s a corner, five runs at once on 8 cores.
