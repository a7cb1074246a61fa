# Lane transient lost at its last line on the drawn core

The first lane runs on the extracted DFE core (ss_cold and ss_hot, commit 755e14e) measured the blocks, trained the logic and ran the whole 250-bit transient, about 35 CPU minutes each, and then failed at the deck's last line: `Error: no such vector xlane.dq_e`, so no waveform was written.

Cause: the lane deck saves each slicer's latch output to read its own decisions. The data slicers' outputs were nets of `rx_lane` before, and are now inside `rx_dfe`, so their names gained the core's instance (`xlane.xdfe.dq_e`). Nothing ran the deck's save list against the new hierarchy before the long transient.

Fix: the deck and the lane script read `xlane.xdfe.dq_e` and `xlane.xdfe.dq_o`. The names were checked on the failed run's own deck cut to a 0.3 ns transient, which wrote every saved vector, before the runs were started again.
