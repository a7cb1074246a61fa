# Slicer redrawn about a vertical axis, first cut

The drawn slicer of commit 1295bb4 is slow and biased (`layout-dfe-extracted-lane.md`). Commit 3a8d11a redrew `rx_dfe_slicer` as two halves mirrored about a vertical axis, with the clocked tail and the equaliser on the axis, every nfet in one row above the vss rail, every pfet in one row under the vdd rail, and one gate channel between the rows. Nets that cross the axis (the cross-couplings, clock, inputs, trims and the latch nets) each had a gate-channel track of their own. The cell was 29.8 by 16.9 µm. Magic's full rules and the kit's KLayout deck found no violation in the core, and LVS of `rx_dfe` matched. The cell was reverted because its wiring is no lighter than the old cell's and its `q` and `qb` are heavier.

| Net, even data slicer | Old cell (commit 1d48d2b), fF | Vertical axis (commit 3a8d11a), fF |
|---|---|---|
| `on1`, `on2` | 10.15, 11.98 | 9.86, 9.88 |
| `x1`, `x2` | 5.67, 6.49 | 5.70, 5.69 |
| `s`, `r` | 8.90, 9.06 | 8.79, 9.49 |
| `sb`, `rb` | 7.68, 8.77 | 8.23, 7.83 |
| `sd`, `rd` | 6.37, 5.98 | 8.41, 8.22 |
| `q`, `qb`, inside the cell | 6.93, 6.96 | 13.26, 13.70 |
| `inp`, `inn`, inside the cell | 4.74, 4.79 | 5.06, 5.19 |
| `trimp`, `trimn`, inside the cell | not extracted | 3.68, 4.64 |

The mirror pairs of the StrongARM became equal (`on1` and `on2` within 0.02 fF, `x1` and `x2` within 0.01 fF), and `on2` lost its lone coupling to `s` (now 0.56 fF from `on1` to `s` and 0.50 fF from `on2` to `r`). In the core's tap-1 loop at ss_cold the slicer then decided both ways at 10 mV (8 ones, 8 zeros, no decision error), which the old cell did not. It was still slow. The bench gave `slicer_ps` 787.9 and `loop_ps` 1048.5 (limit 545), and at 20 mV `slicer_ps` 650.9.

Cause. With one gate channel for both halves, every crossing net needs its own track, and the latch's nets cross too (`q` needs `rd` from the other half, `qb` needs `sd`, and each keeper is gated from the other half). The channel held 14 tracks, so the met3 spines that join a drain in the nfet channel to one in the pfet channel were about 14 µm long, no shorter than the old cell's. `on1` and `on2` each carried a spine, a 7.8 µm gate track and 1.3 to 1.7 fF to the clock. The latch outputs `q` and `qb` ran side by side across the whole 29.8 µm cell, which put 3.4 fF between them. `s` and `r`, `sb` and `rb`, `trimp` and `trimn` ended up next to unlike neighbours (for example `r` beside `qb` with 1.81 fF against 0.38 fF from `s`), so these pairs differ by 0.4 to 1.0 fF.

Next step. The StrongARM should have a band of its own with only its own crossings (inputs, trims, clock, `on1` and `on2`), and the set and reset inverters in the columns next to the cross-coupled pair. The latch should then sit in a second band above it, mirrored about a horizontal axis so that `q` and `qb` leave on the right without crossing the cell.

Figures in this note: extracted (Magic through `signoff extract signoff/rx_dfe.toml rx_dfe`, with the capacitance to ground and to every other net summed for each net). The cell-internal figures come from the same cell extracted alone with the latch nets at its ports. The bench figures come from `signoff sim signoff/rx_dfe.toml tap1_loop --corner ss_cold` on commit 3a8d11a (extracted core, schematic elsewhere), which took 296 CPU s. The old cell's figures come from the same extraction of commit 1d48d2b, except that its cell-internal `q`, `qb`, `inp` and `inn` are taken from `layout-slicer-spine-coupling.md`.
