# Clock calibration lost its operating point at ff_cold

The lane bench stopped at ff_cold in the clock calibration with "Transient op failed, timestep too small" and "trouble with node vckqn#branch". The calibration deck went straight to a 200 ns transient operating point with the supplies already up (`optran 1 0 0 1n 200n 0`), which `lane-calibration-op-ss-cold.md` had chosen for ss_cold.

Comparing the deck's clock edges at every corner with three ways in showed a second fault. A plain operating point and a transient operating point whose supplies ramp up over 20 ns gave the same edges within 0.8 ps at tt, ss_cold and ff_hot, and exactly the same at ff_cold. The unramped transient operating point was within 0.8 ps at tt and ff_hot and 2.6 to 4.4 ps early at ss_cold, and at ss_hot all six clock edges came 62 ps early. The lane deck itself starts from a plain operating point, so the model's clock delays at ss_hot were off by about six interpolator codes. All three clocks moved together, which points at the bias they share, but this was not traced further.

Fix: the transient operating point ramps the supplies over its first 20 ns (`optran 1 0 0 1n 200n 20n`), as at power-up. It finished at all five corners in 40 to 51 CPU s, about what the unramped one took.

Figures in this note: schematic, the calibration decks of `signoff sim signoff/nipe.toml lane --corner C` on commit 95a1b4f at each corner, rerun by hand in ngspice with the run's kit header and netlists and only the `optran` line changed.
