# The tap-1 bench's transient did not halve with shorter holds

Almost all of a `tap1` run is its one gear transient. On the schematic at ss_cold, before any change, loading and expanding the deck took about 7 s, the operating point 0.7 s, the AC run 2 s and the transient 100 s, with 2454 time points and 9842 Newton iterations. Device evaluation took 75 s of the 100.

We expected most of the points to sit in the 1 us holds, but they sit right after each code edge. At the end of the 1 ns edge, ngspice restarts at a tenth of its last step (about 37 ps) and can at most double the step from there. A window therefore needs about 13 doublings to reach its end, and it costs about 17 time points whether it lasts 200 ns or 1 us. The windows where the clocks pulse take 85 to 200 points each.

| Deck | Time points | Rejected | Iterations | `step_max_mv` | `settle_ps` |
|---|---|---|---|---|---|
| 1 us holds (before) | 2454 | 222 | 9842 | 6.582672 | 115.38 |
| 200 ns holds | 2274 | 225 | 9405 | 6.582653 | 114.39 |
| 200 ns holds, codes ramped over 20 ns | 1885 | 352 | 9514 | 6.582648 | 114.40 |
| 200 ns holds, fine grid over 500 ps instead of 800 ps (kept) | 2143 | 225 | 9144 | 6.582653 | 114.39 |
| the same with `bypass=1` | 2151 | 230 | 9309 | 6.619497 | 122.29 |

The shorter holds moved every reading by less than 0.001 mV (98.40657 against 98.40598 mV for the range) and the settling time by 1 ps. Ramping the codes over 20 ns, except in the windows where the clocks pulse, cut the points by a sixth, but each point inside a ramp needed more iterations and more steps were rejected, so nothing was saved. Device bypass cut the device evaluation time by a third, but it moved the largest step by 0.037 mV and the settling time by 8 ps, so it was not kept either.

What the bench keeps is the 200 ns holds and the shorter fine grid on the corner runs. The mismatch row selects `sweep_only`, so its runs stop after window 63 and skip the AC run. The 62 sweep windows are the part every run needs, and at about 17 points a window, of about four iterations each, they are the floor.

Figures in this note: schematic at ss_cold, the deck as `signoff sim` wrote it for commit 707ce50 (the before run of runs U in the lane CPU note) and for each change, run in ngspice on one core beside other simulations, with ngspice's `rusage` after the transient. The figures of the 20 ns ramps are from a `signoff sim` run of that deck, whose log is not kept.
