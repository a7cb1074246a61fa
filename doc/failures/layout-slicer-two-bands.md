# Slicer redrawn in two bands, still too slow for the tap-1 loop

The third drawing of `rx_dfe_slicer` (commits 73899cc, 6bb28f3 and 8923148) puts the StrongARM in a band of its own and the latch in a second band above it. The StrongARM is mirrored about a vertical axis through the clocked tail and the equaliser. Its devices lie on their sides, gate along x, in rows stacked as in the schematic, so that a device's strip meets the next device's strip on the same node. The tail strip of the clocked switch lies under the input pair's, x1 lies between the input and the cross-coupled nfet, and on1 lies between the cross-coupled nfet and pfet. The set inverter sits at the end of the on1 strip, where its gate contacts touch it, and its own output strips meet in the same way. Inside the band only the cross-coupled gates (two short met2 lines), the clock, the trims and the inputs cross the axis. The input tracks swap heights at the axis, inn passing over on met4, so that inp sees the x1 half as inn sees the x2 half, and a vss track runs between them. The latch is mirrored about a horizontal vss strap, with the q half on top, so q and qb both leave on the right. Each of its inverters is an nfet under a pfet with their gate contacts joined by a short bar. Besides s and r, which serve both halves, only sd, rd and the keepers' stack nodes cross the strap.

The cell is 24.3 by 16.65 µm (the earlier ones were 15.7 by 28.3 and 29.8 by 16.9). Magic's full rules and the kit's KLayout deck find no violation in the core, LVS of `rx_dfe` matches 920 devices and 76 ports, and the cell alone matches `rx_slicer` in netgen.

| Net, even data slicer | Old cell (commit 1d48d2b), fF | Vertical axis (commit 3a8d11a), fF | Two bands (commit 8923148), fF |
|---|---|---|---|
| `on1`, `on2` | 10.15, 11.98 | 9.86, 9.88 | 4.54, 4.48 |
| `x1`, `x2` | 5.67, 6.49 | 5.70, 5.69 | 3.64, 3.62 |
| `s`, `r` | 8.90, 9.06 | 8.79, 9.49 | 4.45, 4.83 |
| `sb`, `rb` | 7.68, 8.77 | 8.23, 7.83 | 3.91, 3.95 |
| `sd`, `rd` | 6.37, 5.98 | 8.41, 8.22 | 1.64, 1.67 |
| `q`, `qb`, inside the cell | 6.93, 6.96 | 13.26, 13.70 | 6.38, 6.50 |
| `inp`, `inn`, inside the cell | 4.74, 4.79 | 5.06, 5.19 | 4.87, 4.79 |
| `trimp`, `trimn`, inside the cell | not extracted | 3.68, 4.64 | 1.24, 3.18 |

Against the targets of this attempt, `sd` and `rd` are met and `on1` and `on2` are close (4.5 against about 4 fF). `x1` and `x2` (3.6 against 2), `s` and `r` (4.5 and 4.8 against 3), `sb` and `rb` (3.9 against 3) and `q` and `qb` inside the cell (6.4 and 6.5 against 4) are not. The mirror pairs agree within 0.12 fF except `s` and `r`, which differ by 0.38 fF because `r` has the longer route (it reaches the q half's keeper and crosses `s` on met3). Every coupling of an input to a StrongARM node has a mirror within 0.05 fF (for example `inp` to `x1` 0.15 fF and `inn` to `x2` 0.15 fF), and `on1` and `on2` together couple 0.27 fF to each input, so their common fall kicks both inputs alike. Inside the cell `inp` and `inn` couple 0.42 fF to each other. Before the vss track went in between them (commit 6bb28f3) they coupled 1.53 fF.

In the core's tap-1 loop the slicer decides both ways at 10 mV with no decision error, and it is faster by about 300 ps, but the loop still misses 545 ps.

| Corner and commit | `slicer_ps` at 10 mV | `slicer_ps` at 20 mV | `loop_ps` | ones, zeros, decision errors | CPU s |
|---|---|---|---|---|---|
| ss_cold, 3a8d11a (vertical axis) | 787.9 | 650.9 | 1048.5 | 8, 8, 0 | 296 |
| ss_cold, 73899cc | 495.9 | 453.2 | 942.2 | 8, 8, 0 | 302 |
| ss_cold, 6bb28f3 | 483.5 | 451.6 | 941.3 | 8, 8, 0 | 333 |
| ss_hot, 6bb28f3 | 496.2 | 473.2 | 931.0 | 8, 8, 0 | 313 |
| ss_cold, 8923148 | 483.9 | 451.7 | 941.2 | 8, 8, 0 | 352 |
| ss_hot, 8923148 | 496.7 | 473.4 | 930.7 | 8, 8, 0 | 339 |

Cause. Two things keep the loop long. The slicer still takes about 490 ps at the slow corners, which leaves about 55 ps of the 545 ps for the summer. And the extracted summer does not settle before the odd half samples it: at that edge, 623 ps after the clock, the odd summer's output is still 38 to 61 mV (5 to 8 LSB) from its final value, so the bench's search for the last LSB crossing runs on to the end of the cycle. The summer's outputs carry 52 to 62 fF and its tap-1 steering sources 126 to 143 fF of wiring (`doc/layout.md`), which this attempt did not touch.

Most of the slicer's remaining wiring is now the kit generator's own contact strips. Each device's source and drain are strips of li under met1 along its whole width, 0.44 µm apart, so the two terminals of a device couple to each other over its width. The largest terms are of that kind: `tail` to `x1` 1.04 fF (input and trim devices), `on1` to `vdd` 1.45 fF (cross-coupled pfet and precharge), `s` to `vdd` 1.65 fF, and `q` to `vdd` 3.69 fF inside the cell (the two 4 µm pull-up devices with the vdd strip between them). `on1` to `on2` is 1.08 fF, mostly the equaliser's strips and the cross-coupled gate bars at the axis. The next step is devices whose strips keep only li, with met1 only where a via lands, and shared diffusion where the schematic's `nf` allows it.

DRC traps met on the way. Two devices on their sides in one row need 0.47 µm between their diffusions, because both gate ends reach 0.13 µm past the diffusion, and 0.78 µm where one gate contact lies between them. A pfet's gate contact lies 0.32 µm beyond its diffusion, an nfet's 0.275 µm. The first placement assumed 0.275 µm for both and put a pfet's contact poly 0.19 µm from its neighbour's gate. Square met3 pads on via2 left notches against 0.3 µm met3 paths and broke the spacing of tracks on a 0.65 µm pitch, so the pads are now long along their track and the paths as wide as the pads.

Figures in this note: extracted. The wiring is from `signoff extract signoff/rx_dfe.toml rx_dfe` on the layout of commit 8923148 (after `make layout`), with each net's capacitance to ground and to every other net summed. The figures inside the cell come from the same cell extracted alone in Magic (`ext2spice cthresh 0`), with the latch outputs and inputs at its ports. DRC and LVS are from `signoff run signoff/rx_dfe.toml --only drc,lvs,pex` on the same layout. The bench figures come from `signoff sim signoff/rx_dfe.toml tap1_loop --corner CORNER` (extracted core, schematic elsewhere) on the commits named in the table.
