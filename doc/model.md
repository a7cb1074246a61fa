# The lane model

The model in `model/` stands in for the receive lane wherever a transistor run would be too slow: the reference adaptation that gives the lane bench its codes, the statistical eye, and the sample-level path that the logic's bench closes its loops through. It is built from the backplane's own parameters (`channel/backplane.param`, the same file the SPICE ladder uses) and from block measurements that `benches/blocks.py` makes at the corner, so every corner gets its own model. Its error rates are estimates at 1 mV rms input noise and 10 ps rms random jitter.

## How it is built

`Lane.from_blocks` takes the blocks file and the channel. The driver's one-UI pulse goes through the channel's pad transfer (with the measured input impedance of `rx_frontend`), the VGA's measured transfer at each of the 16 gain codes and the summer's measured transfer, and an inverse FFT gives the pulse response at the VGA output (edge slicers) and at the summer output (data and error slicers). The DFE subtracts the measured tap weights, each arriving at the measured delay after the clock edge that decided it, with its measured rise. Sampling instants come from the measured interpolator table, shifted onto the delay of the lane's own clock path, plus the slicer's aperture.

## Far-end crosstalk

One aggressor pair runs beside the victim through the backplane. Far-end crosstalk on coupled lines is the time derivative of the aggressor's wave, scaled by the coupled length and by the difference between the inductive and capacitive coupling, and it travels with the aggressor, so it sees the through path's loss. Against the through path the coupling is therefore

    H_fext(f) / H_thru(f) = -K j f / f_ref,   K = 10^(-30/20),  f_ref = 800 MHz

which is exactly 30 dB below the through path at 800 MHz, rises 20 dB a decade, has no DC part and has the sign of an inductively dominated (microstrip-like) coupling (`model.channel.fext_coupling`). The aggressor has its own driver, like the victim's with 3.5 dB de-emphasis, sends its own PRBS31 at the victim's rate (both come from the far end's one clock) and its bits lag the victim's by 0.3 UI (`FEXT_PHASE_UI`). It enters at the pads, so the mute, the VGA and the summer act on it as on the victim.

In the statistical eye the aggressor's pulse samples join the residual ISI as independent cursors. In the sample-level path the aggressor's bits are a second stream added at its own phase (`SamplePath(..., aggressor_bits=...)`). The lane bench's comparison with the transistor lane leaves the aggressor out, because the transistor lane has none.

At tt (model, blocks from the lane bench's final run of this change, codes from the reference adaptation: gain 11, taps 5/3/2) the aggressor's cursors add up to 3.0 mV (2.0 mV rms) at the best phase. It takes 4.1 mV off the opening at 1e-12 (148.1 to 144.0 mVppd) and 0.008 UI off the width (0.557 to 0.549 UI), and at 1e-15 4.6 mV (141.3 to 136.7 mVppd) and 0.009 UI (0.517 to 0.508 UI). Moving its phase across a whole UI moves the opening at 1e-12 between 142.9 and 146.1 mV.

Cursors smaller than an eighth of the noise (the channel's long resistive tail and most of the aggressor's) join the noise as a Gaussian of their summed power. A sum of independent ±a terms has tails below that Gaussian (Hoeffding's bound), so this only lowers the opening.

The sample path that the logic's benches close their loops through does the same (`SamplePath(..., fold=True)`, which `ModelPlant` and the drift plant use). For each gain it sums the unit-response cursors from three before the first symbol cursor of an eighth of the noise or more, anywhere within 2.5 UI of the cursor, to the last one, and adds what the others leave at each sampling instant to that sample's noise. At tt and gain 11 it sums cursors -6 to +62 of the 262, and the rest add 0.59 mV rms at the summer's data sample, so the noise there is 1.16 mV. With the feedback kernels and the settled slicer thresholds kept between words, a word of the path with the aggressor costs about 0.54 CPU ms, against 0.73 ms without the folding and 1.45 ms before either (local runs on the blocks of the run in the table under Supply and temperature, 2000 words each, the machine shared). The reference adaptation keeps every cursor.

## Block parameters

| Parameter | Deck (`benches/lanedecks.py`) | Where | Blocks key |
|---|---|---|---|
| input impedance, VGA transfer at gain codes 0, 3, 6, 9, 12, 15 (the rest interpolated), summer transfer | `ac_deck`, one AC run a code, 10 points a decade | corner | `frontend`, `vga`, `summer` |
| VGA transfer at codes 0, 6, 9, 15 and summer transfer | `ac_deck` | every grid point | `grid.points[].vga`, `.summer` |
| mute isolation, the least over the band to 1.6 GHz | `ac_deck`, muted at code 9 | corner | `vga_mute_isolation_db` |
| tap weights at codes ±8 and ±15 of each tap, with the decision at 1 and 0 | `tap_dc_deck`, on the core, one transient holding each code | corner | `taps.weight_mv` (interpolated through 0) |
| tap weights at ±15 (tap 1) and +15 (taps 2, 3) | `tap_dc_deck`, on the core | every grid point | `grid.points[].taps` |
| each tap's update time after one cell wire steps | `tap_dc_deck`, on the core, at the end of the corner's transient | corner | `tap_update_ps` |
| threshold shift at trim codes -32, -8, +8, +32 against code 0 | `trim_deck`, successive approximation in one transient | corner and every grid point | `slicer.trim_codes`, `slicer.trim_threshold_mv`, `grid.points[].trim` |
| trim DAC time constant after a step from 0 to +32 | `trim_settling_deck` | corner | `slicer.trim_tau_ns` |
| interpolator table at the 32 even codes, the odd ones interpolated | `pi_deck`, the code stepped by two once a period after settling | corner | `pi.small_deck_ps` |
| data-clock delay at code 0 | `pi_deck` | every grid point | `grid.points[].pi.code0_ps` |
| clock delays at code 0 in the lane's clock paths with every block they clock | `clock_tree_deck` | corner | shift onto `pi.data_ck_ps`, `clock_skew_ps` |
| sampling instant after the clock edge | `aperture_deck`, the core's even data slicer, bisected in one transient | corner | `slicer.aperture_ps` |
| each tap's delay and rise after its deciding edge | `tap_step_deck`, on the core, two transients | corner | `tap_delay_ps`, `tap_rise_ps` |
| the netlist that each group of figures came from | read from the netlist file that signoff supplies | | `netlists` |
| error retiming window through `rx_scanmux` with `rswap` low and high, checked beyond the offsets the logic sets | `retime_deck`, one trial an end | corner | `retime_window_ps.plain`, `.swapped` |

The gain cells are unit-weighted, so the VGA's response is smooth in the code: interpolating the codes between every third one in log-magnitude and phase moves the pulse response by at most 0.26 mV of its 151 mV peak and the eye at 1e-12 by 0.15 mV at tt, against a run of every code.

The decks load each block as the lane does. The data clock buffer carries both data slicers, `rx_ckload` (the lane's stand-in for the deserialisers' and the divider's clock pins) and 20 fF of wire, about 110 fF in all, and slicer inputs sit at the summer's common mode at that point (R24). In the aperture and tap step decks the two data slicers are the core's own. The trim, interpolator, clock-path and retiming decks still put `rx_slicer` on the data clock, and the interpolator deck's table matched the lane's own data clock within 0.6 ps at ss_hot (`doc/failures/model-agreement-clock-calibration.md`). Slicers in the trim deck are driven from the summer's load resistance, which the decks read from the core's schematic (560 ohm now). That adds the slicers' kickback to the trim step: at tt a code moves the threshold 4.4 mV through 560 ohm (the lane bench on commit 2cafadd), against 4.66 mV through the earlier 840 ohm and 4.1 mV through 50 ohm. The grid points search 3 mV and 20 % either side of the corner's thresholds, because at ss_hot the step at -40 °C lies 14 % beyond the one at 125 °C (`doc/failures/model-decks-redesigned-core.md`).

The interpolator table is read after the clock path has settled (R25). The clocks start at their midpoints, the code holds 0 for three periods, and then each code step toggles one wire half a UI after the edge it follows, so every code's edge comes a whole settled period later. At ss_cold the table lies 10.1 ps later on average than the `pi` bench's, whose load is lighter, and its code-dependent part within 3.8 ps of it (schematic, this deck and the `pi` bench run once each at ss_cold with their delays printed). The table only reaches the model shifted onto the whole lane's clock, so the constant part does not matter. The deck steps the code by two, so it measures the 32 even codes in half the time, and each odd code is taken from a cubic through the measured codes of its own quadrant and both the quadrant's ends, where a sign wire changes. Against a table measured at every code this is within 1.6 ps at tt (the blocks of the run in the table under Supply and temperature).

The clock delays that the table is shifted onto come from the lane's three clock paths, each with every block that it clocks and the wires of `rx_lane`, but without the data path, whose slicer inputs sit at the measured common modes. Against the whole lane this gave the same delays within 0.2 ps at tt and 0.6 ps at ss_cold, in 44 and 45 CPU s against 55 and 79 CPU s (schematic, local runs of both decks). The deck skips source stepping, which cost more than the rest of the run at ss_cold, and falls back on a 200 ns transient operating point (`doc/failures/lane-calibration-op-ss-cold.md`) whose supplies ramp up over its first 20 ns (`doc/failures/lane-calibration-op-ff-cold.md`). Gmin stepping comes first, because at ss_hot the transient operating point left the bias block short of its start-up and put the model's clocks 57 ps later than the lane's (`doc/failures/model-agreement-clock-calibration.md`). The deck writes the bias block's reference loop beside the clocks, and the run fails unless the loop sits within 20 mV of the 0.6 V reference.

The trim DAC is measured, not assumed (R20). The model interpolates the threshold shift through the four measured codes and zero and carries the outer segments on to ±63, so a DAC with its sign wired the wrong way reaches the model as a falling table. `Lane.trim_threshold_mv(code)` gives the table and `Lane.trim_code(mv)` its inverse, and `Lane.trim_mv` is the small-signal step around code 0.

The measured step moves the lane's own figures. With dLev at 32 codes, the gain loop now holds the level of ones at 149 mV instead of the 128 mV that 4.0 mV a code gave, so at tt the reference adaptation ends at gain 11 and taps 5/3/2 instead of gain 9 and taps 5/2/2, and the lane bench's summer eye is 212.7 mVppd and 0.874 UI instead of 176.4 mVppd and 0.876 UI, with no bit error in 172 and the model within 6.6 % of it instead of 6.8 % (schematic and model, `signoff sim signoff/nipe.toml lane --corner tt` on commit 8e4b1f1 against the same command on commit 5059d38 with a change to the model alone).

A blocks file written before this change still loads: without the new keys the trim is a straight line at `slicer.trim_mv_per_code`, taps change at once, every error bit is retimed right and the plant has no grid to drift on.

## The DFE core in the decks

The lane runs the drawn core `rx_dfe`, so every deck that characterises the summer, its taps or the data slicer runs the core as well: the AC deck, the tap DC deck with its update transient, the tap step deck and the aperture deck. They take whatever netlist signoff supplies for `rx_dfe`, which in `signoff/nipe.toml` is the extracted one, since the core has a layout. `benches/blocks.py` reads the cell headings of that netlist file and writes the source of each group of figures into the blocks file, for example `"netlists": {"taps": "rx_dfe extracted", "trim": "rx_slicer schematic, rx_trimdac schematic", ...}`, and the block report prints it beside each figure. With `--schematic` signoff heads the core as a plain schematic cell, as a run of the front-end bench showed, and the blocks file then says `rx_dfe schematic`.

Inside the core each half's tap-1 decision is the other half's latch, and an operating point leaves a latch balanced at mid-rail (R19). So the tap DC deck runs one transient at each point. With the codes at zero it clocks the even data slicer once with +100 mV a side at the input and the odd one once with -100 mV, and then holds both clocks low. The odd summer then takes a one on tap 1 and the even summer a zero, and the tap-2 and tap-3 pins of the two halves are set to match. Each code state is held for 40 ns and read at its end, and a weight is half the difference between the two summers, each taken against its own output in a first window at code zero. The halves are the same circuit, and the reference at code zero takes out any offset between them. After a code change the DAC's inner nodes take tens of nanoseconds to settle, so the deck integrates with gear and steps of up to 20 ns. It also checks at every read that both latches still hold what was written into them.

The tap step deck puts the core behind the data clock buffer, with the data deserialiser and the divider on its clocks and the deserialiser's tap-2 and tap-3 decisions wired back as in `rx_lane`. The halves share one input, so the input is set from the tap weights and the summer's gain that the earlier decks measured (`tap_step_plan` in `benches/blocks.py`). With taps 1 and 3 at +15 the input drops once, so that the even slicer sees -40 mV at its edge while the odd slicer keeps deciding one, and the odd summer takes tap 1's step and, three bits on, tap 3's. The old bench gave each slicer an input of its own at 40 mV. Tap 2 on its own would push its half back, so it has a second transient at +15 in which the input changes sign. Each flip comes just after the edge of the half that must not change yet, so the main path has settled before a step is read, and the deck checks every decision that the plan relies on. The deciding edges are planned from the aperture deck, which runs the same clocks, buffer and load.

The aperture deck pulls the even summer's output through 50 ohm, so the step reaches the slicer's input as sharply as before, and the source is scaled for the summer's own load. It bisects the step in one transient, nine trials of one clock period each, pausing at each step and each decision to move the input. A pause lands up to a time step past its target, so seven trials could leave a bracket wider than the 5 ps that the bench accepts. Each decision is read 1 ns after its edge, which leaves room for the slowest slicer.

The core moves the timing figures and leaves the weights nearly alone, because extraction adds capacitance and no resistance.

| Figure | ss_hot, summer and slicer | ss_hot, first core | ss_hot, core now | tt, summer and slicer | tt, first core | tt, core now |
|---|---|---|---|---|---|---|
| sampling instant after the clock edge, ps | 50.4 | 61.3 | 45.1 | 31.6 | 39.7 | 30.1 |
| tap 1, delay and 10-90 % rise after the deciding edge, ps | 316 / 83 | 446 / 202 | 332 / 112 | 244 / 59 | 340 / 144 | 254 / 89 |
| tap 2, ps | 821 / 141 | 865 / 179 | 866 / 159 | 777 / 103 | 814 / 143 | 814 / 126 |
| tap 3, ps | 1438 / 119 | 1484 / 223 | 1486 / 175 | 1396 / 90 | 1439 / 182 | 1445 / 139 |
| tap update, delay and settling within 10 %, tap 1, ps | 181 / 246 | 867 / 1580 | 849 / 1103 | 133 / 179 | 650 / 1324 | 635 / 856 |
| tap update, taps 2 and 3, ps | 119 / 200, 119 / 205 | 875 / 2432, 275 / 1938 | 255 / 857, 185 / 962 | 87 / 134, 87 / 134 | 686 / 1990, 184 / 1331 | 173 / 558, 122 / 601 |
| tap 1 weight at +15, mV | 101.96 | 102.93 | 102.35 | 101.54 | 101.53 | 101.31 |

The first two ss_hot columns come from the model bench (`signoff sim signoff/nipe.toml model --corner ss_hot`) on commit bbc8039, with the schematic summer `rx_summer` (since removed) and stand-alone `rx_slicer`s, and on commit d9492ac, with the first extracted core. The first two tt columns are `tests/cases/blocks_tt.json` (schematic, commit 69d5b80) and the lane bench at tt on commit d9492ac (first extracted core). The columns for the core now come from the lane bench at each corner on commit 2cafadd, with the extracted core as redesigned for 560 ohm loads at one and a half times the currents and a faster slicer.

Tap 1 passes through the data slicer, its latch and the other half's summer. On the first core the drawn slicer decided about 100 ps later than the schematic one, and the summer outputs carried 36 fF of wiring where 15 fF was estimated (`doc/layout.md`), so tap 1 arrived 96 to 130 ps later and rose about 2.4 times as slowly. The aperture moved 8 to 11 ps with the slicer. Taps 2 and 3 come from the deserialiser's flip-flops, so only the heavier outputs moved them, by 37 to 46 ps.

The redesigned core brings tap 1 back to within 16 ps of the schematic summer and slicer at ss_hot and 10 ps at tt, with a rise 1.3 to 1.5 times as slow, and puts the sampling instant 1.5 to 5.3 ps earlier than they did.

The tap update is much slower on the core. A tap-1 unit cell decodes its sign behind a minimum inverter and a minimum NOR, which take about 0.8 ns at ss_hot to turn a cell's switch on through the drawn cell's wiring. On the first core the last part of each tap's step then crept in over about 2 ns, together with the tap's split node (seen on tap 2 at ss_hot). The old deck read the new level 1 ns after the wire and so missed the creep, and it ran the schematic summer, whose cells switch faster. The sample-level path takes a code change to land within the word that sets it (`tap_update` in `model/lane.py`), which these figures do.

## Supply and temperature

The drift run trains at the corner's own supply and temperature, ramps the temperature to the far end of -40 to 125 °C through every grid temperature on the way, then steps the supply to the other end of its range (`drift_path` in `benches/blocks.py`). At tt the temperature goes to 125 °C, the end farther from 27 °C, and the supply steps down to 1.71 V, because hot and low is where the CML stages lose headroom and gain. So tt visits (1.8 V, 27 °C), (1.8 V, 125 °C) and (1.71 V, 125 °C), and ss_cold visits (1.71 V, -40 °C), (1.71 V, 27 °C), (1.71 V, 125 °C) and (1.89 V, 125 °C).

Only the small decks run at the grid points, each in one ngspice run that moves the supply and the temperature by `alter` and `option temp` between points. The whole-lane calibration runs once at the corner and its shift is carried to every point.

`model.drift.grid_blocks` turns each grid point into a blocks file for that point. The VGA transfer at each gain code is the corner's times the point's ratio to the corner in the grid deck, interpolated over the code in log-magnitude and phase. The summer transfer and each tap's weights scale by their own ratios, the trim table is the point's own, and the interpolator table moves by the change of the code-0 delay.

At tt (schematic, the lane bench's final run of this change):

| Grid point | VGA gain at 200 MHz, codes 0/6/9/15 (dB) | Summer (dB) | Tap 1/2/3 at +15 (mV) | Trim shift at -32/-8/+8/+32 (mV) | Data clock at code 0 (ps) |
|---|---|---|---|---|---|
| 1.8 V, 27 °C | -5.67 / -0.98 / 1.27 / 6.02 | -0.60 | 110.19 / 108.71 / 108.71 | -149.41 / -37.11 / 36.87 / 149.17 | 493.5 |
| 1.8 V, 125 °C | -5.77 / -1.30 / 0.85 / 5.41 | -1.09 | 109.76 / 107.97 / 107.97 | -141.76 / -35.46 / 35.50 / 141.79 | 504.7 |
| 1.71 V, 125 °C | -5.79 / -1.39 / 0.73 / 5.28 | -1.12 | 108.64 / 106.56 / 106.56 | -141.10 / -35.22 / 35.26 / 141.14 | 527.6 |

## Sample-level path

`SamplePath.run(codes, count, error_codes=...)` gives the data, edge and error decisions of the next samples from the codes in force. Between calls it keeps what the circuits keep:

- each of the six trim DACs settles towards a new code with the measured time constant (17.6 ns at tt), so a threshold change reaches its slicer over the following words;
- a tap reaches its new weight after its update time, counted from half a UI before the word's first sample (on the extracted core at tt the change is half done 635 ps after the wire and settles within 10 % 856 ps after its 10 % point for tap 1, and 173 ps and 558 ps, 122 ps and 601 ps for taps 2 and 3, from the lane bench on commit 2cafadd);
- an error bit sampled outside the retiming window comes out as that slicer's previous decision. The window is a range of error-sample offsets against the data sample, with a 1 mV slicer input, one for each setting of `rswap`.

The retiming deck holds the error slicers, `rx_scanmux` and the error deserialiser as the lane wires them. The model only has to know that each window holds every offset that the logic can set with that `rswap`, which is -24 codes up to 0 with `rswap` low and 0 to +24 codes with it high, because the scanner changes `rswap` at offset 0. So each end is checked by one trial just beyond that reach, with the error clock +50 or -650 ps from the data clock with `rswap` low and +550 or -100 ps with it high, and the window in the blocks file runs between the offsets that the trials measured. It is a bound, narrower than the circuit's own window, and the model takes an error bit outside it as late. A trial that fails stops the bench, because the window then no longer covers what the scanner uses. The windows themselves are measured by the `retime` bench (see the datasheet's error retiming window).

| Corner | `rswap` = 0, ps | `rswap` = 1, ps |
|---|---|---|
| tt | at most -661 to at least +39 | at most -112 to at least +537 |
| ss_cold | at most -665 to at least +34 | at most -116 to at least +534 |
| ff_cold | at most -660 to at least +41 | at most -110 to at least +539 |

These are schematic figures from run R of `doc/modelbench.md`. The model bench fails before the sessions if a window falls short of the logic's error samples, which reach -528 to +513 ps at ff_cold, the widest of the five corners, 26 ps inside the window's upper bound with `rswap` high (`check_retime_windows` in `benches/modelbench.py`). When the deck still bisected each end in two trials, the ends lay at -942 and +264 ps at tt and at -947 and +109 ps at ss_cold with `rswap` low, and at -212 and +914 ps and at -416 and +659 ps with it high (schematic, the model bench at both corners on commit 95a1b4f). The nearest end is the upper one with `rswap` low at ss_cold, which the bisection placed between +34 and +185 ps.

The reference adaptation (`model/adapt.py`) holds the error slicers' threshold for frames of 64 words and leaves the first 16 words of each frame out of its votes, because the trim DAC takes that long to settle.

## Drift plant

`model.drift.DriftPlant` is the lane for the logic's bench during the drift run. Its `word(codes, error_codes)` returns the 16 decisions of each kind of the next word, as `SamplePath.run` does, with the block parameters of that word's supply and temperature blended from the two grid points either side. The far end sends PRBS31 at +100 ppm, the aggressor its own PRBS31, with 1 mV rms noise, 10 ps rms jitter and a fixed seed. A slower data path moves the eye under the plant's fixed reference, and a slower clock path moves the sampling instant, so the CDR has both to follow.

```python
from model import channel
from model.drift import DriftPath, DriftPlant

points = [(p["vdd"], p["temp"]) for p in blocks["grid"]["points"]]
path = DriftPath(points, train_words=4000, ramp_words=40000, step_words=1, hold_words=4000)
plant = DriftPlant(blocks, channel.load(), path, ppm=100.0, mismatch_mv=2.0)
out = plant.word(codes, error_codes)          # once a word
plant.opening_mv()                            # estimated opening at 1e-12, now
plant.slips                                   # CDR slips so far
```

The model bench (`benches/modelbench.py`) takes the same plant through `model.drift.DriftModel(blocks, offsets_mv=..., mismatch_mv=...)`, whose `points()` gives the lanes where the path starts, where the ramp ends and after the step, and whose `plant(schedule, bits, ppm, noise_mv, jitter_ps, seed)` holds the corner until the bench calls `start_path()`. The lanes at the ramp's end and after the step carry the whole slicer drift, so the run length that the bench works out from them covers the trims that the drift moves. It pickles as its blocks file and builds its lanes where it is used.

`mismatch_mv` is the bound on a trimmed slicer's offset drift over the grid. It grows with the temperature ramp and moves each error slicer against the data slicer of its half, and the two halves apart (`DRIFT_SIGNS`), which is the worst case for the level and offset loops (R15). `opening_mv()` is the statistical eye at the data phase with the last word's parameters and codes, less twice the worse data slicer's residual threshold. `slips` counts the sampling instant crossing into another bit of the data path as it is at that word.

For example, with the reference CDR of `model/adapt.py` and gain, taps and trims held at their trained codes, an 8001-word path at tt (1000 words at the corner, a 6000-word ramp to 125 °C, the step to 1.71 V and 1000 words held, with a 2 mV mismatch bound) slipped no bit, and its estimated opening, sampled every 500 words, was 124 and 138 mV at the corner (the CDR's dither moves the phase by up to 30 ps) and 109.5 to 113 mV at 1.71 V and 125 °C (model, a local run on the blocks of the lane bench's final run). The logic's own loops follow the drift in the model bench.

The plant's block parameters move in steps of 1/200 of a grid segment, about 0.3 °C of the ramp at tt, and the blend gathers from its mixed pulse responses in one pass. `opening_mv()` works the statistical eye out over 80 ps tiles of phase at the two ends and the middle of the grid segment for each gain and tap setting, keeps them, and takes the opening between them. Against an eye at every 1/16 of the segment the steps of a half are within 0.21 mV at tt (0.82 mV for steps of a whole segment). In the model bench at ss_cold (run R of `doc/modelbench.md`) the plant took 17.8 CPU s for 14,305 words, and its 1476 openings 22.4 CPU s for 169 eyes.

## Measurement cost

| Deck | tt, commit 95a1b4f | tt, run R | ss_cold, commit 95a1b4f | ss_cold, run R | ff_cold, run R |
|---|---|---|---|---|---|
| AC (corner and the grid points) | 30.8 | 27.9 | 38.5 | 33.0 | 55.5 |
| tap DC, with the tap update transient | 26.3 | 27.8 | 37.5 | 34.0 | 41.2 |
| trim thresholds | 41.4 | 37.6 | 43.0 | 43.2 | 41.7 |
| trim DAC settling | 1.6 | 2.1 | 1.7 | 2.7 | 2.3 |
| interpolator (table and grid points) | 27.2 | 35.2 | 26.9 | 30.4 | 31.0 |
| clock paths | 40.2 | 44.4 | 52.8 | 47.8 | 55.3 |
| aperture | 13.4 | 14.8 | 14.9 | 14.2 | 14.1 |
| tap step timing | 35.1 | 32.5 | 32.3 | 30.8 | 43.5 |
| retiming window | 73.1 | 26.6 | 69.9 | 30.3 | 63.2 |
| total | 290 | 250 | 318 | 267 | 349 |

The figures are CPU seconds of each deck in the model bench (`signoff sim signoff/nipe.toml model --corner CORNER`). The lane bench measures the blocks with the same decks. tt has two grid points besides the corner and the other corners three. Every run shared the machine with other simulations (load 4 to 6 on 8 cores), and the same deck can take a third longer from one run to the next, as the interpolator did at tt. Two changes account for the difference. The retiming deck checks each end with one trial instead of bisecting it in two, so it runs four transients instead of eight. The tap, aperture and retiming decks go to gmin stepping at once, because their operating points fail by plain iteration (all of them in the aperture and retiming decks, a sixth in the tap deck). By ngspice's own iteration counts that saves a quarter of the tap deck's operating-point iterations at ss_cold and a sixth at ff_cold, and a twentieth of all the retiming deck's at ss_cold.

The fast corners cost more. At ff_cold every operating point of the retiming deck fails by dynamic gmin stepping too and is found by true gmin stepping after about 2700 iterations, 10 CPU s, against 180 iterations at ss_cold. The four operating points then take about half of the deck's time (a local run of the deck, 48 CPU s, 10,600 of its 20,200 iterations). Source stepping finds one in 1050 iterations, and the transient operating point in 1200 to 2100, but each leaves the latches of the clock buffer and the deserialiser in other states than gmin stepping does, so neither is used. Each deck also spends 1 to 10 CPU s reading the kit and expanding the cells before it solves anything (10 s for the clock paths, 2.5 s for the retiming deck).

Moving the tap DC, tap step and aperture decks onto the core, and the clock-path deck's change of operating point, changed these figures as follows (CPU s of each deck). The first three columns and the last are the model bench, and the two columns of commit 2cafadd the lane bench on the redesigned core, which measures the blocks with the same decks. Commit df81442 differs from 2cafadd only in notes and a docstring. Every run but the one on commit df81442 shared its 2 cores with one other bench.

| Deck | ss_hot, commit bbc8039 | ss_hot, commit d9492ac | ss_hot, commit af85b8b | ss_hot, commit 2cafadd | tt, commit 2cafadd | ss_hot, commit df81442 |
|---|---|---|---|---|---|---|
| AC (corner and the grid points) | 43.8 | 42.4 | 42.3 | 51.5 | 41.6 | 54.1 |
| tap DC, with the tap update | 35.0 | 102.3 | 95.8 | 95.8 | 82.4 | 109.5 |
| trim thresholds | 57.3 | 48.3 | 44.6 | 46.5 | 25.8 | 51.7 |
| trim DAC settling | 2.6 | 2.5 | 2.3 | 2.3 | 2.3 | 2.6 |
| interpolator (table and grid points) | 34.7 | 30.4 | 29.7 | 31.0 | 30.4 | 38.2 |
| clock paths | 42.6 | 44.2 | 32.2 | 29.8 | 31.9 | 35.5 |
| aperture | 11.8 | 58.3 | 52.8 | 65.0 | 66.5 | 68.7 |
| tap step timing | 36.9 | 70.5 | 76.7 | 79.0 | 83.9 | 78.9 |
| retiming window | 45.3 | 37.5 | 30.3 | 26.0 | 33.0 | 24.3 |
| total, with the bench's own Python | 311 | 438 | 408 | 428 | 399 | 465 |
| whole bench | 576 | 679 | 632 | 1494 | 1518 | 659 |

In the lane bench the whole figure also holds the lane transient, about 1050 CPU s at ss_hot and 1100 at tt. The aperture deck runs nine trials on commit 2cafadd instead of seven, and the trim deck seven steps at each grid point instead of six (`doc/failures/model-decks-redesigned-core.md`). The trim deck at tt took 36.1 CPU s in an earlier run of the same commit, whose lane transient was ended by a signal from outside the bench, so its 25.8 s is at the low end of its spread.

On the first core every Newton iteration solved the core's 920 devices and 5,196 capacitors, about 13 to 17 ms an iteration at ss_hot, so the three decks on it took two to five times as long as on the schematic summer. The redesigned core's extracted netlist has 1,182 devices and 6,906 capacitors, and its decks cost about the same as the first core's. The tap DC deck also holds each code for 40 ns where an operating point served before, and follows each update step for 6 ns. The clock-path deck took less at ss_hot with gmin stepping than with the transient operating point. Run alone by hand, it took 43, 76 and 61 CPU s at tt, ff_cold and ff_hot, where dynamic gmin stepping fails and true gmin stepping finds the operating point, about 20 s more than before at the fast corners. The fast corners cost more in the tap step deck as well: a local run of all the block decks at ff_cold on commit 05f228c, whose decks differ from those of af85b8b only in the bias checks, took 661 CPU s, 184 of them in the tap step deck, where one of its two operating points was found only by ngspice's transient operating point after gmin and source stepping failed. The model bench at ss_hot is now further over its 8 minutes.
