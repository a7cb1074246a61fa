# Nipe

Nipe is the receive half of a 1.6 Gb/s NRZ SerDes lane on SKY130, from the pads to 16-bit words at 100 MHz. It is built for a switch line card that talks across an FR4 backplane with two connectors, and it works from 1.71 to 1.89 V and from -40 to 125 °C. A 100 ohm termination and a CML VGA feed a half-rate, three-tap decision-feedback equaliser with StrongARM slicers. Tap 1 is fed back directly from the other half's slicer latch. Three CML phase interpolators make the data, edge and error clocks from bench quadrature 800 MHz clocks, and CMOS deserialisers bring the data, edge and error samples down to bytes at 200 MHz. Every analog block is a hand-written SPICE subcircuit on the kit's devices.

The SystemVerilog logic `rx_logic` brings the lane up and keeps it adapted: it trims the six slicers with the VGA muted, locks a bang-bang CDR on the unequalised edge samples, adapts gain and taps by sign-sign LMS and then tracks offsets, and it holds a PRBS checker and an eye scanner behind a register port. A Python model of the lane, built from each corner's block measurements, stands in for the transistors wherever a transient run would be too slow: the logic's testbench, the model bench's drift run and eye scan, and the codes that the transistor lane runs on.

```
 pads+ESD   100R    CML VGA       even summer (tap1 tap2 tap3 DACs) --> data E, error E --+
 -- padp --[term]--[gain, mute]-+--> odd summer  (tap1 tap2 tap3 DACs) --> data O, error O --+--> scan mux --> 3 x deser 2:8
 -- padn --                     +--> edge E, edge O (unequalised) --------------------------+                 (200 MHz)
                                                                                                                  |
 bench I/Q 800 MHz --> PI data / PI edge / PI error --> clock buffers --> slicers, deserialisers                   v
                                                    data clock /4, /8 (rx_clkdiv) --> word clock 100 MHz --> rx_logic
                                                                                      codes as unit-weighted wires <--+
```

## Results

### Lane on the logic's codes

Run G is the lane bench, `signoff sim signoff/nipe.toml lane --corner C`, once at each corner: tt, ss_cold and ff_hot on commit 95a1b4f, ss_hot on commit bbcf285 and ff_cold on commit 75081ea (the two later commits mend the clock calibration and the trim deck, see `doc/failures/`). At each corner the bench measures the blocks, builds the model from them, runs `rx_logic` in Icarus from power-on on that model until it tracks, and loads the codes that it reads back from the logic's registers into the transistor lane. PRBS7 then runs through the bench driver, the backplane and the pads, 250 bits a corner. The transistor lane has no device noise, and a few hundred bits prove no low error rate.

| Lane bench, run G | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| bit errors after alignment (schematic) | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared (schematic) | 172 | 172 | 172 | 171 | 171 | at least 127 |
| word bits checked against the slicers' decisions, mismatches (schematic) | 1200, 0 | 1200, 0 | 1200, 0 | 1200, 0 | 1200, 0 | 0 |
| word-clock edges after the power-on pin (schematic) | 16 | 16 | 16 | 16 | 16 | at least 10 |
| summer eye height, worse half, mVppd (schematic) | 213.9 | 215.7 | 178.0 | 188.5 | 213.0 | at least 70 at the slow corners, on the extracted core |
| summer eye width, UI (schematic) | 0.874 | 0.873 | 0.859 | 0.877 | 0.891 | at least 0.35 at the slow corners, on the extracted core |
| summer eye height of the model, same bits and codes, mVppd (model) | 226.5 | 225.7 | 198.8 | 202.8 | 228.4 |  |
| model against schematic, eye height, % | 5.9 | 4.6 | 11.7 | 7.6 | 7.2 | at most 20 |
| error slicer at its loaded code, schematic against model, trim steps (R20) | 0.45 | 0.43 | 0.41 | 0.08 | 0.83 | at most 1 (project) |
| energy of the whole IP, pJ/bit (schematic) | 12.10 | 10.29 | 10.06 | 14.72 | 14.62 | at most 32 at tt (stretch) |
| codes from rx_logic on the model: gain; taps 1/2/3; dLev; PI data/edge/error | 11; 6/3/2; 32; 10/26/10 | 9; 6/2/2; 32; 0/16/0 | 10; 6/3/2; 32; 0/16/0 | 11; 6/3/1; 32; 49/1/49 | 14; 5/3/2; 32; 48/0/48 |  |
| trims from rx_logic: data, error and edge slicers, even then odd | 0 0 1 0 0 0 | 0 0 1 0 0 0 | 0 1 1 0 0 0 | 1 0 0 0 0 0 | 1 0 0 0 0 0 |  |
| words from reset to tracking (model) | 2389 | 2246 | 2246 | 2326 | 2326 |  |
| fault flags after training (model) | none | none | none | none | none | none |
| CPU seconds a bit, lane transient | 7.26 | 7.09 | 7.28 | 8.61 | 7.08 |  |
| CPU seconds, whole lane bench | 2076 | 2059 | 2118 | 2586 | 2086 |  |

Every row of the lane is met at every corner. The summer eyes are larger than in the first lane's runs (169 to 192 mVppd) because the logic settles one to two gain codes higher than the model's reference adaptation did. The dLev row at ff_cold is 0.08 steps after the trim deck gave each slicer its own clock driver (`doc/failures/lane-dlev-clock-load.md`); the other corners ran before that change, with the shared driver.

### Model bench

Run M is the model bench, `signoff sim signoff/nipe.toml model --corner C`, once at each corner on commit f3a64fe, five at once beside two other simulations on 8 cores. Each run measures its own blocks on the schematic and then runs `rx_logic` in Icarus twice on the model built from them: a drift run under PRBS31 at +100 ppm (training at the corner, 512 words of tracking, a temperature ramp to the far end of -40 to 125 °C, the supply stepped to the other end of its 5 % in one word, and a hold), and an eye scan at 0 ppm through the logic's registers. Every figure is from the model, at 1 mV rms of noise and 10 ps rms of jitter, with the FEXT aggressor.

| Model bench, run M | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| least estimated opening at 1e-12 over the drift run, mV (`drift_opening_mv`) | 48.1 | 54.3 | **20.8** | 52.3 | 29.0 | at least 25 |
| codes at a rail from power-on (`drift_codes_at_rail`) | 0 | 0 | 0 | **1** (gain) | **1** (gain) | 0 |
| CDR slips (`drift_cdr_slips`) | 0 | 0 | 0 | 0 | 0 | 0 |
| scan phase edges against the statistical eye, PI codes (`scan_phase_error_codes`) | 0 | 0 | 0 | 0 | 0 | at most 2 |
| scan threshold edges against the statistical eye, trim steps (`scan_threshold_error_steps`) | 1 | 1 | 1 | 1 | 1 | at most 2 |
| bits a scan point (`scan_bits_per_point`) | 20,000 | 20,000 | 20,000 | 20,000 | 20,000 | at least 20,000 |
| eye width at 1e-15, UI (`eye_width_1e15_ui`) | 0.496 | 0.500 | 0.473 | 0.499 | 0.510 | at least 0.3 (stretch) |
| CPU seconds, whole bench | 442 | 475 | 454 | 607 | 554 | under 480 (8 minutes) |

The figures in bold miss their rows, which stay open in `signoff/pending`. At ss_hot the least opening comes 8 words after the supply step from 1.71 to 1.89 V at -40 °C, which moves the clocks by about 130 ps at once, faster than the CDR's quarter code a word can follow. At ff_cold and ff_hot the VGA reaches its top gain code, after the step to 1.71 V at 125 °C and during start-up, where the VGA's highest gain is lowest. The runs are not repeatable to the bit (`doc/modelbench.md`): an earlier run of the same bench at ff_hot (run R, commit 69d5b80) gave 16.1 mV there. The bench also took over its 8 CPU minutes at ff_cold and ff_hot. The scan and the drift run are described in `doc/modelbench.md` and the model in `doc/model.md`.

### Logic bench

`make logic` runs the logic's cocotb testbench on Icarus, with every loop closed through the model of the typical corner (`tests/cases/blocks_tt.json`), and a plain Icarus reset test. In run L2 (`signoff sim signoff/nipe.toml logic` on commit f3a64fe, model) the start-ups at 0, +100 and -100 ppm reached tracking with no fault flag and gain and taps within 2 codes of the reference adaptation, the calibration that cannot succeed raised its flag (`calibration_fault_flagged = 1`), the word clock held in reset stopped and restarted cleanly, the PRBS7, 15 and 31 checkers counted their planted errors exactly, the scan points gave their known answers, and the reset test found no unknown output bit. One check of 61 missed (`failures = 1`): after a +12 mV shift in tracking the even edge slicer's trim moved one code where the check asks for two, because start-up had left it one code past its centre (`doc/logic.md`). The row `logic_bench` stays open in `signoff/pending`. `make synth` takes the logic through Yosys for sky130hd with no latch, no inferred memory and no warning (`doc/logic.md`).

### Block rows

| Row | Figure | Limit | Source |
|---|---|---|---|
| tap-1 loop, clock edge to summer within 1 LSB | 387 ps ss_cold, 427 ps ss_hot (circuit before commit 79cf1cc) | at most 545 ps | schematic, `tap1_loop`, run D |
| tap-1 loop on the extracted core, the even slicer driven by the core's own summer | 514.1 ps ss_cold, 435.1 ps ss_hot (slicer 326 to 329 ps at 10 mV) | at most 545 ps | extracted, `tap1_loop` of `signoff/rx_dfe.toml`, run P5 |
| slicer offset after trim, worst of 20 samples at tt | 2.69 mV (29.2 mV before trim) | at most 12 mV | schematic, `slicer`, run D |
| slicer threshold's change with the previous decision (R22) | under 0.05 mV at tt, 0.14 mV at ss_cold | at most 1 mV (project) | schematic, `slicer`, run D |
| drift of the trimmed threshold over supply and temperature, worst of 20 samples at tt (R15) | 6.06 mV | at most 8 mV (project) | schematic, `slicer`, run D |
| StrongARM output dip above its inverter's trip point, 1 mV input | 32.0 mV (worst of 20 samples at tt), 54.7 to 86.1 mV over the corners | at least 20 mV (project) | schematic, `slicer`, run D |
| tap-1 DAC range and largest step, five corners | 99.2 to 103.0 mV, 6.89 mV | at least 90 mV, at most 8 mV | extracted core, `tap1`, run T |
| largest tap-1 step, 20 samples at ff_hot (R23) | 7.37 mV | at most 8 mV (project) | schematic, `tap1`, run C |
| PI codes and INL, slow corners | 64 codes, monotonic, 4.77 degrees worst | 64 codes, at most 15 degrees | schematic, `pi`, run S |
| PI edge move while the code steps, slow and fast corners | 21.2 ps at ss_cold; 0 divider miscounts | at most 39 ps | schematic, `pi_step`, run S |
| retimed bits wrong, ss_cold and ss_hot | 0 of 180 | 0 | schematic, `retime`, run D |
| error retiming window, `rswap` low and high together (R16) | at least -0.62 to at least +0.61 UI at every slow and fast corner | down to -0.5 and up to +0.5 UI | schematic, `retime`, run D |

Runs C, D, S and T are described in `doc/datasheet.md`, which holds each block's figures at every corner and the crossed corners (slow devices at the high supply, fast at the low, passives against the devices), which are run outside CI by `make crossed`.

### Drawn DFE core

The DFE core `rx_dfe` (both summers, their tap DACs, both data slicers and the tap-1 wires) is drawn by `layout/rx_dfe.tcl` in Magic from the kit's device generators (`doc/layout.md`, `doc/plots/rx_dfe_layout.png`). In run P2 (`signoff run signoff/rx_dfe.toml --only drc,lvs,pex` on the layout of commit 4f9c853, extracted) it has no DRC violation in Magic's full rules or the kit's KLayout deck, LVS matches 920 devices and 76 ports, and extraction gives 8,084 fF of wiring on 95,863 µm². The planted layout fault, a missing via on one tap-1 steering gate, fails that LVS. The tap-1 wires carry 14.4 to 15.3 fF of extracted wiring (15 fF estimated), and the summer outputs 36 fF (15 fF estimated). `tap1` runs the extracted core and writes each tap-1 decision by clocking the other half's data slicer (R19); in run T it held its rows at every corner (range 99.2 to 103.0 mV, largest step 6.89 mV, no non-monotonic step). The core's tap-1 loop is not met: the drawn slicer is about 100 ps slower than the schematic one and the summer's bandwidth is 3.1 GHz against 4.7 GHz at ss_cold, so the summer is still 8 to 19 mV (one LSB is about 7 mV) from its final value at the slow corners when the other half samples (`doc/layout.md`, four recorded attempts at the slicer and two at the summer's wiring).

The lane runs the drawn core: `rx_lane` instantiates `rx_dfe`, and signoff supplies its extracted netlist, with the other blocks on their schematics. Run E3 is the lane bench once at each corner on the layout of run P2 (`signoff sim signoff/nipe.toml lane --corner C` on commit 4f9c853, extracted core).

| Lane bench on the extracted core, run E3 | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| bit errors after alignment, of bits compared | 0 of 172 | 0 of 172 | 0 of 172 | 0 of 171 | 0 of 171 | 0 |
| word bits checked against the slicers' decisions, mismatches | 1200, 0 | 1200, 0 | 1200, 0 | 1200, 0 | 1200, 0 | 0 |
| summer eye height, worse half, mVppd | 204.1 | 223.5 | 155.6 | 185.5 | 209.5 | at least 70 at the slow corners |
| summer eye width, UI | 0.823 | 0.789 | 0.792 | 0.831 | 0.847 | at least 0.35 at the slow corners |
| summer eye height of the model, same bits and codes, mVppd (model) | 220.1 | 240.3 | 196.7 | 198.5 | 226.4 |  |
| model against the lane, eye height, % | 7.9 | 7.5 | **26.4** | 7.0 | 8.1 | at most 20 |
| error slicer at its loaded code, lane against model, trim steps (R20) | 0.14 | 0.06 | 0.04 | 0.08 | 0.08 | at most 1 (project) |
| energy of the whole IP, pJ/bit | 12.29 | 10.53 | 10.22 | 14.89 | 14.82 | at most 32 at tt (stretch) |
| CPU seconds a bit, lane transient | 9.13 | 9.24 | 9.13 | 9.68 | 9.30 |  |
| CPU seconds, whole lane bench | 2572 | 2624 | 2597 | 2885 | 2711 |  |

The summer eye rows are met on the extracted core at the slow corners. The model's eye at ss_hot is 26.4 % above the lane's, over the 20 % of `model_agreement`: the model takes tap 1's timing from decks on the schematic summer, and on the extracted core tap 1 arrives late at the slow corners (`doc/failures/lane-extracted-model-agreement.md`). An earlier layout (run E2, commit 962ce98, slicer in two bands with the summer's first wiring pass) also had no bit error at any corner, but one deserialised word bit of 1200 differed from its slicer's decision at ss_cold and the model missed by 20.9 % at ss_hot. The first run on the extracted core (run E, commit 1295bb4) lost its data at the slow corners because the first drawn slicer was slow (`doc/failures/layout-dfe-extracted-lane.md`). The schematic lane of run G above is kept as the reference that the extracted runs are compared with.

"Schematic" means the hand-written block netlists with estimated wire loads, simulated in ngspice at the corner; "extracted" means the drawn core's netlist from Magic with its wiring capacitance. "Model" means the Python model built from that corner's block measurements, and a rate or an opening from it is an estimate at 1 mV rms of noise and 10 ps rms of jitter. What is not met or not built yet is listed, with its reason and best figure, in `signoff/pending`.

Plots, each named with the run that made it: `doc/plots/channel_loss.png` (the backplane's loss, made by `channel/plot_loss.py`), `doc/plots/summer_eye_tt.png` and `doc/plots/training_tt.png` (the even summer's eye and the logic's training at tt, made by `benches/lane.py` in run G), and `doc/plots/scan_tt.png` and `doc/plots/eye_contours_tt.png` (the logic's eye scan against the statistical eye, and the statistical eye's contours from 1e-3 to 1e-15 at the scan's trained codes, at tt, made by `benches/modelbench.py` in run M; the contour plot was redrawn from that run's saved lane and codes after its zero-opening stretch was masked).

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. The last line that `signoff run` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine:

```
make setup     # Python packages from requirements.txt
make test      # the drawn core's GDS, pytest, then signoff run on signoff/rx_dfe.toml and signoff/nipe.toml
```

| Target | Runs |
|---|---|
| `make lane CORNER=tt` | the lane bench at one corner (`ss_cold` and so on for the others) |
| `make model CORNER=tt` | the model bench at one corner |
| `make logic` | the logic bench around the model of the typical corner, with the reset test |
| `make synth` | the logic through Yosys for sky130hd, failing on a latch, an inferred memory or a warning |
| `make blocks CORNER=tt` | every block bench at one corner |
| `make crossed` | each block's shortest bench at the four crossed corners, outside CI |
| `make modeltests` | the model's unit tests |
| `make layout` | the drawn DFE core's GDS from `layout/rx_dfe.tcl`, into `build/gds/` |
| `make layout-plot` | the layout's picture, `doc/plots/rx_dfe_layout.png`, from that GDS |

CI runs `.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

## Run time

CPU time is booked per bench, with one ngspice or simulator thread a run. Measured in the runs above: the lane bench 2059 to 2586 CPU s a corner (run G), of which 250 to 420 s measure the blocks and the rest is the 250-bit transient at 7.1 to 8.6 CPU s a bit; the model bench 442 to 607 CPU s a corner (run M); the logic bench 48 CPU s (run L2); the `retime` bench 6 to 7 minutes a corner and the `slicer` bench under a minute a run (runs D and X2, timed from their run folders). Each of the two planted faults in `signoff/nipe.toml` reruns the model bench at all five corners. On the extracted core the lane bench took 2572 to 2885 CPU s a corner (run E3, 9.1 to 9.7 CPU s a bit), and `tap1` 195 to 215 CPU s a run (run T), so its 20 mismatch samples at ff_hot come to about 70 CPU minutes. The drawn core's configuration adds little: `make layout` draws the GDS in about 7 s, DRC, LVS and extraction take about 31 s, its planted fault reruns LVS, and its tap-1 loop bench took 319 to 346 CPU s a corner on the extracted core (commit 4f9c853). `signoff run` runs as many benches at once as it has cores, so CI on 8 cores takes at least as long as the slowest lane corner, about 48 minutes, and from the figures above we estimate about 500 CPU minutes in all. The last full CI run on record, `.ci/run` on a clean clone of commit d92cdaa with both configurations and an empty HOME, took 90 minutes on 8 cores (68 minutes on commit 372f827, before the lane ran the extracted core and `tap1` its 20 samples on it). Each bench's `minutes` in `signoff/nipe.toml` is a time-out of at least twice its slowest timed run.

## Layout of the repository

| Folder | Holds |
|---|---|
| `blocks/` | one subcircuit a file; `rx_lane.spice` is the wiring only |
| `layout/` | the Magic script that draws the DFE core and the generator of its picture |
| `logic/` | the SystemVerilog logic, one module a file, its synthesis script and its testbench (`tb/`) |
| `channel/` | the backplane's parameters, its generated RLGC ladder and the loss plot's generator |
| `benches/` | ngspice decks for the blocks and the review findings, the lane and model benches (`lane.py`), the block measurements and the logic bench |
| `model/` | the Python model: channel, pulse responses, statistical eye, sample-level path, drift, reference adaptation, plots |
| `signoff/` | the locked limits, the two configurations (the lane and the drawn core) and the pending list |
| `doc/` | datasheet, interfaces, logic, model and model bench, the design review, design failures and plots |
| `tests/` | pytest tests, `cases/` for inputs written here, `fixtures/` for inputs taken from elsewhere, `faults/` for planted faults |

The channel and the driver are the project's own models, and no compliance with a standard is claimed.
