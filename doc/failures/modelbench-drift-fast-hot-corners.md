# Drift run misses its rows at ss_hot, ff_cold and ff_hot

The model bench met every row at tt and ss_cold, but the drift run missed at the other three corners (model, on each run's schematic block measurements, run R of `doc/modelbench.md`):

| Corner | `drift_opening_mv` (at least 25) | `drift_codes_at_rail` (0) | Where |
|---|---|---|---|
| ss_hot | 19.7 | 0 | 8 words after the supply step from 1.71 to 1.89 V at -40 °C |
| ff_cold | 55.3 | 1 | gain at 15, 593 words after the step from 1.89 to 1.71 V at 125 °C |
| ff_hot | 16.1 | 1 | opening 8 words after the step from 1.89 to 1.71 V at -40 °C; gain at 15 at word 960 of the start-up |

No bit slipped, and the PRBS31 checker counted no error at any corner.

Cause, as far as it was traced: the supply step is a single word in the model, and it moves the clocks' delay at once. The reference adaptation puts the data interpolator 8 codes away after the step at ss_hot and 29 codes away at ff_hot, against 1 at tt and 3 at ff_cold, so for the first words after the step the data slicers sample well off the eye's centre, and the estimated opening is taken then. At the fast corners the VGA runs near the top of its range: the scan session trained gain 14 of 15 at ff_hot, the start-up reached 15 there, and at ff_cold the gain climbed from 13 to 15 after the step to 1.71 V at 125 °C, where the reference adaptation asked for one code more. Neither the clock path's supply sensitivity nor the VGA's range at hot, fast devices was looked into further.

Fix: none yet. The rows stay unmet at these corners, and the earlier runs at tt and ss_cold alone did not show it. The same three corners also missed in the first run of the bench at all five corners (commit 1bd6f54, whose clock-path deck still started from an unramped transient operating point): 9.7 mV at ss_hot, 16.8 mV and a gain rail at ff_hot, and ff_cold did not finish there.

Run M (commit f3a64fe, the same bench after the trim deck gave each slicer its own clock driver) repeated the misses at ss_hot (20.8 mV, 8 words after the step) and the gain at 15 at ff_cold and ff_hot, while ff_hot's least opening came out at 29.0 mV. Both rows stay open in `signoff/pending`. This note is the first recorded attempt: the cause is located, and the candidate fixes (a clock path whose delay follows the supply less, a faster CDR path for large phase errors, a lower dLev or more VGA gain at the fast corners) are not tried yet.

Figures in this note: model, `signoff sim signoff/nipe.toml model --corner CORNER` on commit 69d5b80 (run R) and on commit 1bd6f54, the words and codes read from each run's drift record (`model/sim/drift/results.json` in its folder).
