# Lane run time and the CI booking

## The lane run

The lane bench (`benches/lane.py`) spends most of its time in one transient of the whole transistor lane, so the run is only as long as its rows need. The deck's operating point is taken with every code already on its wires, so the trim DACs, the tap DACs and the bias start at their loaded values. In a rerun of the tt deck with the trim DAC outputs saved, every DAC's differential output moved by less than 0.1 mV over the first 30 ns, and the VGA and summer common modes settled within 2.5 ns. The trim DAC's 90 ns settling at ss_cold belongs to a code change, which the lane run never makes.

What does need a wait is the channel. Before the first bit, the bench driver holds that bit's level as if the same bit had been sent forever, and the backplane's long tail remembers that level for tens of bits. In run R at tt, a bit's margin at the summer and the margin of the same PRBS7 bit one period (127 bits) later differ by up to 69 mV over the first ten bits, 31 mV up to bit 40, 9 mV up to bit 60, 5.5 mV up to bit 90 and 2.1 mV after that. The summer eye over 140 bits from bit 16 is 198.8 mVppd, 2.6 % under the 204.1 mVppd from bit 60, and from bit 8 it is 184.5 mVppd, so 16 bits is where the wait stops paying. The model pads its bit stream with the same level, so it sees the same effect (216.0 against 220.1 mVppd).

| Part of the run | Length | Reason |
|---|---|---|
| power-on pin held low | 2 ns | the divider leaves reset on a running data clock (R1) |
| settling | 16 bits | the channel's memory of the level held before the first bit |
| compared bits | 127 bits | `prbs_bits` |
| byte boundary | 8 bits | the deserialiser's boundary can fall anywhere in a byte (R10) |
| bits in flight at the end | 18 bits | about 7.3 ns through the channel and 3.5 ns from the pads to the byte load, with one bit to spare |
| whole run | 169 bits, 108.9 ns | was 250 bits, 159.5 ns |

The driver still starts at 2 ns, because the block measurements and the model take their time origin from it. The word clock's first rising edge comes about 3 ns after the power-on pin is released (4.83 ns at tt and 4.91 ns at ss_cold in runs N), so a run that lasts ten words after the release shows at least the 10 edges that `lane_word_clock` asks for, and `lane_stop_ps` refuses a shorter one. The runs show 11. The word-format check now covers 15 loads (720 bits) where it covered 25.

## Solver settings

Every lane figure on this page is from the lane with the extracted DFE core and the other blocks on their schematics, and the model's eyes are from the model. The settings were compared on the lane deck that run R wrote, rerun by hand in ngspice from the run's own kit header and netlists with only its `.options` and `tran` lines changed. Each short run stops at 30 ns and prints ngspice's transient time and Newton iteration count at 8 ns and at the end, so the table gives the cost from 8 to 30 ns (35.2 bits), after the operating point. Two settings then ran the whole 250 bits side by side, and their waveforms went through the bench's own report code with run R's codes and block measurements.

CPU time on this machine moves with the load that other simulations put on it. The same deck took 76.5 s to reach 8 ns in run B and 61.7 s in another run. The iteration count does not move with the load, so it is the fairer measure of the work. Runs A, B and C ran while run R was still going, at a load of about 6 on the 8 cores, and E and F ran together later at about 4.5, which is most of why their CPU figures look so much lower. Each short run made 44 data, 45 edge and 44 error decisions.

| Setting | Run | Iterations a bit | CPU s a bit | Decisions differing, data / edge / error | Summer eye, mVppd | Width, UI |
|---|---|---|---|---|---|---|
| 10 ps step, default tolerances (before) | A, short | 316.8 | 10.43 | reference | | |
| same | R, whole run | | 9.35 | reference | 204.1 | 0.823 |
| 20 ps step | B, short | 235.7 | 7.22 | 0 / 0 / 0 | | |
| 40 ps step | C, short | 240.2 | 6.85 | 0 / 0 / 0 | | |
| 20 ps step, gear integration | D, short | 316.0 | 8.19 | 0 / 0 / 0 | | |
| 20 ps step, `reltol=2e-3` | E, short | 222.1 | 4.64 | 0 / 0 / 0 | | |
| 20 ps step, `trtol=14` | F, short | 226.1 | 4.89 | 0 / 0 / 0 | | |
| 20 ps step | B, whole run | 233.2 | 6.40 | 0 / 0 / 5 of 251 | 202.6 | 0.823 |
| 20 ps step, `reltol=2e-3 trtol=14` | H, whole run | 219.5 | 6.01 | 0 / 0 / 4 of 251 | 202.3 | 0.823 |
| 20 ps step, `trtol=14` (chosen) | F, whole run | 223.3 | 6.18 | 0 / 0 / 4 of 251 | 202.4 | 0.823 |

Past 20 ps the step is set by the truncation-error control and not by the limit, so 40 ps saves nothing. A larger `reltol` or `trtol` loosens the same truncation-error bound, and both gave the same 2434 time points with about 5 % fewer iterations. Together they saved another 6 % of CPU over the whole run (H against B, side by side), and `trtol` alone gave the same time points as both with 2 % more iterations than H. Every data and edge decision stayed the same in the three whole runs, and the eye moved by 0.7 to 0.9 %.

The error slicers' decisions are the exception. Four (F and H) or five (B) of 251 changed. In run R the even error slicer's decision turns over between 140.1 and 142.0 mV at the summer (read at the slicer's sampling instant) and the odd one's between 136.7 and 139.6 mV, and every sample that changed sat within 4 mV of that point (136.7 to 144.3 mV) and moved by 0.3 to 0.8 mV between the settings. An error sample that close to dLev decides on the last fraction of a millivolt, so we expect any change of setting to move a few of them, and none of the lane's rows reads them. Strictly, no setting we tried keeps every decision. We first kept H, the fastest of the settings whose data and edge decisions and eye held, but with its `reltol` the lane's operating point at ff_cold failed gmin stepping and met a singular matrix, which fails the bench (`doc/failures/lane-op-ff-cold-reltol.md`). So the lane keeps the default `reltol` and only `trtol=14` (run F, whole), which costs about 2 % more than H, and `LANE_STEP_PS` and `LANE_OPTIONS` in `benches/lanedecks.py` carry it.

The slow corner has the least margin, so run K reran the ss_cold deck of run N (setting H) with the setting from before this change (10 ps step, default tolerances) over the same 169 bits. The chosen setting's eye is 1.2 % lower (215.5 against 218.2 mVppd, 0.779 against 0.780 UI), every data decision is the same, and 1 edge and 3 error decisions of 170 differ. The edge sample that changed falls on a crossing, where the VGA output passes through zero at about the slicer's sampling instant, falling by half a millivolt a picosecond. The three error samples sat at 150.7 to 153.5 mV, within 2 mV of where the even error slicer's decision turns over in run K (about 151.5 mV). The rows gave the same figures in both runs, apart from the eye and the model agreement (8.3 % with the old setting).

## Lane on the new run

Runs N are `signoff sim signoff/nipe.toml lane --corner C -j 1` on commit 5420683, at tt and ss_cold at once on two cores, with the extracted DFE core and the other blocks on their schematics. They ran with setting H, before the lane went back to the default `reltol`, so with F their transient should cost about 2 % more. The earlier figures are run R (tt, commit bbc8039, the same design) and run E3 of `doc/datasheet.md` (ss_cold).

| Lane bench | tt, run N | tt, run R | ss_cold, run N | ss_cold, run E3 | Limit |
|---|---|---|---|---|---|
| bit errors after alignment, of bits compared | 0 of 132 | 0 of 172 | 0 of 132 | 0 of 172 | 0, at least 127 bits |
| word bits checked, mismatches | 720, 0 | 1200, 0 | 720, 0 | 1200, 0 | 0 |
| word-clock edges after the power-on pin | 11 | 16 | 11 | 16 | at least 10 |
| summer eye height, worse half, mVppd | 196.1 | 204.1 | 215.5 | 223.5 | at least 70 at the slow corners |
| summer eye width, UI | 0.827 | 0.823 | 0.779 | 0.789 | at least 0.35 at the slow corners |
| summer eye of the model, same bits and codes, mVppd (model) | 216.0 | 220.1 | 236.2 | 240.3 | |
| model against the lane, eye height, % | 10.1 | 7.9 | 9.6 | 7.5 | at most 20 |
| error slicer at its loaded code, trim steps | 0.14 | 0.14 | 0.06 | 0.06 | at most 1 |
| energy of the whole IP, pJ/bit | 12.32 | 12.29 | 10.55 | 10.53 | |
| CPU s a bit, lane transient | 6.66 | 9.35 | 6.46 | 9.24 | |
| CPU s, whole lane bench | 1432 | 2652 | 1420 | 2624 | under 1500 |
| of which block decks and training | 293 | 298 | 317 | | |

Every row holds at both corners, within the 1500 CPU s (about 1450 with F). The eye is 3.9 % lower at tt and 3.6 % lower at ss_cold, of which about 2.6 % is the shorter settling and 1 % the solver setting. The model's eye falls less than the lane's, so the model agreement rises by about 2 points, of which the settling alone gives 0.8 at tt (8.7 % on run R's own waveforms from bit 16). The fast corners ran too. At ff_hot (commit c26c736, setting H) every row held, with 0 errors in 131 bits, 11 word-clock edges, no word bit of 720 wrong, a 203.3 mVppd eye of 0.869 UI (209.5 mVppd in run E3), the model 10.7 % above it, and 1432.9 CPU s. At ff_cold setting H failed as above after 1748 CPU s. With F (commit 8d467f4) every row held at ff_cold, with 0 errors in 131 bits, 11 edges, no word bit of 720 wrong, a 180.8 mVppd eye of 0.825 UI (185.5 mVppd in run E3) and the model 8.0 % above it, but the bench took 1688.5 CPU s, over the 1500. Its block decks cost 429 CPU s there against about 300 at the other corners, most of it in the retiming and AC decks' gmin-stepped operating points (`model_bench_cpu` in `signoff/pending`), and its transient 7.61 CPU s a bit. ss_hot was not run. The lane's `minutes` is now 60, a little over twice the ff_cold run (28 minutes of wall time).

## The tap-1 and interpolator-step benches

Both benches spend nearly all of their CPU in transients, so we counted time points and Newton iterations with ngspice's `rusage` before changing anything (the failure notes "The tap-1 bench's transient did not halve with shorter holds" and "The interpolator step bench would not take a coarser time step" have the counts). A `tap1` run on the schematic at ss_cold spent about 7 s loading the deck, 0.7 s in the operating point, 2 s in the AC run and 100 s in its transient. Each code window there costs about 17 time points, because ngspice restarts at about 37 ps after every code edge and at most doubles its step, and the windows where the clocks pulse cost 85 to 200 points each. A `pi_step` transient is 67.45 ns long, and the measurement fixes that length. The step sat at 13.4 ps on average under its 20 ps limit, because the eight corners a period of the PWL clock lines are breakpoints.

The changes are these:

- `tap1` holds each code for 200 ns instead of 1 us, which moved no reading by more than 0.001 mV.
- The fine time grid after each timed clock edge of `tap1` covers 500 ps instead of 800 ps. The summer is within a LSB of its final value about 300 ps after the edge.
- `tap1_step_mismatch` sets `sweep_only = 1`, so its 20 runs stop after the tap-1 sweeps (window 63) and skip the AC run, taps 2 and 3, the large-signal gain and the settling part. They print only the tap-1 figures and the decisions.
- The quadrature clock lines of `pi_step` are B sources that fold time into one period, so they carry the same waveform without breakpoints and the step stays near its limit. This saved 22 % of the iterations of one transient.

Runs U are `signoff sim signoff/nipe.toml BENCH --corner C --samples 0 -j 1`, with `--schematic` for `tap1` so that both sides use the same netlist while the core's layout was being redrawn. `pi_step` uses no drawn block. The mismatch runs are the same at ff_hot with `--samples 3`. Before is commit 707ce50 and after is commit 34810e5, and every figure is from the schematic. CPU s is the user time of the whole command, signoff's own work included, on the shared 8-core machine with at most two of these runs at once.

| Run | CPU s before | CPU s after | Figures before | Figures after |
|---|---|---|---|---|
| `tap1`, ss_cold | 107.1 | 82.3 | range 98.40657 mV, largest step 6.582672 mV, 0 steps not rising, settling 115.38 ps | 98.40598 mV, 6.582653 mV, 0, 114.39 ps |
| `tap1`, ff_hot | 117.2 | 93.3 | 102.8988 mV, 6.875443 mV, 0, 104.09 ps | 102.8978 mV, 6.875474 mV, 0, 102.91 ps |
| `tap1`, ff_hot and 3 mismatch samples | 459.7 | 293.3 | samples 7.159591, 7.032702, 7.091867 mV | 7.158879, 7.032715, 7.091873 mV |
| `pi_step`, ss_cold | 797.0 | 555.0 | largest edge move 21.14 ps, 0 miscounts, code steps 10.33 to 13.37 ps | 21.14 ps, 0, 10.32 to 13.39 ps |
| `pi_step`, ff_cold | 953.7 | 689.8 | 10.57 ps, 0, 9.05 to 10.91 ps | 11.37 ps, 0, 8.74 to 11.18 ps |

The other figures that `tap1` prints (gain, bandwidth, taps 2 and 3, common mode, supply current) are the same to the printed digits at both corners. The settling time is about 1 ps shorter since the holds changed, and no row reads it. With the corner run's own cost taken off the mismatch runs (117 s before, 93 s after), a mismatch sample costs about 67 CPU s against 114 s before, and a corner run costs about 78 % of what it did. Part of that is load, because the transient's iteration count fell by only 7 % (9144 against 9842 at ss_cold). The edges that `pi_step`'s figures use moved by -0.6 to +1.2 ps at both corners, which is about the spread we saw between solver settings. At ff_cold the largest edge move rose by 0.8 ps, which is 3 % of its 28 ps margin.

Neither bench reached half. What is left of `tap1` is the 62 sweep windows and the two windows where the decisions are set, and every run needs them. `pi_step` sits at its step limit, and a larger limit moved the edges by up to 4 ps. In transition 2 at ff_cold, the first word-clock edge falls within 1 ps of the 4 ns where the divider check starts, so in run U before it was found 10 ns later and after it was found at 3.999 ns. The divider check covers one period more or less there, and it counted no miscount either way. In the same way, the first edge after the start of an edge search (`e0a`) lies within 10 ps of that start in some toggles at ss_cold, so it moved by 2 to 4 ps or by a whole clock between the runs. The bench takes the last edge before the toggle from `e0a` and `e0b`, which was the same edge in both runs, so no figure moved with it.

`pi_step`'s `minutes` is now 30, over twice its slowest run (11.6 minutes of wall time at ff_cold). `tap1` keeps 8, four times its slowest schematic run, because the extracted core costs about twice as much.

## CI booking

`make test` builds the GDS, runs pytest and then both configurations at once. signoff starts a configuration's runs in the order of its rows, as many at once as `-j`, and plants its faults only after every row has run. The table books every run in CPU seconds.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Runs | CPU min | Source |
|---|---|---|---|---|---|---|---|---|
| `lane` | 1615 | 1676 | 1626 | 2937 | 1708 | 5 | 160 | run S2 (CI on commit d72041b) on the redesigned extracted core; ff_cold from run F2 (commit 0c1042a), whose operating point takes the bounded transient after gmin and source stepping fail |
| `model` | 596 | 671 | 643 | 837 | 754 | 5 | 58 | run S2, with the tap, timing and aperture decks on the redesigned extracted core |
| `model` under the trim-sign fault | 281 | 302 | 289 | 385 | 352 | 5 | 27 | 281 s at tt (run F of `doc/modelbench.md`), the other corners scaled as run M |
| `model` under the CDR fault | 449 | 482 | 461 | 616 | 562 | 5 | 43 | 449 s at tt (run B2, below), the other corners scaled as run M |
| `tap1` | 164 | 150 | 168 | 162 | 169 | 5 | 14 | run T, scaled by runs U (0.77 at ss_cold, 0.80 at ff_hot, 0.78 elsewhere) |
| `tap1`, 20 mismatch samples | | | | | 124 each | 20 | 41 | run T's ff_hot figure, scaled by the samples of runs U (67 against 114 CPU s) |
| `slicer`, nominal and 20 samples at tt | 47 each | 47 | 47 | 47 | 47 | 25 | 20 | run B3, 984 s for the 21 runs at tt |
| `pi` | | 287 | 287 | | | 2 | 10 | run B4 at ss_cold |
| `pi_step` | | 643 | 643 | 668 | 668 | 4 | 44 | run B1 at ss_cold, scaled by runs U (0.70 at ss_cold, 0.72 at ff_cold); the hot corners as the cold ones |
| `retime` | | 390 | 390 | 390 | 390 | 4 | 26 | 6 to 7 minutes a corner (runs D and X2 of `doc/datasheet.md`) |
| `logic` | 48 | | | | | 1 | 1 | run L2 |
| `rx_dfe`: DRC, LVS and extraction | 31 | | | | | 1 | 0.5 | about 31 s (`doc/layout.md`) |
| `rx_dfe`: `tap1_loop` | | 302 | 304 | | | 2 | 10 | run P5 of `doc/layout.md` |
| `rx_dfe`: layout fault (LVS) | 15 | | | | | 1 | 0.3 | estimated from the LVS above |
| pytest, `make layout` | 90 | | | | | | 1.5 | run B5, 83 s of wall time, and about 7 s |

Runs B1 to B5 are booking runs on commit 1f14fd4: `signoff sim signoff/nipe.toml pi_step --corner ss_cold -j 1` (924 CPU s), `model --corner tt` in a copy of the project with `tests/faults/cdr_votes_swapped.patch` applied (449 CPU s as the bench printed it, 466 s in all), `slicer --corner tt` (its nominal run and 20 samples, 984 CPU s), `pi --corner ss_cold` (287 CPU s) and `python3 -m pytest -q` (316 tests, 83 s of wall time). `pi` at its other corner is booked at its ss_cold figure, and `pi_step` as its row says.

In all the two configurations come to about 405 CPU minutes, against 456 before runs U and about 555 with the 250-bit lane. The wall times below were counted with the 456. To turn that into a wall time we played the booked runs through signoff's order (the lane's five corners first, the 20 `tap1` samples near the end, the ten faulted model runs last) on 8 cores shared evenly when more jobs than cores run. The same count gives 85 minutes for the configurations one after the other with the old lane, where the last full CI run took 90, so it reads about 5 % short.

| `make test` on 8 cores | Expected minutes |
|---|---|
| before: 250-bit lane, configurations one after the other | 85 (90 measured on commit d92cdaa) |
| 169-bit lane, one after the other, `-j 8` each | 73 |
| 169-bit lane, at once, `rx_dfe.toml -j 2` beside `nipe.toml -j 6` | 82 |
| 169-bit lane, at once, `-j 1` beside `-j 7` | 74 |
| 169-bit lane, at once, `-j 1` beside `-j 8` (chosen) | 68 |

A split of 2 and 6 leaves two cores idle once the core's configuration has finished, after about 7 minutes, so it is the slowest. With 1 beside 8 the machine runs nine jobs for the first quarter of an hour and none stands idle. Each lane run holds 2.2 to 2.5 GB, so the nine jobs fit in the machine's 23 GB.

## What still holds CI above 45 minutes

The lane alone cannot bring CI to 45 minutes. Even if every core were busy all the time, 405 CPU minutes take 51 minutes on 8 cores, and the faults add a tail because they start only after the last row. The benches that hold it up, and what each would need, are these:

| Bench | CPU min now | What it would need | Expected `make test` alone |
|---|---|---|---|
| the CDR fault, five model runs | 43 | aimed at `logic_bench` (48 s) once that row passes (R31) | 60 min |
| `tap1`, 25 runs | 55 (88 before runs U) | the bench at half its 210 s a run | 63 min |
| `pi_step`, four corners | 44 (62 before runs U) | the bench at half its 924 s a corner | 64 min |
| the trim-sign fault, five model runs | 27 | aimed at a row of a bench of about a minute | 64 min |
| all four together | | | 46 min |
| all four, and the model bench under its 8 minutes at every corner | | | 45 min |

Since the count read about 5 % short against the last CI run, even all of these would land near 47 minutes, so a little more is needed besides, for example from the block decks that the lane and model benches repeat at the fast corners.

The expected minutes in that table were counted before runs U, which took `tap1` and `pi_step` to about 62 % and 70 % of their CPU and were not played through signoff's order again. The 20 `tap1` mismatch samples are still the largest single item after the lane, at 41 CPU minutes, and `tap1_step_mismatch` asks for all 20. The lane's own block decks (about 300 CPU s a corner, 429 at ff_cold) repeat the model bench's decks at the same corners, because benches share no results. The lane transient itself is now about 1100 CPU s a corner, and the settings table above shows that the solver offers little more.
