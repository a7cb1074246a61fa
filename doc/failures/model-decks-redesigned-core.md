# Trim and aperture decks on the redesigned core

After the summer was redesigned for 560 ohm loads and the slicer made faster, the model's block decks stopped the lane bench at both corners we ran, before the lane itself (`signoff sim signoff/nipe.toml lane --corner C -j 1` on commit 5faa469, ss_hot and tt at once on 2 cores).

| Corner | Deck | Message |
|---|---|---|
| ss_hot | trim thresholds | a threshold at point 2 sits at the end of its search |
| tt | aperture | bisection ended at 28.0 to 33.2 ps |

## Trim thresholds at ss_hot

Commit 5faa469 also made the decks read the summer's load from the core's schematic, so the trim deck's slicers were now driven through 560 ohm instead of 840 ohm. The grid points search 3 mV and 12 % either side of the corner's thresholds. At ss_hot the corner (1.71 V, 125 °C) gave 130.5 mV at code -32, and point 2 (1.71 V, -40 °C) ran into the end of its search at -149.2 mV, at least 14 % further out. On the earlier slicer behind 840 ohm the same points gave 138.5 and 153.6 mV (11 %), inside the span (run on commit af85b8b). Both the source resistance and the slicer changed between the two runs, and we did not separate their shares.

Fix (commit 2cafadd): the grid points search 20 % either side, in seven steps instead of six, so the resolution stays near 0.5 mV at code ±32. With this point 2 gave -148.96 mV and point 3 (1.89 V, -40 °C) -149.41 mV, and the deck took 42.0 and 46.5 CPU s in two runs at ss_hot, against 44.6 CPU s on commit af85b8b.

## Aperture at tt

The deck bisects the sampling instant in seven trials over ±150 ps, which gives a 2.3 ps bracket when every step lands on its target. A pause lands at the first time point past its target, up to one time step late, and a late step that the slicer still catches shrinks the bracket by less than half. On the faster slicer at tt this left 5.2 ps, over the 5 ps that the bench accepts.

Fix (commit 2cafadd): nine trials. The deck then gave 30.1 ps at tt and 45.1 ps at ss_hot, in 66.5 and 61.3 to 65.0 CPU s, against 52.8 CPU s for seven trials at ss_hot on commit af85b8b.

Figures in this note: the two runs above, their deck logs, and the lane benches at ss_hot and tt on commit 2cafadd, twice at each corner because the first pair's lane transients were ended by a signal from outside the bench (extracted core, schematic trim DAC and slicers).
