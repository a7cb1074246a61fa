# Clock-path operating point failed at ff_cold

The model bench stopped at ff_cold in its clock-path deck (`clock_tree_deck`) with "Transient op failed, timestep too small" and "initial timepoint: trouble with node vckqn#branch". The same deck had run at tt, ss_cold, ss_hot and ff_hot.

Cause: the deck goes straight from a failed plain iteration to ngspice's transient operating point (see `lane-calibration-op-ss-cold.md`), which switches every source on at its first step. At ff_cold that first step found no solution, so there was no operating point at all.

Fix: where the transient operating point fails that way, `measure_calibration` runs the deck again with the sources ramped over 10 ns inside the same 200 ns (`optran 1 0 0 1n 200n 10n`), as `calibration_ramped`. At ff_cold the ramped deck found its operating point and finished in 58 CPU s. It is not used at the other corners, because the ramp leaves the divider and deserialiser latches in other states and the clock path had not forgotten them by the time the delays are read. Against the plain deck, the ramped one moved the delays by up to 0.53 ps at tt and by 0.4 to 4.4 ps at ss_cold, where the data clock's edges were still moving by about 0.7 ps a period at 5 ns. So a delay read this way carries a few ps of the starting state, which is about a fifth of an interpolator code.

Figures in this note: schematic, the calibration decks of `signoff sim signoff/nipe.toml model --corner CORNER` at ff_cold, tt and ss_cold on commit 1bd6f54, and local runs of the same decks with the ramp added, one or two at a time beside other simulations.
