# Redraw for the faster slicer and summer: tap-1 wire beside its complement

The faster slicer and summer of commit 79cf1cc (560 ohm loads, wider slicer devices) did not fit the output-row layout: DRC failed in the slicer and summer rows and LVS shorted the ports to the substrate. The slicer's positions were reworked for the new widths, keeping the output row and every size read from the schematics (commit b673fd5). That layout was DRC clean and LVS matched, but the tap-1 loop missed at ss_cold.

| Layout (commit) | Corner | `loop_ps` | Slicer, 10 mV, ps | Summer to 1 LSB, ps | Error at the sampling edge, mV |
|---|---|---|---|---|---|
| first redraw (b673fd5) | ss_cold | 555.7 | 326.6 | 231.3 | 1.8 to 2.5 |
| first redraw (b673fd5) | ss_hot | 529.8 | 331.5 | 200.5 | 2.3 to 2.8 |
| shielded tap-1 wires (6d68eb5, run P5) | ss_cold | 514.1 | 326.4 | 190.9 | 1.0 to 1.6 |
| shielded tap-1 wires (6d68eb5, run P5) | ss_hot | 435.1 | 329.3 | 106.1 | 1.4 to 1.6 |
| schematic core (b673fd5, `--schematic`) | ss_cold | 340.4 | 254.8 | 85.6 | 0.03 to 0.16 |

## Cause

The slicer was as fast as the scratch deck had predicted, but the odd summer took 231 ps to settle within 1 LSB against 86 ps on the schematic. The extracted nets of the first redraw were within 1 fF of run P5 everywhere except between each tap-1 wire and its complement: 2.0 fF between `dq_e` and `dqb_e` and 2.7 fF between `dq_o` and `dqb_o`, with 0.75 fF more from each wire to the other half's complement. The two wires of a pair were drawn side by side over their whole length. They switch in opposite directions, so that coupling counts twice and slows the latch's edge into the tap-1 quad, and it pulls the held latch of the other half as well.

## Fix

The true wires of both halves now run on one side of a vss shield tied to the slicers' lower rails and the complements on the other, so a wire and its complement couple by 0.8 to 0.9 fF and the halves' wires meet only near the axis. The tap-1 quad has the two gates of one sign together, so each wire reaches its pair on one stub. Each latch output's pull-up is one two-finger device with a shared drain. The summer then settled in 191 ps at ss_cold and the loop met its limit at both slow corners.

The summer is still 105 ps slower extracted than on the schematic at ss_cold. Its outputs carry 26 fF of wiring, and the tap-1 sources and split node 50 to 71 fF, because the tap-1 quad and the main pair stand at the far end of the output row.

## Figures

`signoff run signoff/rx_dfe.toml --only drc,lvs,pex -j 1` on each commit (capacitances summed over the extracted netlist), and `signoff sim signoff/rx_dfe.toml tap1_loop --corner C -j 1` at ss_cold and ss_hot, two at once, 300 to 325 CPU s each. Loop figures are from the extracted core unless marked schematic.
