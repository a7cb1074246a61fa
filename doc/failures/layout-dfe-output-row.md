# Summer outputs gathered in one output row, still above 20 fF

On the folded layout of run P3 (commit 3d98194) each summer output carried 35.2 fF (`sep`) and 37.7 fF (`sen`) of extracted wiring. We aimed at 20 fF or less each, with the two within 1 fF of each other. On that layout the core's loop bench gave 565.3 ps at ss_cold and 607.4 ps at ss_hot against 545 ps, with the summer taking 122 and 161 ps from the latch to settled (commit 0ee1386, not rerun for this note).

## Where the capacitance sat

We cut the output net of a flat copy of the core's GDS at every via2 and via3 (for a finer split also at every via1), labelled each piece, extracted the copy in Magic with the kit's rules and summed each piece's capacitors, less those to the net's other pieces. The pieces add up to the net's figure in `signoff extract` within 0.3 fF. The cutting was done with KLayout's netlist extraction on a scratch copy, and that script is not part of the repository. On the layout of run P3, even half:

| Part | `sep`, fF | `sen`, fF |
|---|---|---|
| tap-1 steering row | 7.6 | 8.1 |
| tap-2 row | 6.1 | 6.8 |
| tap-3 row | 6.1 | 6.8 |
| main pair row | 4.4 | 3.9 |
| loads | 2.6 | 3.4 |
| output spines | 3.5 | 3.7 |
| slicer's inputs and their link | 4.9 | 4.8 |
| total | 35.2 | 37.4 |

This also finds the cause of `sen`'s extra 2.5 fF. In every row the `outn` track lay above the `outp` track, nearer the row's other tracks, and in each of the tap-2 and tap-3 rows that gave `sen` about 1.0 fF to vdd where `sep` had almost none. Its spine stood one slot from the left vdd spine (1.55 fF to vdd against 0.99 fF), and the tap-1 row and the loads row gave it another 1.4 fF.

Each row's output tracks crossed the band to shared spines before reaching the devices, so half of the output's met1 (about 50 of 89 µm) lay in the band. Moving slots about could not help, because the band lies between the rows of both sides and every side's rows have to cross it.

## What was changed

Every device on the summer outputs except the loads now stands in one output row at the axis, so that each output is one track along that row instead of five tracks and a spine. Three attempts were made, each checked with `signoff run signoff/rx_dfe.toml --only drc,lvs,pex -j 1 --out build/layout2-check` (no DRC violation, LVS matched with 920 devices and 76 ports) and summed over the netlist that run extracted:

1. The output row (commit d257519). Taps 2 and 3 stand at the band end, the main pair and the tap-1 quad at the right end, where the VGA inputs leave and the tap-1 wires come in. The loads sit on the output row at the band end and feed the slicer's inputs from their row's right end, and the slicer stands beside them. The sign rows of taps 2 and 3 and the tails go to the left. Output tracks are 0.14 µm wide. We got there in four steps. A first cut with the main pair at the band end gave 27.5 and 29.4 fF, but the VGA inputs rose to 28.8 and 28.3 fF because their tracks ran the whole row. With the main pair moved to the right end it gave 26.6 and 28.5 fF. Swapping the outputs' slots and the loads' tracks so that both outputs run alike lengths gave 27.5 and 27.7 fF. Reordering the slots so that no met4 strap joins neighbouring slots, whose via pads stood 0.28 µm apart on met3, gave the committed 27.5 and 28.0 fF.
2. Rings aligned at the top in the output row (commit 53f93db). The short devices of taps 2 and 3 now reach the output tracks on shorter stubs, and the stubs went from 5.0 to 3.3 fF on `sep`. The tap-1 wires gained 0.3 fF, because the tap-1 quad moved away from its gate tracks.
3. Shorter row and lighter shield (commit 06d258b). Taps 2 and 3 share one ring, and so does the tap-1 split pair, which takes 2.2 µm off the row. The vss track between the outputs is 0.14 µm wide like them, since it carries only the ring ties there, and the four tap-1 wires come down 1.4 µm apart instead of 0.8 µm.

All figures are from the extracted layout, even half (the odd half's equal the even half's within 0.1 fF).

| Net, fF | P3 (3d98194) | 1 (d257519) | 2 (53f93db) | 3 (06d258b) |
|---|---|---|---|---|
| summer outputs `sep`, `sen` | 35.2, 37.7 | 27.5, 28.0 | 26.3, 26.3 | 25.6, 25.7 |
| of which between them | 2.0 | 2.3 | 2.4 | 2.4 |
| tap-1 wires `dq_e`, `dqb_e` | 14.8, 14.3 | 14.2, 14.7 | 14.5, 14.9 | 13.9, 14.6 |
| tap-1 wires `dq_o`, `dqb_o` | 14.7, 13.8 | 14.8, 14.0 | 15.1, 14.3 | 14.7, 13.9 |
| tap-1 sources `sa`, `sb` | 41.2, 50.6 | 48.1, 61.9 | 47.6, 61.5 | 47.2, 61.0 |
| tap-1 split node `m` | 58.4 | 67.4 | 67.4 | 67.2 |
| slicer's `on1`, `on2` | 3.3, 3.3 | 3.3, 3.3 | 3.3, 3.3 | 3.3, 3.3 |
| VGA inputs `vgap`, `vgan` | 9.1, 7.4 | 12.4, 10.8 | 12.4, 10.7 | 12.7, 10.9 |
| degeneration `sp`, `sn` | 28.2, 33.2 | 38.3, 37.3 | 38.3, 37.3 | 38.0, 36.8 |
| wiring of the whole core | 6,233 | 6,258 | 6,253 | 6,239 |
| area, µm² | 65,164 | 68,041 | 68,041 | 67,625 |

The other nets paid for it. The tap-1 quad now sits at the far end of the output row, about 45 µm from its spines, and those spines climb the whole height of section 1, so `sa`, `sb` and `m` gained 6 to 10 fF. The VGA inputs cross the tap-1 quad to the row's end, and `sp` and `sn` reach the main pair near the far end.

Four other changes were tried and not kept (extracted, each against the layout before it):

- The output row's output tracks on met3 over empty met1 tracks gave 27.1 and 27.3 fF two tracks apart and 26.2 and 27.1 fF three tracks apart, but 5.4 and 4.4 fF between the outputs, which counts twice. Met3 keeps the tracks off the rings and the vss track, but leaves no shield between them.
- Leaving the tap-1 quad centred in the top-aligned row gave 26.6 and 26.7 fF, with the tap-1 wires 0.3 fF lighter.
- The first track 0.6 µm instead of 0.35 µm above the rings gave 26.4 and 26.7 fF.
- No vss between the outputs gave 24.8 and 24.8 fF, but 4.1 fF between them.

## Bench figures

`signoff sim signoff/rx_dfe.toml tap1_loop --corner C -j 1 --out build/layout2-loop` ran once at each slow corner on the layout of commit 06d258b (extracted core, the blocks around it schematic). The commits after it changed only comments, and run P4 of `doc/layout.md` on commit 769c6cd extracted the same figures.

| Figure | P3, ss_cold | 06d258b, ss_cold | P3, ss_hot | 06d258b, ss_hot |
|---|---|---|---|---|
| `loop_ps` (limit 545) | 565.3 | **541.7** | 607.4 | 588.4 |
| `slicer_ps`, 10 mV | | 444.0 | | 456.7 |
| `summer_ps`, latch to settled | 122 | 97.8 | 161 | 132.0 |
| `err_at_sample_mv` | | 2.62 | | 1.85 |
| `input_10_mv` | | 10.22 | | 10.24 |
| `lsb_mv` | | 6.54 | | 6.80 |
| loop, slicer and summer at 20 mV, ps | | 516.1, 418.5, 97.6 | | 568.1, 436.0, 132.0 |
| `up_count`, `down_count`, `decision_errors` | | 5, 6, 0 | | 5, 6, 0 |
| CPU s | | 308 | | 315 |

Every edge settled within 1 LSB before the odd half sampled (`unsettled_edges` = 0). The loop now meets 545 ps at ss_cold, with 3.3 ps to spare, and misses it at ss_hot by 43 ps. The summer's share fell by 24 and 29 ps.

## What still misses

The outputs carry 25.6 and 25.7 fF, not 20 fF. On the layout of commit 06d258b the output's capacitance sits as follows (`sep`, split at every via1, via2 and via3):

| Part | fF |
|---|---|
| output row, the devices' contact strips | 5.6 |
| output row, stubs from strips to the track | 3.3 |
| output row, output track | 7.3 |
| loads row, track and resistor heads | 3.2 |
| spines and the link to the slicer | 1.6 |
| slicer's own input wiring | 4.7 |

About 11.8 fF of that lies where this script's routing does not reach. The contact strips are the generator's and couple mostly to the sources beside them. The loads' heads take about 1.5 fF, and the slicer's inputs are two met3 tracks about 20 µm long each, because the kickback dummies stand at the far ends of the StrongARM. The output track spans every output device, about 42 µm, and costs 7.3 fF even at 0.14 µm, most of it to the vss shield and the rings beside it. Reaching 20 fF needs a slicer whose input pair and kickback dummies sit together near its input pins, and fewer output devices in the row. The tap-1 loop at ss_hot stays open at 588.4 ps.
