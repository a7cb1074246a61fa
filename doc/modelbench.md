# Model bench

The model bench runs `rx_logic` from power-on with every loop closed through the model of one corner, the far end live from the first word, and holds what the logic does against the statistical eye of the same lane. It is `benches/modelbench.py`, whose entry point `run(lane, folder, drift=None)` takes the corner's `model.lane.Lane` and a work folder, prints the figures and its CPU time and returns the figures. The logic runs in Icarus under cocotb with the logic bench's library (`logic/tb/`), and the bench's own cases are in `benches/modelcases.py`. Both sessions use 1 mV rms noise, 10 ps rms jitter, seed 1 and the logic bench's slicer offsets (+23.0, -17.5, +31.2, -8.4, +12.7 and -26.3 mV for the data, error and edge slicers, even and odd), so every slicer has to be trimmed. Every figure on this page is from the model.

## Drift run

The logic trains under PRBS31 at +100 ppm and reaches tracking, and the plant then follows the drift path: 512 words more at the corner's own supply and temperature, a temperature ramp to the far end of -40 to 125 °C, a step of the supply to the other end of its 5 %, and a hold. The drift model gives the plant (see below). Until it is there, `StandInDrift` keeps the corner's lane at fixed parameters for the whole run, and `run` refuses the stand-in once `model/drift.py` exists.

The ramp must be long enough that every loop tracks at ten times the rate that the drift needs. The fastest rate of each loop in tracking follows from the logic's default limits:

| Loop | Fastest rate, codes a word | Because |
|---|---|---|
| gain, taps | 0.059 | 128 votes a step, at most 7.5 usable error samples a word (8 of 16, less 16 blanked words in 256) |
| midpoint (data and error trims) | 0.00195 | one step at the end of each pair of 256-word frames |
| edge trims | 0.0078 | 512 votes a step, about 4 transitions a word in each half |
| CDR | 0.25 | a quarter code a word on the proportional path |

How far each loop must go is found by running the reference adaptation (`model.adapt`) on the lane at the start of the path, at the end of the ramp and after the step. The ramp lasts 10 × change / rate words for the loop that needs most, and after the step the run holds for the same measure of the step's changes. Neither is shorter than 1024 words. For example, one code of a data slicer's trim over the ramp needs 5120 words. The bench prints the changes, the rates and the run length. The drift session reads the loop limits back from the registers and fails if they are not the defaults that the length was worked out from.

| Figure | How it is taken |
|---|---|
| `drift_opening_mv` | least estimated opening at 1e-12 at the codes in force, every 8 words from tracking on |
| `drift_codes_at_rail` | gain, three taps and six trims that reached a rail (gain 0 or 15, tap ±15, trim ±63) at any word from power-on; the error slicers' own trims are read through `TRIM_ERROR` every two words |
| `drift_cdr_slips` | bits read twice or skipped, counted by the plant from tracking on |

The logic's PRBS31 checker runs from tracking on, and its error count is printed beside the figures.

### What the bench needs from the drift model

`drift` is pickled into the work folder for the simulator's Python, so its class must be importable there (`model.drift` is).

| Call | Gives |
|---|---|
| `drift.points()` | the lanes at `"train"`, `"ramped"` and `"stepped"`, for the run length |
| `drift.plant(schedule, bits, ppm, noise_mv, jitter_ps, seed)` | the plant; `schedule` holds `settle_words`, `ramp_words` and `hold_words` |
| `plant.word(codes, error_codes)` | the 16 data, edge and error decisions of a word, as the logic bench's plants give them |
| `plant.start_path()` | called once, at the word where the ramp starts, 512 words into tracking |
| `plant.opening_mv(codes)` | the estimated opening at 1e-12 at the codes in force and the present point of the path |
| `plant.slips` | CDR slips so far |

## Eye scan

The scan session trains at 0 ppm, runs 256 words in tracking, then sets `CONTROL` bit 4 so that gain, taps and trims hold while the scan runs. The statistical side is `model/contour.py`. It takes the statistical eye at each scan offset with the data clock held at the trained phase (the mean data phase over those 256 words) and the taps' timing tied to it, while the error sample sits the error path's own offset after it, as `statistical_eye(..., scan_from_ps=...)` does. The ones' distribution at each error sample is read back as quantiles, and the zeros are its mirror image. Each error slicer's threshold for a scan code is its offset plus the trim DAC's shift at its own trim plus the code, so the slicer's residual offset after trim moves the contour in codes.

A point counts 20,000 bits of one half (`SCAN_BITS`). It lies inside the contour at 1e-3 when at most 1e-3 of the ones mismatch (the upper side), of the zeros (the lower side) or, for the left and right edges, of all bits at the code whose level lies nearest 0 mV. The bench measures:

- the left edge in phase on the even half and the right edge on the odd half,
- nine offsets spread over the inside of the predicted contour, each with one side of it, the upper side at the first, third and so on and the lower side at the others, on the even half for the first two, the odd half for the next two, and so on.

Nine sides rather than eighteen keep the scan within its CPU budget.

Each edge is searched through the registers from the statistical contour's own edge on the scanner's whole codes. From an inside start the search steps outward one code, one code again and then doubling, and bisects the bracket. From an outside start it steps inward one code at a time, because past the far side of a narrow contour the rate rises again. A search may take 8 points, and the scan 32 in all with two kept for each edge still to come. An edge lies half a code beyond the last inside code, on both sides of the comparison, so a prediction that is right costs two points and gives a difference of zero.

| Figure | |
|---|---|
| `scan_phase_error_codes` | worse difference of the left and right edges, PI codes |
| `scan_threshold_error_steps` | worst difference of the nine sides, trim steps |
| `scan_bits_per_point` | least bits counted at any point |

An edge that was not bracketed within its points or the range of -24 to +24 offsets (the model refuses error samples from about +29, see `doc/failures/modelbench-scan-range.md`) is only a bound, and its figure is then not printed. When the statistical eye has no contour at all at the trained codes, no point is scanned and no scan figure is printed. In both cases the bench says why and goes on.

`eye_width_1e15_ui` is the width at 1e-15 of the statistical eye at the scan session's trained codes, with the data clock moving.

## Results

Run R is `signoff sim signoff/nipe.toml model --corner CORNER --out build/r2_CORNER` on commit 69d5b80, once at each corner, at most three at a time while other simulations ran (load about 5.5 on 8 cores). Each run measures its own blocks on the schematic and runs both sessions on the model built from them, so every figure below is from the model.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| `drift_opening_mv` | 55.4 | 53.9 | **19.7** | 55.3 | **16.1** | at least 25 |
| `drift_codes_at_rail` | 0 | 0 | 0 | **1** | **1** | 0 |
| `drift_cdr_slips` | 0 | 0 | 0 | 0 | 0 | 0 |
| `scan_phase_error_codes` | 0 | 1 | 0 | 0 | 0 | at most 2 |
| `scan_threshold_error_steps` | 0 | 1 | 1 | 1 | 1 | at most 2 |
| `scan_bits_per_point` | 20,000 | 20,000 | 20,000 | 20,000 | 20,000 | at least 20,000 |
| `eye_width_1e15_ui` | 0.496 | 0.474 | 0.473 | 0.499 | 0.494 | at least 0.3 (stretch) |
| scan points, words in the session | 22, 58,524 | 24, 63,590 | 22, 58,440 | 25, 66,188 | 24, 63,588 | |
| drift words, tracking from word | 14,497, 2694 | 14,305, 2502 | 18,337, 2438 | 14,305, 2502 | 14,377, 2438 | |
| CPU s of the whole bench | 429 | 472 | 432 | 553 | 483 | |

The figures in bold miss their rows. At ss_hot and ff_hot the least opening comes 8 words after the supply step, which moves the data clock by 8 and 29 interpolator codes there, and at ff_cold and ff_hot the gain reached 15; `doc/failures/modelbench-drift-fast-hot-corners.md` has what is known. The PRBS31 checker counted no error in any drift run (188,320 bits at tt, 253,856 at ss_hot, whose hold after the step lasts 5120 words).

Run M is the same command on commit f3a64fe (the trim deck with a clock driver for each slicer, and the plots), five corners at once beside two other simulations on 8 cores. It gave drift openings of 48.1, 54.3, **20.8**, 52.3 and 29.0 mV (tt, ss_cold, ss_hot, ff_cold, ff_hot), the gain at its top code at ff_cold (word 13,847) and ff_hot (word 961, during start-up), no slip, scan phase differences of 0 and threshold differences of 1 step at every corner with 20,000 bits a point, eye widths at 1e-15 of 0.473 to 0.510 UI, and 442, 475, 454, 607 and 554 CPU s. Its plots at tt are `doc/plots/scan_tt.png`, with every scanned edge against its prediction, and `doc/plots/eye_contours_tt.png` (model).

The runs are not repeatable to the bit: ngspice gives slightly different figures from one run to the next (AC responses in the eleventh digit, a trim threshold by one step of its search), and the logic's path through the drift run then differs. At tt and ss_cold the least opening was 50.9 and 62.6 mV on commit 95a1b4f, 47.7 and 50.4 mV on commit 1bd6f54 and 55.4 and 53.9 mV in run R, although the sessions of all three give the same numbers on the same blocks.

At tt the scan trained to gain 10, taps 6/2/2 and data PI code 11, with the error slicers' trims at -7 and +2. The contour at 1e-3, with each edge as a position between whole codes (the search start from the statistical eye at the trained phase, the prediction with the data clock spread as the points counted it):

| Side, half | Offset | Start | Predicted | Measured | Difference | Data clock while counted, ps |
|---|---|---|---|---|---|---|
| left edge, even | | -13.5 | -12.5 | -12.5 | 0 | -8.8, 12.4 rms |
| upper, even | -12 | +2.5 | +1.5 | +1.5 | 0 | -8.7, 12.0 rms |
| lower, even | -9 | -6.5 | -5.5 | -5.5 | 0 | -8.8, 12.3 rms |
| upper, odd | -6 | +12.5 | +11.5 | +11.5 | 0 | -7.9, 12.0 rms |
| lower, odd | -4 | -16.5 | -15.5 | -15.5 | 0 | -7.9, 12.3 rms |
| upper, even | -1 | +19.5 | +19.5 | +19.5 | 0 | -8.6, 12.3 rms |
| lower, even | +2 | -16.5 | -16.5 | -16.5 | 0 | -8.1, 12.4 rms |
| upper, odd | +4 | +14.5 | +14.5 | +14.5 | 0 | -9.1, 12.3 rms |
| lower, odd | +7 | -11.5 | -10.5 | -10.5 | 0 | -7.9, 12.2 rms |
| upper, even | +10 | +4.5 | +3.5 | +3.5 | 0 | -8.4, 12.5 rms |
| right edge, odd | | +11.5 | +11.5 | +11.5 | 0 | -8.7, 12.5 rms |

### Trim DAC with its sign inverted

Run F is the same command at tt on commit 69d5b80 with `tests/faults/trim_sign_inverted.patch` applied to a copy of the repository. The trim deck measured the falling table (+148.2 mV at code -32, -148.0 mV at +32), every trim ran to its rail by word 321, the gain to 0 and all three taps to their rails, and the logic raised all ten fault flags. The bench printed `drift_codes_at_rail = 10`, `drift_opening_mv = -1350.4`, `drift_cdr_slips = 388` and `eye_width_1e15_ui = 0`, said that the statistical eye had no contour at the trained codes, printed no scan figure and finished normally after 281 CPU s.

### Run M1

Run M1 was `python3 benches/modelbench.py` on commit 3e31569, with `tests/cases/blocks_tt.json` and the stand-in (no drift). Model.

| Figure | Run M1 | Limit |
|---|---|---|
| `drift_opening_mv` | 72.2 | at least 25 |
| `drift_codes_at_rail` | 0 | 0 |
| `drift_cdr_slips` | 0 | 0 |
| `scan_phase_error_codes` | 1.0 | at most 2 |
| `scan_threshold_error_steps` | 2.0 | at most 2 |
| `scan_bits_per_point` | 20,000 | at least 20,000 |
| `eye_width_1e15_ui` | 0.492 | at least 0.3 (stretch) |

The drift run reached tracking at word 2438 and ran 5025 words with no fault flag. The PRBS31 checker counted no error in 40,864 bits. Gain stayed at 9 to 10 and the taps within one code.

The scan trained to gain 9, taps 5/3/2 and data PI code 10, with the error slicers' trims at -8 and +3. The contour at 1e-3 (edges as positions between whole codes, the statistical level at the crossing in mV):

| Side, half | Offset | Error sample, ps from the cursor | Statistical, mV | Predicted, code | Measured, code | Difference |
|---|---|---|---|---|---|---|
| left edge, even | | | | -13.5 | -12.5 | 1 |
| upper, even | -12 | -262 | +8.2 | +2.5 | +2.5 | 0 |
| lower, even | -9 | -220 | -25.0 | -6.5 | -5.5 | 1 |
| upper, odd | -6 | -158 | +48.6 | +11.5 | +10.5 | 1 |
| lower, odd | -4 | -106 | -66.0 | -17.5 | -16.5 | 1 |
| upper, even | -1 | -35 | +80.0 | +20.5 | +19.5 | 1 |
| lower, even | +2 | +20 | -71.5 | -17.5 | -17.5 | 0 |
| upper, odd | +4 | +51 | +62.4 | +14.5 | +14.5 | 0 |
| lower, odd | +7 | +93 | -47.0 | -12.5 | -12.5 | 0 |
| upper, even | +10 | +156 | +19.9 | +5.5 | +3.5 | 2 |
| right edge, odd | | | | +11.5 | +11.5 | 0 |

Where the two differ, the measured contour lies inside the statistical one. The CDR kept the data clock at -13.9 ps from the cursor with 11.8 ps rms of wander while the points were counted, against the trained -12.0 ps, and that wander adds to the 10 ps of jitter that the statistical eye assumes. Taken with the measured mean phase and 15.4 ps of jitter (10 and 11.8 ps in quadrature), the same statistical contour lies within 1 code of every measured edge, and 8 of the 11 match exactly (a separate run of `model/contour.py` on run M1's codes and results, not part of the bench). A point at the edge also counts only about ten mismatches at 1e-3 of the 10,000 ones or zeros, so one code either way is within the count's own spread.

With the trim DAC's sign inverted in the blocks file (`trim_mv_per_code` = -4, a local run on the same commit), every trim ran to its rail, the bench printed `drift_codes_at_rail = 10` and `drift_opening_mv = -1286.8` with all ten fault flags, said that the statistical eye had no contour at the trained codes, printed no scan figure, and exited 0 after 63 CPU s.

## Cost

The bench runs on every model-row fault at all five corners, so it is budgeted at 8 CPU minutes a corner, aimed at 7 so that a loaded machine stays inside. Run R (CPU s, load about 5.5 on 8 cores):

| Part | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| block decks | 249 | 266 | 234 | 348 | 277 |
| run length (three reference adaptations) | 5.3 | 5.3 | 5.9 | 5.5 | 4.2 |
| scan session | 112.8 | 127.1 | 110.5 | 121.6 | 131.2 |
| of which the model's sample path | 50.4 | 55.8 | 49.4 | 54.1 | 61.1 |
| scan prediction and eye width | 6.8 | 9.7 | 9.0 | 8.1 | 9.6 |
| drift session | 51.2 | 59.8 | 69.7 | 67.2 | 57.6 |
| of which the plant | 18.2 | 17.8 | 24.0 | 18.4 | 16.5 |
| of which its openings (eyes) | 13.4 (101) | 22.4 (169) | 19.7 (135) | 28.5 (201) | 23.8 (212) |
| whole bench | 429 | 472 | 432 | 553 | 483 |

The bench stays under 8 minutes at tt, ss_cold and ss_hot and misses it at ff_cold (9.2 minutes) and, by 3 s, at ff_hot. At the fast corners the block decks cost most: their operating points need long gmin stepping, and the retiming deck's four at ff_cold alone take about 40 CPU s (`doc/model.md`, measurement cost). On commit 95a1b4f the same bench took 514 CPU s at tt and 553 at ss_cold, with 290 and 318 s of decks, 149 and 152 s of scan session and 58 and 63 s of drift session.

A scan word costs 0.86 CPU ms in the model's sample path at tt, against 1.24 ms on commit 95a1b4f for the same 58,524 words, and the session 1.93 ms in all against 2.55 ms. The path now draws its noise and jitter for a word in one call, keeps the folded noise tables, feedback kernels and gather layout until the lane or the codes change, and skips the trim DAC's settling once every DAC has settled on unchanged targets. Its decisions are the same to the bit as before (3000 words at tt and 2000 at ss_cold of scripted, changing codes through the scan plant and the drift plant, with openings, on both versions). The word loop decodes each distinct vector of wires once. Icarus itself takes about 0.8 ms a word, most of the rest (the scan session of commit 95a1b4f at tt, run again under Python's profiler, spent 51 of its 175 CPU s outside Python).

### Run M1

Run M1 took 208 CPU s: 177 s for the scan session (23 points, 61,122 words, of which the statistical contour took about 5 s), 29 s for the drift session (5025 words, with the stand-in's statistical eyes for the opening), 2.6 s for the eye width and 0.1 s for the Icarus build. The word loop costs about 2.7 CPU ms a word. The model's sample path is 1.3 to 1.6 ms of it, and the logic with cocotb the rest; `doc/failures/modelbench-word-loop-cost.md` records how it got there. Verilator saved about 0.9 ms a word over 3000 words of tracking but took 38 to 51 CPU s to build, which a bench that keeps no build between corners pays every time. The machine was shared, and three runs of the same scan points on the day's commits took 208 to 239 CPU s.
