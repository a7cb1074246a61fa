# Drawn DFE core

`rx_dfe` is the one drawn block of Nipe: both summers with their three tap DACs, both data slicers and the tap-1 wires between the halves (`blocks/rx_dfe.spice`). Its schematic holds its own copy of the summer without the estimated wire loads that the lane's schematic summer carries, because LVS refuses a plain capacitor (`doc/failures/lane-word-format-summer-estimates.md`). `layout/rx_dfe.tcl` draws it in Magic from the kit's device generators, and `make layout` writes `build/gds/rx_dfe.gds`, which is never committed. `signoff/rx_dfe.toml` holds its DRC, LVS and extraction, the planted layout fault and the tap-1 loop on the extracted netlist (`benches/tap1_loop_core.sp`). The lane does not run the drawn core yet: on the extracted core it failed at the slow corners (below), so `signoff/nipe.toml` still simulates the schematic summers and slicers.

![layout](plots/rx_dfe_layout.png)

The picture (`make layout-plot`, from the GDS of the commit that last changed `layout/rx_dfe.tcl`) is turned a quarter left: the even half is on the left, the odd half on the right, and the tap-1 wires cross in the middle.

## Floorplan

Each half is one column, drawn once as the cell `rx_dfe_half` and placed twice, the odd half mirrored about the axis between them. From the axis outwards a half holds:

| Rows | Devices |
|---|---|
| data slicer | `rx_dfe_slicer`, 15.7 by 28.3 µm |
| tap-1 steering | the straight and crossed steering pairs, the split pair and the sign inverter |
| main pair | the degenerated input pair and its poly resistor |
| loads | the two 840 ohm poly loads |
| tap-2 and tap-3 steering | one row each: steering quad, split pair, sign select |
| tails | the two 33-finger tail sources and the bias diode |
| tap-1 bias | the stacked replica diode of the tap-1 unit sources |
| tap-1 DAC | 15 rows of the tap-1 unit cell, which decodes the sign itself |
| tap-2 and tap-3 DACs | 15 rows, each with one tap-2 and one tap-3 unit cell |

Every device is a generator cell in a guard ring kept on li, so that met1 may cross it. The devices on the summer outputs (the steering quads, the split pairs of taps 2 and 3 and the main pair) share one ring in each row and are drawn with their two fingers whole, the output on the shared middle strip. Every other device has a ring of its own. In a row, sources and drains go up on met2 stubs to met1 tracks above the devices, and gates go down to tracks below them. A net found on both sides is joined by a met2 jumper at the row's left. Nets that several rows share (supplies, bias, summer outputs, the DAC nodes) run on met3 spines down the column at fixed positions, so a row drawn once (a unit cell) is placed 15 times with no wiring of its own. The code wires of both halves meet on met4 lines beside the columns, where they are labelled as the core's ports.

The two summer outputs keep a track between them in every row and their spines stand either side of the `vss` spine, because the capacitance between them counts twice in the differential load (`doc/failures/layout-dfe-summer-output-coupling.md`). The tap-1 decision wires of the steering row are kept a track apart for the same reason. Each slicer's `q` and `qb` leave its right edge on met2, cross the axis on met3 and enter the other half's steering row from its right end. The two crossings are alike but not mirror images, since their met3 verticals must stand side by side.

The slicer (`rx_dfe_slicer`) is drawn as two mirrored halves about a `vss` strap, each with its nfets next to the strap and its pfets under a `vdd` rail. Its input spines sit between `vss` shields, so that each input sees the same neighbours (`doc/failures/layout-slicer-*.md`).

## Checks

Run P is `signoff run signoff/rx_dfe.toml --only drc,lvs,pex` on the layout of commit 3a27b24 (the last change to `layout/rx_dfe.tcl`), with the capacitances below summed over the netlist that `signoff extract signoff/rx_dfe.toml rx_dfe` wrote from the same GDS. All its figures are from the extracted layout.

| Check | Result (run P) |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation |
| LVS, Magic extraction and netgen against `rx_dfe` | 920 devices and 76 ports match |
| extraction (capacitance only) | 8,366 fF of wiring, 1,106 devices, 5,772 capacitors |
| area | 89,729 µm² (110.2 by 814.2 µm) |
| DRC, LVS and extraction together | about 45 s of wall time |

The layout fault `tests/faults/tap1_gate_via_missing.patch` leaves out the via from one tap-1 steering gate to its stub, and LVS of `rx_dfe` then fails (30 low-threshold nfets in the layout against 28 in the schematic, and the outputs `sep` and `sop` with one drain too many).

## Wiring against the schematic's estimates

The schematic carried estimated wire loads on the nets that the core now draws. Extraction gives the following, each net's capacitance to ground and to every other net (run P, extracted).

| Net | Estimate in the schematic, fF | Extracted, fF | Of which to the complementary net, fF |
|---|---|---|---|
| tap-1 wire, even slicer to odd summer (`dq_e`, `dqb_e`) | 15 | 28.8, 26.4 | 5.7 |
| tap-1 wire, odd slicer to even summer (`dq_o`, `dqb_o`) | 15 | 26.9, 27.7 | 5.7 |
| even summer output (`sep`, `sen`) | 15 (5 in the summer, 10 in the lane) | 51.9, 62.0 | 1.4 |
| odd summer output (`sop`, `son`) | 15 | 51.9, 62.0 | 1.4 |
| tap-1 steering sources, each half (`sa`, `sb`) | 4 | 126, 143 | 51 |

The outputs carry three to four times the estimate. Most of it is the length of the rows that they reach (five rows and the slicer) and the spine that joins them, so a more compact steering layout is where a second pass would start.

## The extracted core in the lane

The lane bench ran once at each corner on the extracted core, with `rx_lane` instantiating `rx_dfe` (run E, commit 1295bb4, extracted core and schematic elsewhere, 250 bits a corner). It had no error at tt, ff_cold and ff_hot, with summer eyes of 197.0, 183.1 and 199.5 mVppd and 0.699 to 0.794 UI, and the model within 6.9 to 10.4 % of them. At ss_cold and ss_hot the bits were lost between the data slicers and the deserialiser, because the drawn slicer takes about 420 ps from clock to latch output at ss_cold with 9 mV at its input, and it is biased towards one by more than 16 mV. Its regenerative nodes carry 10 to 12 fF of wiring, about as much as their devices. The figures and the analysis are in `doc/failures/layout-dfe-extracted-lane.md`. A second attempt redrew the slicer as two halves mirrored about a vertical axis (commit 3a8d11a, then reverted): its mirror pairs became equal and the bias went away, and the core's tap-1 loop then measured 1048.5 ps at ss_cold (limit 545), with 788 ps in the slicer, because one shared gate channel still left 9.9 fF of wiring on `on1` and `on2` and doubled it on `q` and `qb` (`doc/failures/layout-slicer-vertical-axis-first-cut.md`). The next attempt gives the StrongARM a band of its own with only its own crossings and puts the latch in a second band, and until a slicer of that kind is drawn the summer eye rows stay open on the extracted core.

The lane transient took 8.40 to 8.90 CPU s a bit on the extracted core (7.1 to 8.6 on the schematic), and the whole bench 2364 to 2635 CPU s a corner.
