# Drift opening at ss_hot with the model's decks on the drawn core

`drift_opening` (at least 25 mV) was already open at ss_hot, where the supply step from 1.71 to 1.89 V at -40 °C moves the clocks by about 130 ps within one word (R29). Moving the tap DC, tap step and aperture decks onto the drawn core, and then correcting the clock calibration (`model-agreement-clock-calibration.md`), moved the figure as follows.

| Model bench at ss_hot (commit) | `drift_opening_mv` | Where | `eye_width_1e15_ui` | `scan_phase_error_codes` |
|---|---|---|---|---|
| decks on the schematic summer and slicers (bbc8039) | 12.6 | 8 words after the step, data PI 51 | 0.456 | 0 |
| decks on the core (d9492ac) | -12.0 | 8 words after the step, data PI 40 | 0.458 | 0 |
| and the clock calibration with its bias started (05f228c) | 15.4 | 8 words after the step, data PI 37 | 0.449 | 1 |
| on the core as redesigned for 560 ohm loads and a faster slicer (df81442) | -10.7 | 8 words after the step, data PI 46 | 0.477 | 1 |

The first three runs had gain 9 and taps 7/3/2 at their least opening, and the last gain 9 and taps 6/2/2. In every run the least opening came at the first word that the run looks at after the step, with no CDR slip and no code at a rail, and the other rows of the bench held.

On the core tap 1 arrives 130 ps later at ss_hot, so a sample that the step has moved early sees less of it, and the core's slower tap update leaves a code change a few nanoseconds to land. Both act against the opening right after the step. One drift run is one path of bang-bang loops, though, and R27 records runs of the same bench that differed by up to 13 mV from changes in the last digits of the blocks file. These runs therefore do not separate the core's share from that spread, and neither the change from -12.0 to 15.4 mV nor the one back to -10.7 mV on the redesigned core is claimed for a single cause. On the redesigned core tap 1 arrives within 16 ps of the schematic summer and slicer at ss_hot (`doc/model.md`, The DFE core in the decks), so the late tap does not explain the last run. The model takes each tap's timing from the corner and not from the grid, so at 1.89 V and -40 °C, where the drawn slicer is faster, it is if anything pessimistic.

The row stays open. The fixes named in R27 and R29 (every word looked at after the step, a clock path that moves less with the supply) are not part of this change and were not tried here.

Figures in this note: `signoff sim signoff/nipe.toml model --corner ss_hot` on the four commits (blocks on the extracted core, figures from the model), one run each, on 2 cores that they shared with at most one other job.
