# Slicer strips in li, still short of the wiring targets on s, r and q

The fourth drawing of `rx_dfe_slicer` keeps the two bands of the third (commit 8923148) and changes how the devices are wired. The kit's generator now draws each source and drain strip in li alone (`viasrc 0 viadrn 0`), so the two strips of a device no longer face each other in met1 along the whole width. Where two strips on one node meet between rows, they are joined by an li plate instead of the met1 plate that joined them before. An mcon is placed only where a met1 shape of the cell lands on a strip or a plate (a via's pad, a rail riser, a gate bar), by `slicer_mcons` after the cell is drawn. The cell is still 24.3 by 16.65 µm, and the device sizes and `nf` are those of `rx_slicer`.

Two traps came up on the way. The on1 plate must cover the set inverter's gate contacts in y, or the li of the contacts leaves a 5 nm notch against the plate (li.1). Those contacts' met1 pads are no longer part of a wire, so they are grown inwards to the minimum met1 area (met1.6).

| Net, even data slicer | Two bands (commit 8923148), fF | li strips, met1 plates (commit 589a1e6), fF | li strips and plates (commit 8df2082), fF | Target, fF |
|---|---|---|---|---|
| `on1`, `on2` | 4.54, 4.48 | 4.06, 4.00 | 3.32, 3.28 | about 3 |
| `x1`, `x2` | 3.64, 3.62 | 2.96, 2.95 | 1.97, 1.95 | about 2 |
| `s`, `r` | 4.45, 4.83 | 4.22, 4.60 | 3.93, 4.33 | about 3 |
| `sb`, `rb` | 3.91, 3.95 | 3.63, 3.65 | 3.08, 3.09 | about 3 |
| `sd`, `rd` | 1.64, 1.67 | 1.60, 1.63 | 1.44, 1.45 | |
| `tail` | 4.87 | 3.19 | 2.37 | |
| `q`, `qb`, inside the cell | 6.38, 6.50 | 5.62, 5.74 | 4.71, 4.84 | about 4 |
| `inp`, `inn`, inside the cell | 4.87, 4.79 | 4.81, 4.73 | 4.66, 4.58 | |

The largest terms named for the third attempt fell as follows: `tail` to `x1` from 1.04 to 0.43 fF, `on1` to `vdd` from 1.45 to 0.97 fF, `s` to `vdd` from 1.65 to 1.44 fF, `q` to `vdd` from 3.67 to 2.59 fF and `on1` to `on2` from 1.08 to 0.87 fF. The mirror pairs agree within 0.13 fF except `s` and `r`, which differ by 0.40 fF. Every coupling of an input to a StrongARM node still has its mirror within 0.05 fF (`inp` to `on1` 0.11 fF against `inn` to `on2` 0.06 fF, `inn` to `on1` 0.17 fF against `inp` to `on2` 0.13 fF). One coupling between the sides has no mirror: `qb` to `r` is 0.11 fF and `q` to `s` is 0.003 fF, because `r` rises through the qb half to reach the q half's keeper.

In the core's tap-1 loop the slicer is 25 ps faster at ss_cold and still decides both ways with no error. The loop still misses its 545 ps by more than 300 ps. `layout-slicer-two-bands.md` traces most of that to the summer, which does not settle before the odd half samples it, and the summer was not changed here.

| Corner and commit | `slicer_ps` at 10 mV | `slicer_ps` at 20 mV | `loop_ps` | `err_at_sample`, mV | ones, zeros, decision errors | CPU s |
|---|---|---|---|---|---|---|
| ss_cold, 962ce98 (two bands, not rerun here) | 469.65 | | 902.35 | 20.9 to 27.6 | 8, 8, 0 | |
| ss_cold, 8df2082 | 444.54 | 417.21 | 870.39 | 15.75 to 20.36 | 8, 8, 0 | 346 |
| ss_hot, 8df2082 | 456.61 | 436.23 | 885.76 | 23.59 to 28.78 | 8, 8, 0 | 334 |

Cause of what still misses. The wiring of `s` and `r` is mostly outside the StrongARM. With the met3 runs between the bands cut (a scratch layout, not committed), the StrongARM's part of `s` is 1.14 fF and that of `r` 1.27 fF. The latch's part is 2.05 and 2.33 fF, which is mostly the set inverter's 1.6 µm gate bar and the met2 riser through the latch (`s` to the q half's inverter, `r` on to the q half's keeper), and the met3 run adds about 0.7 fF to each. A second attempt moved both met3 runs below the vdd rail and off the clock's bar (not committed). It changed `s` by -0.04 fF and `r` by -0.02 fF and raised `on1` and `on2` by 0.03 to 0.05 fF, most likely because `r` then passed over the precharge devices. Meeting 3 fF needs the set and reset inverters placed over the StrongARM's outputs rather than a shorter route to where they are now.

`q` and `qb` carry more than the schematic in the devices as well as the wiring. Each pull-up is drawn as two separate 4 µm devices, each with its own q strip, so the extracted drain of `q` is 2.32 µm² and 17.16 µm against 1.16 µm² and 8.58 µm in `rx_slicer`, where the two fingers share their drain. Sharing it needs the middle strip to leave on met2 through a via inside the device, because the generator puts one finger's gate contact at each end (see `layout-slicer-two-finger-gate.md`). On `on1` and `on2`, the met2 lines that cross-couple the pair over the axis are 0.29 to 0.35 fF of each net (measured by cutting them in a scratch layout), and about 0.24 fF of the 0.87 fF between the two.

The strips now carry current along their length in li at 12.8 Ω per square, which is 75 Ω per µm of a 0.17 µm strip, and the bench does not see it, because `rx_dfe` is extracted with capacitance only. Estimated by hand for a strip fed evenly and tapped at one point, the input devices' tail strips add about 47 Ω under each input device (they meet the clocked switch only over 1.1 µm of their 4 µm), and the two q strips of each pull-up about 40 to 50 Ω in series with it. These figures are estimates and were not simulated.

Figures in this note: extracted. The per-net wiring of commit 8df2082 is from `signoff extract signoff/rx_dfe.toml rx_dfe` after `make layout`, summing each net's capacitance to ground and to every other net. The figures inside the cell, the couplings, the column of commit 589a1e6, `tail` for commit 8923148 and the scratch layouts come from the cell extracted alone in Magic (`ext2spice cthresh 0`), which gives the same StrongARM figures as the core within 0.01 fF. The other figures of commit 8923148 are those of `layout-slicer-two-bands.md`. DRC and LVS are from `signoff run signoff/rx_dfe.toml --only drc,lvs,pex` on commit 8df2082 (no violation in Magic or KLayout, 920 devices and 76 ports match). The bench figures come from `signoff sim signoff/rx_dfe.toml tap1_loop --corner CORNER` (extracted core, schematic elsewhere) on the commits named in the table.
