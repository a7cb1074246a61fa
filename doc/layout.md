# Drawn DFE core

`rx_dfe` is the one drawn block of Nipe: both summers with their three tap DACs, both data slicers and the tap-1 wires between the halves (`blocks/rx_dfe.spice`). Its summer is the project's one summer circuit, with no estimated wire loads in it, because LVS refuses a plain capacitor (`doc/failures/lane-word-format-summer-estimates.md`); the lane, the model's decks and the VGA and front-end benches all load the core. `layout/rx_dfe.tcl` draws it in Magic from the kit's device generators, and `make layout` writes `build/gds/rx_dfe.gds`, which is never committed. `signoff/rx_dfe.toml` holds its DRC, LVS and extraction, the planted layout fault and the tap-1 loop on the extracted netlist (`benches/tap1_loop_core.sp`, which runs the schematic core with `--schematic`). The lane and `tap1` in `signoff/nipe.toml` run the extracted core (below).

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

Every device size is read from `blocks/rx_dfe.spice` and `blocks/rx_slicer.spice` when the script runs, so a resize is a change to the schematic alone. The Makefile's rule for the GDS lists both schematics beside the script, so `make layout` redraws the core after a resize. The slicer takes its device widths from `rx_slicer` as well, but its positions are set by hand for those widths, and a larger slicer needs its coordinates reworked, as the faster slicer of commit 79cf1cc did (commit b673fd5). Nothing on the right stands above it in section 1, so it has room to grow upwards and to the right. To check the room for the next sizes, a scratch copy of the schematic with the tails at 50 fingers and every DAC unit source and the tap-1 bias replica 1.5 times as wide was drawn and checked with `signoff run signoff/rx_dfe.toml --only drc,lvs` (commit 06d258b with the scratch schematic, not committed). It had no DRC violation, LVS matched, and the core grew to 72,517 µm².

Each slicer's `q` and `qb` leave its right edge on met2, come down on met4 beside the output row, cross the axis and enter the other half's output row at its right end. The true wires of both halves (`dq_e`, `dq_o`) run on one side of a vss shield tied to the slicers' lower rails and the complements on the other. A wire and its complement switch against each other, so the coupling between them counts twice in the loop; with the shield between them it is 0.8 fF a pair, and wires of the two halves meet only near the axis (`doc/failures/layout-dfe-redesigned-circuit.md`). In the tap-1 quad the two gates of one sign stand together, so that each wire reaches its pair of gates on one stub. The slicer's lower rail reaches the vss spine on met4 from the slicer's own vss riser, over the loads.

The slicer is drawn in two bands. The StrongARM is one band, mirrored about a vertical axis through the clocked tail and the equaliser, with its devices on their sides so that each strip meets the next device's strip on the same node, and the set and reset inverters at the ends of the `on1` and `on2` strips. Only the cross-coupled gates, the clock, the trims and the inputs cross its axis, and the inputs swap heights there with a `vss` track between them. The latch is the second band, mirrored about a horizontal `vss` strap, so that `q` and `qb` both leave on the right. Each latch output has one pull-up of two fingers with a shared drain, and its two outer sources are joined on met2 with narrow vdd straps under the output. The devices' source and drain strips are li alone, with an mcon only where met1 lands, and strips on one node are joined by li plates (`doc/failures/layout-slicer-two-bands.md`, `doc/failures/layout-slicer-li-strips.md`).

## Checks

Run P5 is `signoff run signoff/rx_dfe.toml --only drc,lvs,pex,faults -j 1` on the layout of commit 6d68eb5, the core redrawn for the faster slicer and summer of commit 79cf1cc (560 ohm loads, wider slicer devices), with the capacitances below summed over the netlist that the same run extracted. Run P4 was the same command on the output-row layout of commit 769c6cd with the circuit before, P3 on the folded layout of commit 3d98194, and P2 on the column layout of commit 4f9c853. All their figures are from the extracted layout.

| Check | Run P2 (4f9c853) | Run P3 (3d98194) | Run P4 (769c6cd) | Run P5 (6d68eb5) |
|---|---|---|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation | no violation | no violation | no violation |
| LVS, Magic extraction and netgen against `rx_dfe` | 920 devices and 76 ports match | 920 devices and 76 ports match | 920 devices and 76 ports match | 920 devices and 76 ports match |
| extraction (capacitance only) | 8,084 fF of wiring, 5,196 capacitors | 6,233 fF of wiring, 4,977 capacitors | 6,239 fF of wiring, 5,018 capacitors | 6,737 fF of wiring, 4,948 capacitors |
| area | 95,863 µm² (116.5 by 822.9 µm) | 65,164 µm² (148.6 by 438.6 µm) | 67,625 µm² (162.7 by 415.5 µm) | 77,723 µm² (165.2 by 470.6 µm) |
| DRC, LVS and extraction together | about 31 s of wall time | about 45 s of wall time on one core | 52 s of wall time and 51 CPU s on one core | 73 s of checks on one core, the fault's LVS 21 s more |

The layout fault `tests/faults/tap1_gate_via_missing.patch` leaves out the via from one tap-1 steering gate to its stub, and LVS of `rx_dfe` then fails. It still applies to the layout of run P5, where LVS of the copy found 38 low-threshold nfets in the layout against 36 in the schematic, the outputs `sep` and `sop` with one source or drain too many and one gate on a net of its own (the `faults` check of run P5). On the layout of run P4 (`signoff run signoff/rx_dfe.toml --only faults -j 1`, commit e6b00c7 with the patch rebuilt for the output row) it was caught with 30 low-threshold nfets in the layout against 28 in the schematic, the outputs `sep` and `sop` with one source or drain too many, and one gate on a net of its own.

Wire resistance is not extracted (`parasitics` is left at "c"). The slicer's source and drain strips are li alone, and at 12.8 ohm a square a hand estimate puts about 47 ohm under each input device and 40 to 50 ohm in series with each pull-up of the latch. A run of the core's tap-1 loop with resistance extracted (41,075 resistors) did not finish within its 12-minute time-out, so these resistances have not been simulated.

## Wiring against the schematic's estimates

The schematic carried estimated wire loads on the nets that the core now draws. Extraction gives the following, each net's capacitance to ground and to every other net (extracted). The odd half's nets equal the even half's within 0.1 fF.

| Net | Estimate in the schematic, fF | Run P2, fF | Run P3, fF | Run P4, fF | Run P5, fF |
|---|---|---|---|---|---|
| tap-1 wire, even slicer to odd summer (`dq_e`, `dqb_e`) | 15 | 15.3, 14.9 | 14.8, 14.3 | 13.9, 14.6 | 14.5, 14.3 |
| tap-1 wire, odd slicer to even summer (`dq_o`, `dqb_o`) | 15 | 15.3, 14.4 | 14.7, 13.8 | 14.7, 13.9 | 15.7, 15.0 |
| summer output, each half (`sep`, `sen`; `sop`, `son` alike) | 15 (5 in the summer, 10 in the lane) | 35.9, 35.8 | 35.2, 37.7 | 25.6, 25.7 | 25.8, 26.0 |
| of which between the two outputs | | 1.6 | 2.0 | 2.4 | 2.4 |
| tap-1 steering sources, each half (`sa`, `sb`) | 4 | 64.8, 71.7 | 41.2, 50.6 | 47.2, 61.0 | 50.5, 65.2 |
| tap-1 split node, each half (`m`) | 4 | 72.2 | 58.4 | 67.2 | 70.9 |
| slicer's regenerative nodes (`on1`, `on2`) | none | 3.3, 3.3 | 3.3, 3.3 | 3.3, 3.3 | 3.3, 3.3 |
| VGA inputs (`vgap`, `vgan`) | none in the core (the lane adds 15 outside it) | 30.0, 32.1 | 9.1, 7.4 | 12.7, 10.9 | 12.8, 11.0 |

Run P2 had no figure for the VGA inputs, so that column's are from the same command rerun on its layout (commit bbc8039), which gave P2's other figures exactly. The output row took the summer outputs down by 10 to 12 fF and made them equal. They still carry 25.6 fF against 20 fF aimed at. Cut into pieces at every via and extracted piece by piece, 5.6 fF of it lies in the output devices' contact strips, 3.3 fF in the stubs, 7.3 fF in the output track along the row, 3.2 fF in the loads row, 1.6 fF in the spines and the link to the slicer, and 4.7 fF in the slicer's own input wiring, which runs about 20 µm to the kickback dummies at both ends of the StrongARM. The tap-1 sources, the split node and the VGA inputs got heavier, because the tap-1 quad and the main pair sit at the far end of the output row. On the extracted core of commit 06d258b, which has the layout of run P4, the tap-1 loop settled in 541.7 ps at ss_cold and 588.4 ps at ss_hot against 545 ps (`doc/failures/layout-dfe-output-row.md`, which holds the three attempts and the trials not kept). Run P5 carries the faster circuit on much the same wiring. The wider slicer devices and the 1.5 times larger DAC sources added 3 to 4 fF on the tap-1 sources and split node, and the output row kept its 26 fF. What changed in the wiring is the coupling of each tap-1 wire to its own complement, 0.8 and 0.9 fF a pair against 2.0 and 2.7 fF on the first redraw (commit b673fd5), whose other nets were within 1 fF of run P5.

## Tap-1 loop on the extracted core

`tap1_loop` of `signoff/rx_dfe.toml` (`benches/tap1_loop_core.sp`) times the loop as the lane runs it, on the extracted core with the schematic blocks around it (bias, front end, VGA at gain code 9, clock buffers, trim DACs, deserialisers and divider). The pads are driven through 50 ohm, and the even slicer sees the core's own even summer. Tap 1 is at code 15 and tap 2 at code 15 on the even half alone, which takes out the even summer's own tap 1. The odd slicer's decision is set at the start and its clock then held low, and the error slicers' clocks are held low too. Two short calibration runs set the pattern at the pads so that the even slicer sees 10 and then 20 mV alternating. The main run of 18.2 ns times 11 edges (5 at 10 mV, 6 at 20 mV) from the even clock to the odd summer's output settled within 1 LSB of its final value, through the even slicer, its latch and the odd summer's tap-1 DAC (R4, limit 545 ps at ss_cold and ss_hot). The final value is read 100 to 200 ps after the odd sampling edge with the pattern's own flip taken out through the even summer's swing. The search ends at the odd half's sampling edge, and the bench prints the error left there (`err_at_sample_mv`) and the number of edges that had not settled by then beside `loop_ps`. It takes 300 to 320 CPU s a corner.

Run P5 of this bench on the layout of run P5 (commit 6d68eb5):

| Corner | `loop_ps`, 10 mV | Slicer, 10 mV, ps | Summer to 1 LSB, ps | `loop_ps`, 20 mV | Error left at the sampling edge, mV | LSB, mV | CPU s |
|---|---|---|---|---|---|---|---|
| ss_cold | 514.1 | 326.4 | 190.9 | 488.6 | 1.0 to 1.6 | 6.47 | 302 |
| ss_hot | 435.1 | 329.3 | 106.1 | 418.3 | 1.4 to 1.6 | 6.69 | 304 |

Every edge settled before the sampling edge and there was no decision error. On the schematic core the same bench gives 340.4 ps at ss_cold (slicer 254.8 ps, summer 85.6 ps, commit b673fd5 with `--schematic`), so extraction costs the loop 174 ps there, 72 ps in the slicer and 105 ps in the summer. With the same bench on the layout of run P4 and the circuit before it, the loop was 541.7 ps at ss_cold and 588.4 ps at ss_hot. The first redraw for the faster circuit (commit b673fd5) gave 555.7 ps at ss_cold (summer 231.3 ps) and 529.8 ps at ss_hot, and shielding each tap-1 wire from its complement gave run P5 (`doc/failures/layout-dfe-redesigned-circuit.md`).

The table below is the history on the first form of the bench, which drove the even slicer's inputs through 50 ohm with no summer in front of it and ran the search to the end of the cycle, so a loop that had not settled by the sampling edge read 870 ps or more.

| Layout (commit) | Corner | Slicer, 10 mV, ps | Error left at the sampling edge, mV | `loop_ps` | Note |
|---|---|---|---|---|---|
| slicer in one row of each half (1d48d2b) | ss_cold | no decision | | | `layout-dfe-extracted-lane.md` |
| slicer mirrored about a vertical axis (3a8d11a) | ss_cold | 787.9 | | 1048.5 | `layout-slicer-vertical-axis-first-cut.md` |
| slicer in two bands (8923148) | ss_cold, ss_hot | 483.9, 496.7 | 38.0 to 61.3 | 941.2, 930.7 | `layout-slicer-two-bands.md` |
| and the summer's first wiring pass (962ce98) | ss_cold, ss_hot | 469.7, 481.5 | 20.9 to 36.3 | 902.4, 902.2 | `layout-dfe-summer-wiring.md` |
| and the summer's compact output rows (ef57879) | ss_cold | 470.0 | 14.3 to 19.3 | 891.1 | `layout-dfe-summer-wiring.md` |
| slicer strips in li, first wiring pass (8df2082) | ss_cold, ss_hot | 444.5, 456.6 | 15.8 to 28.8 | 870.4, 885.8 | `layout-slicer-li-strips.md` |
| both (4f9c853) | ss_cold, ss_hot | 445.8, 458.5 | 8.3 to 11.5, 14.2 to 18.7 | 1046.0, 871.8 | LSB 7.18 mV at ss_cold |

Every run decided both ways with no decision error, except the first, and each took 300 to 360 CPU s. The drawn slicer is about 100 ps slower than the schematic one at 10 mV even with its own wiring down to 2 to 4 fF a node, because the generator's devices bring their contact strips and the schematic carries none. The summer's outputs carried 36 fF against 15 fF estimated, so its bandwidth was 3.1 GHz at ss_cold against 4.7 GHz. Together they left the loop short of settling by the sampling edge. The schematic loop had 158 ps of margin at ss_cold, and extraction took more than that, which is the risk R13 named. The slicer and summer were therefore made faster on the schematic (commit 79cf1cc, `doc/failures/tap1loop-extracted-circuit.md`) and the core redrawn for them, which meets the limit in run P5 above.

## The extracted core in the lane

`rx_lane` instantiates `rx_dfe`, and signoff supplies its extracted netlist to the lane, the lane's AC deck and `tap1` (`signoff/nipe.toml`), with the other blocks on their schematics. The lane's remaining wire estimates are those outside the core (the VGA outputs to the core's edge and the edge slicers, the summer outputs to the error slicers, the decisions to the deserialisers). The lane's AC deck holds the tap-1 decisions through 100 ohm by their names inside the core, because an operating point leaves the latches balanced.

The lane of the full CI run S2 of `doc/datasheet.md` (commit d72041b) ran the layout of run P5. It had no bit error and no word bit that differed from its slicer's decision at tt, ss_cold, ss_hot and ff_hot, with summer eyes of 177.6, 166.2, 168.6 and 176.7 mVppd and widths of 0.855 to 0.869 UI, and the model within 11.0 to 15.0 % of the lane. At ff_cold its operating point fell into ngspice's 10 µs transient fallback and the bench timed out; run F2 is that corner alone with the fallback cut to 200 ns (`doc/failures/lane-op-ss-cold-redesigned-core.md`), with no bit error in 131, a 185.4 mVppd eye and the model 8.9 % above it.

Run E3 is the lane bench once at each corner on the layout of run P2 (the first drawn core, commit 4f9c853), with the circuit before commit 79cf1cc. It had no bit error and no word bit that differed from its slicer's decision at any corner, with summer eyes of 204.1, 223.5, 155.6, 185.5 and 209.5 mVppd (tt, ss_cold, ss_hot, ff_cold, ff_hot) and widths of 0.789 to 0.847 UI. The model's eye was within 7.0 to 8.1 % of the lane's except at ss_hot, where it was 26.4 % above it, because the model's decks still ran the schematic summer (`doc/failures/lane-extracted-model-agreement.md`). Run E2, on the layout before the summer's second wiring pass and the slicer's li strips (commit 962ce98), also had no bit error, but one word bit of 1200 differed at ss_cold and the model missed by 20.9 % at ss_hot. Run E, with the first drawn slicer, lost its data at the slow corners (`doc/failures/layout-dfe-extracted-lane.md`). The figures are in `doc/datasheet.md`.

The lane transient took 9.13 to 9.68 CPU s a bit on the first extracted core in run E3 with 250 bits (7.1 to 8.6 on the schematic, run G), and 6.60 to 6.79 CPU s a bit over 169 bits in run S2 with the settings of `doc/lane-cpu.md`, 1615 to 1708 CPU s for the whole bench at a corner.
