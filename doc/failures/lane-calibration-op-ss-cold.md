# Clock calibration lost its operating point at ss_cold

The model bench stopped at ss_cold in its whole-lane clock calibration with "singular matrix: check node xlane.cke". The same deck ran at tt in 55 CPU s.

Cause: the calibration starts the bench clocks at their midpoints, so that the clock path settles early (see `lane-pi-table-settling.md`). At ss_cold the lane's operating point then failed by plain iteration, by gmin stepping and by source stepping, which met the singular matrix on the way, and ngspice's transient operating point found it at last. The bench's own log check took any line with "singular matrix" for a failed run. Once that was let through, the run took 138 CPU s, more than half of it in the failed stepping. Starting the clocks 20 mV off their midpoints did not help (156 CPU s, same failures) and left the clock's duty cycle 3 ps off after the settling time.

Fix: the calibration deck goes from a failed first iteration straight to a 200 ns transient operating point (`optran 1 0 0 1n 200n 0`), and it holds the lane's clock paths with every block that they clock, loaded as in `rx_lane`, without the data path (`clock_tree_deck` in `benches/lanedecks.py`). Its delays agree with the whole lane's within 0.2 ps at tt and 0.6 ps at ss_cold, and it took 44 and 45 CPU s. `log_trouble` in `benches/blocks.py` lets a singular matrix pass only when a later line of the same log says that the transient operating point finished, and a test holds the cases that must still fail.

Figures in this note: schematic, the calibration logs of `signoff sim signoff/nipe.toml model --corner ss_cold` and local runs of the same decks with the run's kit header and netlists, one at a time beside other simulations.
