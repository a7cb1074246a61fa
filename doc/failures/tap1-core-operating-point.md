# Operating points of the DFE core hold no tap-1 decision

On `rx_dfe` each summer's tap-1 decision is the other half's SR latch. With the data clocks low, an operating point has nothing to choose a state, so gmin stepping leaves both latches at their balance point (0.828 V on `dq_o` and `dqb_o` at tt), with both steering devices of each tap-1 pair half on. The AC run around that point read the summer's gain as -0.787 dB against -0.542 dB with the decision held: the output couples through the steering devices' gate capacitance into a latch that has gain at mid-rail. At tap-1 code 0 the gain was right but the bandwidth read 4 % high. The core's supply current also carried the fan-out buffers' crossover current.

Holding a slicer in evaluation did not help. A latched StrongARM has a balanced DC solution for any input, because once latched its input pair carries no current. With the odd slicer evaluating and trimmed to 63 codes, gmin stepping landed on that balance at ss_cold (0.953 V on both latch outputs) and on a half-set latch at ff_hot (`dqb_o` at 0.26 V), while tt happened to come out firm. A DC sweep that raised the clock with 55 mV at the input stayed on the balanced branch (0.834 and 0.834 V on the StrongARM outputs), and 77 operating points with both slicers evaluating and trimmed gave 5 wrong decisions at tt. Those points had also suggested that a positive trim code favours a one. It raises the threshold, as `doc/interfaces.md` says.

Fix: `tap1` sets the decisions by clocking the data slicers once and holding the clocks low (R19), in a transient (see `tap1-code-step-settling.md`). For its AC run alone it holds the four tap-1 wires inside the core through 100 ohm, as the earlier bench held its decision pins, and opens the holds before the transient. The gain and bandwidth then agree with the core's own parts, two `rx_summer` and their slicers with ideal decisions: the same gain to five digits and 7.0841 against 7.0848 GHz at tt. A bandwidth from the transient's step response (the Fourier transform of the output's increments) read 7.17 to 7.19 GHz, 0.6 % more gain at 7 GHz than AC even with 0.5 ps steps. The same method matches an RC pole to 0.006 %, so the difference lies between the models' transient and AC behaviour, and the bench keeps the AC run.

The holds and the settling measurement reach the latch outputs by name (`xdfe.dq_e`, `xdfe.dqb_e`, `xdfe.dq_o`, `xdfe.dqb_o`), as the lane deck does, so the extracted core must keep these four names.

Figures in this note: schematic, copies of `benches/tap1.sp` under change, run with `signoff sim` on the block netlists of commit 7175b7f at tt, ss_cold and ff_hot while the bench was written; those runs' logs were not kept.
