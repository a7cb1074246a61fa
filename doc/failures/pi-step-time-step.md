# The interpolator step bench would not take a coarser time step

`pi_step` spends its CPU in its twelve transients. The operating point takes about 0.4 s and the deck about 3 s to load, so every saving has to come from the transient's 67.45 ns, whose length the measurement sets: 6 ns of start-up and 16 toggles of 3 1/16 clocks each. Every rising edge of the data clock after the first toggle is measured, so no stretch of the run can take a coarser step. The cost is a matter of time points and Newton iterations, and we compared the settings on the same transient (transition 0, skew -150 ps, ss_cold) run alone from the bench's own deck.

| Setting | Time points | Rejected | Iterations | Edge times against the bench, ps | `edge_move_max_ps` of this transient |
|---|---|---|---|---|---|
| 20 ps limit, PWL clock lines (the bench before) | 5047 | 58 | 19941 | reference | 9.98 |
| 40 ps limit | 3975 | 482 | 18849 | -0.6 to +3.4 | 6.81 |
| 20 ps, `trtol=14` | 4984 | 0 | 19580 | within 0.1 | 9.96 |
| 20 ps, `bypass=1` | 5084 | 63 | 20158 | +0.6 to +2.1 | 10.21 |
| 20 ps, clock lines as B sources (kept) | 3598 | 1 | 15533 | -0.4 to +1.0 | 10.29 |
| 30 ps, clock lines as B sources | 2739 | 444 | 14864 | -0.9 to +4.2 | 9.84 |

With PWL clock lines, the run averaged 13.4 ps a step under a 20 ps limit. Each of the eight PWL corners a period is a breakpoint, where ngspice cuts the step to a tenth of the gap and then doubles it back. Folding time into one period inside a B source gives the same waveform without breakpoints, and the step then sits near its limit (18.7 ps on average). That saved 22 % of the iterations and moved the edges by at most 1 ps, which is what the bench keeps.

The other settings did not pay. A larger step limit moves the edges by up to 4 ps, because the truncation error control then rejects hundreds of steps around the edges, and it saves only 5 % of the iterations. `trtol=14` leaves the step where the limit puts it. Device bypass saves no iterations and lets the edges drift later as the run goes on.

Figures in this note: schematic, the `pi_step` deck of commit 707ce50 as `signoff sim` wrote it for the before run of runs U in the lane CPU note, changed by hand and run in ngspice on one core beside other simulations, with ngspice's `rusage` after the transient.
