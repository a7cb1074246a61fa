# Folded DFE core: lighter tap-1 sources, summer outputs unchanged

On the column layout of run P2 (commit 4f9c853) the core's tap-1 loop missed its 545 ps at the slow corners by more than 300 ps. Each half was one column 823 µm long, so the tap-1 steering sources `sa`, `sb` and the split node `m` ran past all fifteen tap-1 unit cells and the five rows between them and the steering row (64.8, 71.7 and 72.2 fF against 4 fF estimated), and the summer outputs carried 36 fF against 15 fF. The summer was still 8.3 to 11.5 mV (about 1.5 LSB) from its final value when the odd half sampled it at ss_cold.

## What was changed

The half is now a band of spines with rows on both sides, in three sections from the axis: the summer rows and the slicer, the tap-1 unit cells and the tap-2 and tap-3 unit cells (`doc/layout.md`, Floorplan). Every device size is read from the schematics. Three attempts were made, each checked with `signoff run signoff/rx_dfe.toml --only drc,lvs,pex -j 1 --out build/layout-check` and summed over the netlist that run extracted, and a last pass spread the tap-1 sources apart:

1. Both sides with spines of their own (a first cut, not committed). A net that both sides use had a spine on each side, joined by met4 straps. DRC found two met3 spacing errors at the centre line of each half, where the via pads of a `vdd` strap stood 0.28 µm apart.
2. Unit cells in pairs (commit 7123948). The left and right cells of a pair stand at the same height and reach one spine for each net, with their band nets pinned to the same tracks. The 15 tap-1 cells take eight levels.
3. One pair of output spines for both sides (commit 62f8940). The loads moved beside the tap-1 row so that both columns of section 1 end at the same height, and a row is moved up until its tracks clear those of the other side.
4. Two empty tracks between `sa1`, `sb1` and `m1` in the unit cells and a wider gap beside `m1`'s spine (commit 0bc1c50; 78cace9 and 3d98194 changed only comments and a name, and run P3 of `doc/layout.md` on 3d98194 gave the same figures).

All figures are from the extracted layout, even half (the odd half is equal).

| Net, fF | P2 (4f9c853) | 1 (not committed) | 2 (7123948) | 3 (62f8940) | 4 (78cace9) |
|---|---|---|---|---|---|
| summer outputs `sep`, `sen` | 35.9, 35.8 | 37.0, 38.5 | 36.2, 38.1 | 35.2, 37.7 | 35.2, 37.7 |
| of which between them | 1.6 | 3.1 | 3.1 | 2.0 | 2.0 |
| tap-1 wires `dq_e`, `dqb_e` | 15.3, 14.9 | 15.3, 14.9 | 15.3, 14.9 | 14.8, 14.3 | 14.8, 14.3 |
| tap-1 wires `dq_o`, `dqb_o` | 15.3, 14.4 | 15.2, 14.3 | 15.3, 14.4 | 14.7, 13.8 | 14.7, 13.8 |
| tap-1 sources `sa`, `sb` | 64.8, 71.7 | 48.7, 53.3 | 39.6, 49.8 | 41.7, 51.5 | 41.2, 50.6 |
| tap-1 split node `m` | 72.2 | 53.2 | 56.4 | 58.1 | 58.4 |
| slicer's `on1`, `on2` | 3.3, 3.3 | 3.3, 3.3 | 3.3, 3.3 | 3.3, 3.3 | 3.3, 3.3 |
| VGA inputs `vgap`, `vgan` | 30.0, 32.1 | 9.1, 7.4 | 9.1, 7.4 | 9.1, 7.4 | 9.1, 7.4 |
| degeneration `sp`, `sn` | 35.4, 42.7 | 32.2, 38.8 | 32.3, 38.5 | 28.2, 33.2 | 28.2, 33.2 |
| wiring of the whole core | 8,084 | 6,212 | 6,111 | 6,147 | 6,233 |
| area, µm² | 95,863 | 60,468 | 63,279 | 62,870 | 65,164 |

The P2 column's VGA and degeneration figures come from the same command rerun on that layout (commit bbc8039, whose script is that of 4f9c853), which gave P2's other figures exactly. The tap-2 and tap-3 sources and split nodes came down as well (`s2` 147 to 76 fF, `s3` 198 to 140 fF), and so did the tap-1 bias nets (`vbs` 188 to 120 fF).

## Bench figures

`signoff sim signoff/rx_dfe.toml tap1_loop --corner ss_cold -j 1 --out build/layout-loop` ran on commit f7425b6 (layout of 78cace9, extracted core, the blocks around it schematic) in 317 CPU s.

| Figure at ss_cold | P2 (4f9c853) | 78cace9 |
|---|---|---|
| slicer, 10 mV, ps (`slicer_ps`) | 445.8 | 443.7 |
| slicer, 20 mV, ps | | 418.3 |
| error left at the odd half's sampling edge, mV | 8.3 to 11.5 | 5.9 to 6.6 |
| one LSB, mV | 7.18 | 6.96 |
| `loop_ps` (limit 545) | 1046.0 | 617.6 |
| decisions, ones and zeros | 8, 8 | 8, 8 |

Every one of the 16 decisions went the right way, and at every edge the odd summer was within 1 LSB of its final value when the odd half sampled it, 623 ps after the clock. Settled times were 559.7 to 617.6 ps on 14 edges. On the other two (10 mV, 6.61 mV left at the sampling edge) ngspice stopped the settling search with "out of interval", so the bench set no time for them, counted each as a decision error (`decision_errors = 2`) and signoff took no figure for `tap1_loop_time`. The search uses `cross=last` up to the sampling edge, and ngspice most likely found the output crossing the 1 LSB line again after that edge. We did not look at the waveform after the edge. Those two edges settled before 623 ps, since they were inside 1 LSB there. The row stays unmet at about 618 ps against 545 ps.

## What still misses

The summer outputs did not get lighter. Leaving one row out of a scratch copy of the half (layout of 0bc1c50, the half extracted flat in Magic, which gave 35.9 and 38.5 fF for the whole outputs) showed where the outputs' wiring lies:

| Part | `outp`, fF | `outn`, fF |
|---|---|---|
| slicer's inputs, of which 4.7 fF inside the slicer | 5.6 | 5.6 |
| tap-2 steering row | 6.8 | 7.7 |
| tap-3 steering row | 6.8 | 7.7 |
| main pair | 5.2 | 4.8 |
| loads | 3.7 | 4.3 |
| tap-1 steering row, spines and straps, by difference | 7.8 | 8.4 |

The rows hold three quarters of it. Each row's output tracks run from the shared output spines across the other slots of their side before they reach the devices, about 7 µm on the left (the tails', taps 2 and 3 and bias slots) and across the tap-1 sources' slots on the right. `sen` is 2.5 fF heavier than `sep`. It has 4.3 fF to `vdd` against 2.2 fF for `sep`, and 0.8 and 0.7 fF more to `sa1` and `m1`, and the cause was not found. Moving the output slots one slot further from `vdd` on both sides gave 35.6 and 38.0 fF and was not kept. Getting nearer to 20 fF needs the non-output slots out of the way of the output tracks, for example the tap-2 and tap-3 sources and the bias on met4 over the rows, or taps 2 and 3 sharing one steering row.

The tap-1 sources are still an order of magnitude above the schematic's 4 fF. `sa1`, `sb1` and `m1` each run about 100 µm through section 2, and every left cell's tracks cross the whole band (about 13 µm, most of it the pass-through spines of taps 2 and 3 and the cells' own supply and bias spines) to reach them. Much of `sa`'s load is `sb` (9.5 fF) and much of `sb`'s is `m` (10.3 fF), which run beside each other in the band and in the cells.
