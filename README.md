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

Run S2 is the full CI run, `.ci/run` on a clean clone of commit d72041b with an empty HOME (both configurations, 8 cores). Its lane bench, `signoff sim` of `lane` at each corner, ran the extracted DFE core of run P5 with the other blocks on their schematics. At each corner the bench measures the blocks, builds the model from them, runs `rx_logic` in Icarus from power-on on that model until it tracks, and loads the codes that it reads back from the logic's registers into the transistor lane. PRBS7 then runs through the bench driver, the backplane and the pads, 169 bits a corner, of which 132 are compared after the settling bits and the byte boundary. At ff_cold the lane's operating point ran into ngspice's 10 µs transient fallback in run S2 and the bench timed out (`doc/failures/lane-op-ss-cold-redesigned-core.md`), so that column is run F2, the same bench alone on commit 0c1042a with the fallback cut to 200 ns. The transistor lane has no device noise, and a few hundred bits prove no low error rate.

| Lane bench, extracted core | tt | ss_cold | ss_hot | ff_cold (run F2) | ff_hot | Limit |
|---|---|---|---|---|---|---|
| bit errors after alignment, of bits compared | 0 of 132 | 0 of 132 | 0 of 132 | 0 of 131 | 0 of 131 | 0, at least 127 bits |
| word bits checked against the slicers' decisions, mismatches | 720, 0 | 720, 0 | 720, 0 | 720, 0 | 720, 0 | 0 |
| word-clock edges after the power-on pin | 11 | 11 | 11 | 11 | 11 | at least 10 |
| summer eye height, worse half, mVppd | 177.6 | 166.2 | 168.6 | 185.4 | 176.7 | at least 70 at the slow corners |
| summer eye width, UI | 0.869 | 0.855 | 0.866 | 0.857 | 0.869 | at least 0.35 at the slow corners |
| summer eye height of the model, same bits and codes, mVppd (model) | 198.2 | 191.1 | 191.0 | 202.0 | 196.2 |  |
| model against the lane, eye height, % | 11.6 | 15.0 | 13.3 | 8.9 | 11.0 | at most 20 |
| error slicer at its loaded code, lane against model, trim steps (R20) | 0.30 | 0.08 | 0.05 | 0.20 | 0.09 | at most 1 (project) |
| energy of the whole IP, pJ/bit | 13.69 | 11.75 | 11.39 | 16.49 | 16.51 | at most 32 at tt (stretch); 14 at tt budgeted |
| codes from rx_logic on the model: gain; taps 1/2/3; dLev; PI data/edge/error | 10; 5/3/2; 32; 10/26/10 | 8; 6/3/2; 32; 63/15/63 | 10; 5/3/2; 32; 3/19/3 | 11; 5/3/1; 32; 50/2/50 | 13; 6/3/1; 32; 50/2/50 |  |
| trims from rx_logic: data, error and edge slicers, even then odd | 0 0 1 0 0 0 | 0 0 1 0 0 0 | 0 1 1 0 0 0 | 1 0 0 0 0 0 | 1 0 0 0 0 0 |  |
| words from reset to tracking (model) | 2389 | 2246 | 2438 | 2326 | 2326 |  |
| fault flags after training (model) | none | none | none | none | none | none |
| CPU seconds a bit, lane transient | 6.79 | 6.76 | 6.63 | 13.66, with the operating point | 6.60 |  |
| CPU seconds, whole lane bench | 1615 | 1676 | 1626 | 2937 | 1708 | under 1500 (budget) |

Every row of the lane is met at every corner on the extracted core. The model is 8.9 to 15.0 % above the lane, where it was 26.4 % at ss_hot with the first drawn core (run E3 of `doc/datasheet.md`), because the model's tap and aperture decks now run the core (R26). The summer eyes are 5 to 23 % smaller than on the schematic core of run G (178.0 to 215.7 mVppd there), with the drawn wiring on the summer outputs and the tap-1 wires, and the logic settling at the same gain code or one lower. The energy by block is in `doc/datasheet.md` (Power at tt). The lane bench takes 1615 to 1708 CPU s a corner, and 2937 s at ff_cold, where its operating point needs the bounded transient after gmin and source stepping fail, over the 1500 s it is budgeted; 448 to 683 s of each are the block measurements.

### Model bench

The model bench of run S2, `signoff sim` of `model` at each corner inside the CI run, measures its own blocks (the tap, timing and aperture decks on the extracted core, the rest on their schematics) and then runs `rx_logic` in Icarus twice on the model built from them: a drift run under PRBS31 at +100 ppm (training at the corner, 512 words of tracking, a temperature ramp to the far end of -40 to 125 °C, the supply stepped to the other end of its 5 % in one word, and a hold), and an eye scan at 0 ppm through the logic's registers. Every figure is from the model, at 1 mV rms of noise and 10 ps rms of jitter, with the FEXT aggressor.

| Model bench, run S2 | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| least estimated opening at 1e-12 over the drift run, mV (`drift_opening_mv`) | 26.9 | **20.3** | **-10.7** | 44.7 | 31.4 | at least 25 |
| codes at a rail from power-on (`drift_codes_at_rail`) | 0 | 0 | 0 | 0 | 0 | 0 |
| CDR slips (`drift_cdr_slips`) | 0 | 0 | 0 | 0 | 0 | 0 |
| scan phase edges against the statistical eye, PI codes (`scan_phase_error_codes`) | 0 | 0 | 1 | 0 | 0 | at most 2 |
| scan threshold edges against the statistical eye, trim steps (`scan_threshold_error_steps`) | 1 | 1 | 1 | 1 | 1 | at most 2 |
| bits a scan point (`scan_bits_per_point`) | 20,000 | 20,000 | 20,000 | 20,000 | 20,000 | at least 20,000 |
| eye width at 1e-15, UI (`eye_width_1e15_ui`) | 0.491 | 0.485 | 0.477 | 0.482 | 0.501 | at least 0.3 (stretch) |
| CPU seconds, whole bench | 596 | 671 | 643 | 837 | 754 | under 480 (8 minutes) |

The figures in bold miss their rows, which stay open in `signoff/pending`. The least opening comes after the supply step from 1.71 to 1.89 V at -40 °C, which moves the clocks by about 130 ps at once, faster than the CDR's quarter code a word can follow (R27, R29). On the extracted core the opening is smaller than on the schematic (run M on commit f3a64fe gave 54.3 mV at ss_cold and 20.8 mV at ss_hot), because the model now takes the core's slower tap 1 and its aperture. The VGA no longer reaches its top code at the fast corners, where run M found it at code 15. The runs are not repeatable to the bit between commits (`doc/modelbench.md`), and the bench is over its 8 CPU minutes at every corner. The scan and the drift run are described in `doc/modelbench.md` and the model in `doc/model.md`.

### Logic bench

`make logic` runs the logic's cocotb testbench on Icarus, with every loop closed through the model of the typical corner (`tests/cases/blocks_tt.json`), and a plain Icarus reset test. In run L2 (`signoff sim signoff/nipe.toml logic` on commit f3a64fe, model) the start-ups at 0, +100 and -100 ppm reached tracking with no fault flag and gain and taps within 2 codes of the reference adaptation, the calibration that cannot succeed raised its flag (`calibration_fault_flagged = 1`), the word clock held in reset stopped and restarted cleanly, the PRBS7, 15 and 31 checkers counted their planted errors exactly, the scan points gave their known answers, and the reset test found no unknown output bit. One check of 61 missed (`failures = 1`): after a +12 mV shift in tracking the even edge slicer's trim moved one code where the check asks for two, because start-up had left it one code past its centre (`doc/logic.md`). The logic bench of run S2 gave the same (`failures = 1`, `calibration_fault_flagged = 1`, `unknown_output_bits = 0`, 43.1 CPU s). The row `logic_bench` stays open in `signoff/pending`. `make synth` takes the logic through Yosys for sky130hd with no latch, no inferred memory and no warning (`doc/logic.md`).

### Block rows

| Row | Figure | Limit | Source |
|---|---|---|---|
| tap-1 loop on the extracted core, the even slicer driven by the core's own summer | 514.1 ps ss_cold, 435.1 ps ss_hot (slicer 326 to 329 ps at 10 mV) | at most 545 ps | extracted, `tap1_loop` of `signoff/rx_dfe.toml`, run P5; the same in run S2 |
| slicer offset after trim, worst of 20 samples at tt | 2.20 mV (23.7 mV before trim) | at most 12 mV | schematic, `slicer`, run S2 |
| slicer threshold's change with the previous decision (R22) | at most 0.05 mV at every corner and in 20 samples at tt | at most 1 mV (project) | schematic, `slicer`, run S2 |
| drift of the trimmed threshold over supply and temperature, worst of 20 samples at tt (R15) | 3.31 mV | at most 8 mV (project) | schematic, `slicer`, run S2 |
| StrongARM output dip above its inverter's trip point, 1 mV input | 32.3 mV (worst of 20 samples at tt), 53.3 to 83.8 mV over the corners | at least 20 mV (project) | schematic, `slicer`, run S2 |
| tap-1 DAC range and largest step, five corners | 99.0 to 102.5 mV, 6.86 mV | at least 90 mV, at most 8 mV | extracted core, `tap1`, run S2 |
| largest tap-1 step, 20 samples at ff_hot (R23) | 6.74 to 7.30 mV | at most 8 mV (project) | extracted core, `tap1`, run S2 |
| PI codes and INL, slow corners | 64 codes, monotonic, 4.77 degrees worst | 64 codes, at most 15 degrees | schematic, `pi`, run S2 |
| PI edge move while the code steps, slow and fast corners | 21.1 ps at ss_cold; 0 divider miscounts | at most 39 ps | schematic, `pi_step`, run S2 |
| retimed bits wrong, slow and fast corners | 0 of 180 | 0 | schematic, `retime`, run S2 |
| error retiming window, `rswap` low and high together (R16) | at least -0.62 to at least +0.61 UI at every slow and fast corner | down to -0.5 and up to +0.5 UI | schematic, `retime`, run S2 |

Run S2 is the CI run above, and `doc/datasheet.md` holds each block's figures at every corner and the crossed corners (slow devices at the high supply, fast at the low, passives against the devices), which are run outside CI by `make crossed`. The slicer and summer are those of commit 79cf1cc, made faster for the tap-1 loop on the drawn wiring (`doc/failures/tap1loop-extracted-circuit.md`); on the schematic circuit before it, the loop was 387 ps at ss_cold and 427 ps at ss_hot (run D).

### Drawn DFE core

The DFE core `rx_dfe` (both summers, their tap DACs, both data slicers and the tap-1 wires) is drawn by `layout/rx_dfe.tcl` in Magic from the kit's device generators (`doc/layout.md`, `doc/plots/rx_dfe_layout.png`). In run P5 (`signoff run signoff/rx_dfe.toml --only drc,lvs,pex,faults` on the layout of commit 6d68eb5, extracted) it has no DRC violation in Magic's full rules or the kit's KLayout deck, LVS matches 920 devices and 76 ports, and extraction gives 6,737 fF of wiring on 77,723 µm² (165.2 by 470.6 µm). The planted layout fault, a missing via on one tap-1 steering gate, fails that LVS. The summer outputs carry 25.8 to 26.0 fF of extracted wiring and the tap-1 wires 14.3 to 15.7 fF, with each tap-1 wire shielded from its complement (0.8 to 0.9 fF between them). The configuration `signoff/rx_dfe.toml` ended SIGNOFF PASS in run S2.

The core's tap-1 loop is met on the extracted netlist: 514.1 ps at ss_cold and 435.1 ps at ss_hot against 545 ps, with the even slicer driven from the core's own summer. It took a faster circuit (560 ohm summer loads at 1.5 times the current, a wider StrongARM tail, low-threshold regenerative and set/reset devices, stronger predrivers and pull-downs) and a redraw. The attempts are in `doc/layout.md` (Tap-1 loop on the extracted core), `doc/failures/tap1loop-extracted-circuit.md` and `doc/failures/layout-dfe-redesigned-circuit.md`. `rx_lane` instantiates `rx_dfe`, and signoff supplies its extracted netlist to the lane, to `tap1` and to the model's tap and aperture decks, with the other blocks on their schematics. The lane figures above are on it. Run E3, the lane on the first drawn core of run P2 (commit 4f9c853), is kept in `doc/datasheet.md`.

"Schematic" means the hand-written block netlists with estimated wire loads, simulated in ngspice at the corner; "extracted" means the drawn core's netlist from Magic with its wiring capacitance. "Model" means the Python model built from that corner's block measurements, and a rate or an opening from it is an estimate at 1 mV rms of noise and 10 ps rms of jitter. What is not met or not built yet is listed, with its reason and best figure, in `signoff/pending`.

Plots, each named with the run that made it: `doc/plots/channel_loss.png` (the backplane's loss, made by `channel/plot_loss.py`), `doc/plots/summer_eye_tt.png`, `doc/plots/summer_eye_ss_hot.png` and `doc/plots/training_tt.png` (the even summer's eye on the extracted core at tt and ss_hot and the logic's training at tt, made by `benches/lane.py` in run S2 and reduced to 32 colours), and `doc/plots/scan_tt.png` and `doc/plots/eye_contours_tt.png` (the logic's eye scan against the statistical eye, and the statistical eye's contours from 1e-3 to 1e-15 at the scan's trained codes, at tt, made by `benches/modelbench.py` in run M; the contour plot was redrawn from that run's saved lane and codes after its zero-opening stretch was masked).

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

CPU time is booked per bench, with one ngspice or simulator thread a run (`doc/lane-cpu.md`). In run S2 the lane bench took 1615 to 1708 CPU s a corner on the extracted core (2937 s at ff_cold in run F2, with its operating point from the bounded transient), of which 448 to 683 s measure the blocks and the rest is the 169-bit transient at 6.6 to 6.8 CPU s a bit; the model bench 596 to 837 CPU s a corner; the logic bench 43 CPU s. `tap1` holds each code for 200 ns and its 20 mismatch samples run only the tap-1 sweeps, and `pi_step` drives its clocks without breakpoints (runs U of `doc/lane-cpu.md`). The drawn core's configuration adds little: `make layout` draws the GDS in about 7 s, DRC, LVS and extraction take about 96 s, its planted fault reruns LVS, and its tap-1 loop bench takes about 300 CPU s a corner. `make test` runs the two configurations at once, `signoff/rx_dfe.toml` on one core beside `signoff/nipe.toml` on eight.

The last full CI run on record is run S2, `.ci/run` on a clean clone of commit d72041b with an empty HOME: 86 minutes on 8 cores, and SIGNOFF FAIL, because the lane at ff_cold ran into ngspice's 10 µs transient operating point and hit its 60-minute time-out. That held the spec phase to 60 minutes; the faults' ten model runs, which start only after every row, took 24 minutes more. The lane's transient operating point has since been cut to 200 ns. The lane at ff_cold then finishes, but in 2937 CPU s alone (run F2, about 50 minutes), so we expect the spec phase to stay near an hour and CI near 85 minutes. That is over the 45 minutes that CI is budgeted, and `signoff/pending` lists it as `ci_time`. Each bench's `minutes` in `signoff/nipe.toml` is a time-out of at least twice its slowest timed run.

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
