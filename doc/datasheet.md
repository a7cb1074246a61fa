# Nipe datasheet

Nipe is the receive half of a 1.6 Gb/s NRZ SerDes lane on SKY130, 1.71 to 1.89 V, -40 to 125 °C. This sheet gives what has been simulated so far. Figures marked schematic come from the hand-written block netlists with estimated wire loads, simulated in ngspice at the corner. Figures marked model come from the Python model built from the same corner's block measurements, and its openings and rates are estimates at 1 mV rms of noise and 10 ps rms of jitter. Figures marked extracted come from the drawn DFE core's netlist extracted by Magic (capacitance only), with the other blocks on their schematics; they are in the section Drawn DFE core. The lane runs on the codes that `rx_logic` finds on the model. What is not met or not built is listed in `signoff/pending`.

Corners: tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, -40 °C, resistors and capacitors high), ss_hot (ss, 1.71 V, 125 °C, high), ff_cold (ff, 1.89 V, -40 °C, low), ff_hot (ff, 1.89 V, 125 °C, low).

The runs named below:

- **Run S**: `signoff run signoff/nipe.toml` through `.ci/run` on a clean clone of commit a21e1c9, 2026-12-20.
- **Run B**: `signoff sim signoff/nipe.toml frontend vga bias clkbuf deser clkdiv --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on commit a21e1c9, 2026-12-20. These benches hold no row, so `signoff run` does not run them.
- **Run C**: `signoff sim signoff/nipe.toml BENCH --corner CORNER`, one bench and corner at a time, on the netlists of commit adb82a4, 2026-12-20: `tap1` at the five corners and with 20 samples at ff_hot, `tap1_loop` at ss_cold and ss_hot, `retime` at ss_cold, ss_hot, ff_cold and ff_hot, and `slicer` at tt (no mismatch and 20 samples), ss_cold, ff_cold and ff_hot. The `retime` and `slicer` runs at ss_cold, ff_cold and tt were made just before that commit, on block netlists equal to its own (they use no summer).
- **Run X**: the crossed corners below, `signoff sim benches/crossed/crossed.toml` on the netlists of commit adb82a4, 2026-12-20. The light benches (frontend, VGA, bias, interpolator, clock buffer, deserialiser and divider) ran just before that commit, on a summer without the tap-1 replica bias, which they use only as the VGA's load.
- **Run D**: `signoff sim signoff/nipe.toml BENCH --corner CORNER` on the netlists of commit c7e7cc5, 2026-12-20, with the resized set and reset inverters of the slicer: `slicer` at tt (no mismatch and 20 samples), ss_cold, ss_hot, ff_cold and ff_hot, `tap1_loop` at ss_cold and ss_hot, and `retime` at ss_cold, ss_hot, ff_cold and ff_hot, then `signoff sim benches/crossed/crossed.toml slicer` at the four crossed corners.
- **Run X2**: the slicer and `retime` at the crossed corners on commit 75081ea, below.
- **Run L**: `signoff sim signoff/nipe.toml lane --corner tt` on commit adb82a4, 2026-12-20.
- **Run G**: `signoff sim signoff/nipe.toml lane --corner C`, once a corner: tt, ss_cold and ff_hot on commit 95a1b4f, ss_hot on commit bbcf285 (clock calibration with a supply ramp) and ff_cold on commit 75081ea (also the retiming bound and the trim deck's own clock drivers), 2026-12-20.
- **Run M**: `signoff sim signoff/nipe.toml model --corner C`, once at each corner on commit f3a64fe, 2026-12-20.
- **Run L2**: `signoff sim signoff/nipe.toml logic` on commit f3a64fe, 2026-12-20.
- **Run P**: `signoff run signoff/rx_dfe.toml --only drc,lvs,pex` and `signoff extract signoff/rx_dfe.toml rx_dfe` on the layout of commit 3a27b24, 2026-12-20.
- **Run E**: `signoff sim signoff/nipe.toml lane --corner C` once at each corner with the lane on the extracted DFE core (`rx_lane` instantiating `rx_dfe`, its layout key set), commit 1295bb4, five at once on 8 cores, 2026-12-20.
- **Run P2**: `signoff run signoff/rx_dfe.toml --only drc,lvs,pex` on the layout of commit 4f9c853, 2026-12-21, with each net's capacitance summed over the netlist that it extracted.
- **Run T**: `signoff sim signoff/nipe.toml tap1 --corner C --samples 0` once at each corner on commit b185700 (the layout of run P2), with `tap1` on the extracted core (R19), 2026-12-21.
- **Run E2**: `signoff sim signoff/nipe.toml lane --corner C` once at each corner on commit 962ce98 (slicer in two bands, the summer's first wiring pass), lane on the extracted core, five at once on 8 cores, 2026-12-21.
- **Run E3**: the same on commit 4f9c853 (the layout of run P2), five at once on 8 cores, 2026-12-21.
- **Run P5**: `signoff run signoff/rx_dfe.toml --only drc,lvs,pex,faults -j 1` on the layout of commit 6d68eb5 (the core redrawn for the faster slicer and summer of commit 79cf1cc), and `signoff sim signoff/rx_dfe.toml tap1_loop --corner C -j 1` at ss_cold and ss_hot on it, 2026-12-21.
- **Run S2**: `.ci/run` on a clean clone of commit d72041b with an empty HOME, 8 cores, 2026-12-21: `signoff run` on `signoff/rx_dfe.toml` and `signoff/nipe.toml` at once, every bench at its corners, the lane on the extracted core of run P5 (169 bits a corner, 132 compared), `tap1` with 20 mismatch samples at ff_hot and the slicer with 20 at tt. The lane at ff_cold timed out in its operating point there (`doc/failures/lane-op-ss-cold-redesigned-core.md`).
- **Run F2**: `signoff sim signoff/nipe.toml lane --corner ff_cold -j 1` on commit 0c1042a, with the lane's transient operating point cut to 200 ns, 2026-12-21.

## Lane

PRBS7 through the bench driver, the backplane and the pads, 250 bits a corner, started from the power-on pin (run G, `benches/lane.py`). At each corner the bench measures the blocks, builds the model from them, runs `rx_logic` in Icarus from power-on on that model until it tracks, and loads the codes that it reads back from the logic's registers into the transistor lane as bench levels at the IP's digital pins. The transistor lane has no device noise, and a few hundred bits prove no low error rate. Run G ran the schematic core and is kept as the reference for the extracted runs. The lane now runs the extracted DFE core, and its figures there are in the section Drawn DFE core (run S2, and the earlier core in run E3).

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

The dLev row compares the error slicers' thresholds at the codes that the lane loads (their trims plus dLev), measured behind their trim DACs, with the model's thresholds at the same codes. At ff_cold it is 0.08 steps with the trim deck's own clock driver for each slicer; the other corners ran before that change, with one driver for all the deck's slicers (`doc/failures/lane-dlev-clock-load.md`). The plots `doc/plots/summer_eye_tt.png`, `doc/plots/summer_eye_ss_hot.png` and `doc/plots/training_tt.png` are from run S2, on the extracted core.

Run S (first lane, codes from the model's reference adaptation) sent PRBS7 with no error at every corner, with summer eyes of 169.4 to 192.3 mVppd (schematic) and the model within 5.5 to 7.8 % of them. Run L repeated it at tt with the scan mux, the stacked tap-1 sources and the logic's clock roots: no error, a 167 mVppd eye, 11.99 pJ/bit. The logic settles one to two gain codes higher than the reference adaptation did, so the eyes of run G are larger.

## Model bench

Run M, `signoff sim signoff/nipe.toml model --corner C` once at each corner on commit f3a64fe (model, on each run's own schematic block measurements, 1 mV rms of noise, 10 ps rms of jitter, the FEXT aggressor). The drift run and the scan are described in `doc/modelbench.md`.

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

The figures in bold miss their rows and are open in `signoff/pending`. At ss_hot the opening falls 8 words after the supply step from 1.71 to 1.89 V at -40 °C, which moves the clocks by about 130 ps at once. At ff_cold and ff_hot the VGA reaches its top gain code. The bench's figures move from one run to the next (`doc/modelbench.md`): run R of the same bench on commit 69d5b80 gave 16.1 mV at ff_hot. `doc/plots/scan_tt.png` shows the scan at tt against the statistical eye and `doc/plots/eye_contours_tt.png` the statistical eye's contours at the scan's trained codes, both from run M.

## Logic

Run L2, `signoff sim signoff/nipe.toml logic` on commit f3a64fe (model of the typical corner from `tests/cases/blocks_tt.json`): 61 checks, `failures = 1`, `calibration_fault_flagged = 1` (limit at least 1), `unknown_output_bits = 0` (limit 0), 48 CPU s. The missed check and the cases are in `doc/logic.md`. The logic synthesises in Yosys for sky130hd with no latch, no inferred memory and no warning, 79,521 µm² of cells before placement (`make synth` on commit 9207fe7).

## Power at tt

The lane has one supply pin for each group of blocks, and the lane bench meters each through its own zero-volt source, so the energy a bit can be traced to its blocks. The figures are the lane at tt in run S2 (`signoff sim` of the lane inside `signoff run signoff/nipe.toml`, commit d72041b, extracted core and the other blocks on their schematics), averaged over the window of the compared bits at 1.6 Gb/s. The core's summers and data slicers share one pin, so the two data slicers are taken as half of the four error and edge slicers, and the summers as the rest of that pin.

| Block group | pJ/bit | mW |
|---|---|---|
| bias (`rx_bias`) | 0.47 | 0.75 |
| pads and termination (`rx_frontend`) | 0.00 | 0.00 |
| VGA (`rx_vga`) | 1.29 | 2.06 |
| summers (`rx_dfe`, two) | 3.61 | 5.78 |
| data slicers (`rx_dfe`, two, estimated) | 0.35 | 0.56 |
| error and edge slicers (`rx_slicer`, four) | 0.70 | 1.12 |
| trim DACs (`rx_trimdac`, six) | 0.60 | 0.96 |
| phase interpolators (`rx_pi`, three) | 3.65 | 5.84 |
| clock buffers (`rx_clkbuf`, three) | 2.42 | 3.87 |
| deserialisers and scan mux (`rx_deser`, `rx_scanmux`) | 0.51 | 0.82 |
| divider (`rx_clkdiv`) | 0.10 | 0.16 |
| whole IP | 13.69 | 21.9 |

The budget is 14 pJ/bit at tt with the clock buffers, and the stretch row `energy` asks at most 32. The termination draws nothing from the IP's supply, because the line's common mode comes from the far end. Over the corners the whole IP takes 11.39 (ss_hot) to 16.51 pJ/bit (ff_hot) in run S2. The interpolators and the summers are the largest items, and the summers grew from about 2.4 to 3.6 pJ/bit (1.08 against 1.60 mA each at tt, from the AC deck's operating point) when their loads went from 840 to 560 ohm at 1.5 times the current for the tap-1 loop (`doc/failures/tap1loop-extracted-circuit.md`).

## Drawn DFE core

`rx_dfe` is drawn by `layout/rx_dfe.tcl` (`doc/layout.md`). Run P5, extracted: no DRC violation (Magic's full rules and the kit's KLayout deck), LVS matched (920 devices, 76 ports), 6,737 fF of wiring, 77,723 µm² (165.2 by 470.6 µm), and the layout fault fails LVS. Wire resistance is not extracted. The circuit is that of commit 79cf1cc (560 ohm summer loads, the faster slicer).

| Net (extracted) | Schematic estimate, fF | Run P (3a27b24), fF | Run P2 (4f9c853), fF | Run P5 (6d68eb5), fF |
|---|---|---|---|---|
| tap-1 wires `dq_e`, `dqb_e`, `dq_o`, `dqb_o` | 15 each | 28.8, 26.4, 26.9, 27.7 | 15.3, 14.9, 15.3, 14.4 | 14.5, 14.3, 15.7, 15.0 |
| summer outputs, each half | 15 each | 51.9, 62.0 | 35.9, 35.8 | 25.8, 26.0 |
| tap-1 steering sources `sa`, `sb` of each half | 4 each | 126, 143 | 64.8, 71.7 | 50.5, 65.2 |

| `tap1` on the extracted core, run S2 | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| tap-1 range, mV | 101.3 | 99.0 | 102.3 | 100.2 | 102.5 | at least 90 |
| largest tap-1 step, mV | 6.77 | 6.63 | 6.84 | 6.71 | 6.86 | at most 8 |
| largest tap-1 step, 20 samples, mV | | | | | 6.74 to 7.30 | at most 8 (project) |
| tap-1 range, 20 samples, mV | | | | | 96.1 to 104.9 | |
| non-monotonic steps | 0 | 0 | 0 | 0 | 0 | 0 |
| summer bandwidth, GHz | 6.02 | 5.68 | 4.93 | 7.36 | 6.37 | |
| tap-1 settling after a code step, ps | 230 | 247 | 263 | 187 | 215 | |
| core supply with its bias, µA | 1529 | 1385 | 1227 | 1853 | 1688 | |

The core's own tap-1 loop (`tap1_loop` of `signoff/rx_dfe.toml`, the even slicer driven from the core's own summer) is 514.1 ps at ss_cold and 435.1 ps at ss_hot against 545 ps (run P5, and the same in run S2). At 10 mV the slicer takes 326.4 and 329.3 ps from the clock to its latch output, and the odd summer settles within 1 LSB (6.5 and 6.7 mV) 190.9 and 106.1 ps later, 1.0 to 1.6 mV from its final value at the odd sampling edge. Every attempt is in the section Tap-1 loop on the extracted core of `doc/layout.md`. On the first drawn core (run T, commit b185700, the circuit before) `tap1` gave a range of 99.2 to 103.0 mV, a largest step of 6.89 mV and summer bandwidths of 2.74 to 4.11 GHz.

| Lane on the extracted core, run S2 (ff_cold run F2) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| bit errors, of bits compared | 0 of 132 | 0 of 132 | 0 of 132 | 0 of 131 | 0 of 131 | 0 |
| word bits that differ from the slicers' decisions, of 720 | 0 | 0 | 0 | 0 | 0 | 0 |
| summer eye height, worse half, mVppd | 177.6 | 166.2 | 168.6 | 185.4 | 176.7 | at least 70 at the slow corners |
| summer eye width, UI | 0.869 | 0.855 | 0.866 | 0.857 | 0.869 | at least 0.35 at the slow corners |
| model against the lane, eye height, % | 11.6 | 15.0 | 13.3 | 8.9 | 11.0 | at most 20 |
| energy of the whole IP, pJ/bit | 13.69 | 11.75 | 11.39 | 16.49 | 16.51 | |
| CPU seconds a bit, lane transient | 6.79 | 6.76 | 6.63 | 13.66, with the operating point | 6.60 | |

| Lane on the first drawn core | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| run E3 (4f9c853): bit errors, of bits compared | 0 of 172 | 0 of 172 | 0 of 172 | 0 of 171 | 0 of 171 | 0 |
| run E3: word bits that differ from the slicers' decisions, of 1200 | 0 | 0 | 0 | 0 | 0 | 0 |
| run E3: summer eye height, worse half, mVppd | 204.1 | 223.5 | 155.6 | 185.5 | 209.5 | at least 70 at the slow corners |
| run E3: summer eye width, UI | 0.823 | 0.789 | 0.792 | 0.831 | 0.847 | at least 0.35 at the slow corners |
| run E3: model against the lane, eye height, % | 7.9 | 7.5 | **26.4** | 7.0 | 8.1 | at most 20 |
| run E3: energy of the whole IP, pJ/bit | 12.29 | 10.53 | 10.22 | 14.89 | 14.82 | |
| run E3: CPU seconds a bit, lane transient | 9.13 | 9.24 | 9.13 | 9.68 | 9.30 | |
| run E2 (962ce98): bit errors; word bits that differ | 0; 0 | 0; **1** | 0; 0 | 0; 0 | 0; 0 | 0 |
| run E2: summer eye height, mVppd; width, UI | 226.8; 0.824 | 214.3; 0.763 | 169.5; 0.776 | 212.7; 0.844 | 180.9; 0.831 | |
| run E2: model against the lane, eye height, % | 2.4 | 8.4 | **20.9** | 6.8 | 10.3 | at most 20 |
| run E (1295bb4): bit errors, of bits compared | 0 of 172 | no alignment | no alignment | 0 of 171 | 0 of 171 | 0 |

Figures in bold miss their rows. The lane in `signoff/nipe.toml` now runs the layout of run P5; runs E3, E2 and E were on the first drawn core and the circuit before commit 79cf1cc. The model's miss at ss_hot is traced in `doc/failures/lane-extracted-model-agreement.md`, and run E's loss of data at the slow corners, with the first drawn slicer, in `doc/failures/layout-dfe-extracted-lane.md`. The lane and tap rows in the tables below that are marked schematic come from the runs on the schematic core, before the lane ran the drawn one.

## Blocks

| Block | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Run |
|---|---|---|---|---|---|---|---|
| rx_frontend | differential termination, ohm | 99.1 | 110.2 | 114.8 | 85.0 | 88.4 | B |
| rx_frontend | pad capacitance a side, fF | 194 | 206 | 217 | 171 | 179 | B |
| rx_frontend | return loss, dB | 28.9 | 24.5 | 22.2 | 21.1 | 23.0 | B |
| rx_vga | gain over 16 codes, dB | -5.6 to 5.9 | -5.3 to 6.6 | -5.5 to 5.5 | -5.8 to 6.1 | -6.0 to 5.0 | B |
| rx_vga | bandwidth at the highest gain, GHz | 2.31 | 2.07 | 1.85 | 2.94 | 2.65 | B |
| rx_vga | supply, mA | 1.15 | 1.02 | 0.97 | 1.37 | 1.30 | B |
| rx_vga | mute isolation, pads to output up to 3.2 GHz, dB | 84.8 | | | | | B |
| rx_bias | each 25 µA output, µA | 25.2 | 22.7 | 21.2 | 30.0 | 28.0 | B |
| rx_dfe, summers | tap-1 range, mV (extracted) | 101.3 | 99.0 | 102.3 | 100.2 | 102.5 | S2 |
| rx_dfe, summers | largest tap-1 step, mV (limit 8, extracted) | 6.77 | 6.63 | 6.84 | 6.71 | 6.86 | S2 |
| rx_dfe, summers | largest tap-1 step, 20 samples, mV (limit 8, extracted) | | | | | 6.74 to 7.30 | S2 |
| rx_dfe, summers | tap-1 range, 20 samples, mV (extracted) | | | | | 96.1 to 104.9 | S2 |
| rx_dfe, summers | non-monotonic tap-1 steps (extracted) | 0 | 0 | 0 | 0 | 0 | S2 |
| rx_dfe | supply with its bias, µA (extracted) | 1529 | 1385 | 1227 | 1853 | 1688 | S2 |
| rx_slicer + rx_trimdac | worst offset after trim, 20 samples, mV (limit 12) | 2.20 | | | | | S2 |
| rx_slicer | worst offset before trim, 20 samples, mV | 23.7 | | | | | S2 |
| rx_slicer | threshold change with the previous decision, mV (project limit 1) | 0.016; 0.016 in 20 samples | 0.016 | 0.016 | 0.016 | 0.047 | S2 |
| rx_slicer + rx_trimdac | drift of the trimmed threshold over the supply and temperature grid, mV (project limit 8) | 3.31, worst of 20 samples | 0.06 | 0.06 | 0.06 | 0.03 | S2 |
| rx_slicer | lowest point of the StrongARM output that ends high, above its inverter's trip point, 1 mV input, mV (project limit 20) | 58.3; 32.3, worst of 20 samples | 66.8 | 61.1 | 53.3 | 83.8 | S2 |
| tap-1 loop | clock edge to odd summer within 1 LSB, ps (limit 545, extracted) | | 514.1 | 435.1 | | | P5, S2 |
| rx_pi | codes, non-monotonic steps | | 64, 0 | 64, 0 | | | S2 |
| rx_pi | INL, degrees | | 4.77 | 3.36 | | | S2 |
| rx_pi + rx_clkbuf | largest edge move while the code steps, ps (limit 39) | | 21.1 | 15.0 | 11.4 | 10.3 | S2 |
| rx_pi + rx_clkdiv | divider miscounts while the code steps | | 0 | 0 | 0 | 0 | S2 |
| rx_clkbuf | delay, ps | 216 | 402 | 312 | 149 | 153 | B |
| rx_clkbuf | true-to-complement skew, ps | 9.2 | 2.2 | 9.9 | 6.5 | 5.4 | B |
| rx_clkbuf | duty cycle, % | 50.6 | 50.1 | 50.6 | 50.4 | 50.3 | B |
| rx_clkbuf | supply, mA | 0.75 | 0.65 | 0.68 | 0.85 | 0.94 | B |
| rx_deser | byte errors | 0 | 0 | 0 | 0 | 0 | B |
| rx_deser | byte valid before / after ck4 rising, ns | 2.24 / 2.70 | 2.11 / 2.79 | 2.13 / 2.76 | 2.30 / 2.66 | 2.29 / 2.66 | B |
| rx_deser + rx_scanmux | retimed bits wrong, of 180 | | 0 | 0 | 0 | 0 | S2 |
| rx_deser + rx_scanmux | error decision ahead of its capture edge, worst, ps (data path in brackets) | | 31.7 (51.5) | 97.7 (117.3) | 337.0 (330.2) | 306.5 (301.8) | D |
| rx_clkdiv | ck4 delay after the data clock, ps | 253 | 328 | 330 | 196 | 209 | B |
| rx_clkdiv | word-clock edges after reset release, of 4 | 4 | 4 | 4 | 4 | 4 | B |

The blocks marked S2 were run in CI on the slicer and summer of commit 79cf1cc; the rows marked B are from before that change, and the VGA, whose load is the summer, then had 2.31 GHz at its highest gain at tt against 2.07 GHz with the redesigned extracted core (`signoff sim signoff/nipe.toml vga --corner tt` on commit 2cafadd). On the schematic circuit before commit 79cf1cc the tap-1 loop was 387 ps at ss_cold and 427 ps at ss_hot (run D), and with the first latch 586 and 604 ps; the cause and the fix are in `doc/failures/tap1loop-latch-crossing.md`. The PI's INL at tt is 4.43 degrees, 64 codes, monotonic (`signoff sim signoff/nipe.toml pi --corner tt` on commit a21e1c9, schematic).

The slicer's figures come from a bench that evaluates twice for every trial: the first edge decides +50 or -50 mV, and the second the trial input, so each threshold is found after a previous one and after a previous zero, and the larger is reported. The slicer drives the summer's tap-1 steering quad as drawn and is driven through the summer's 840 ohm load resistor. Its trimmed code is then held at 1.71 and 1.89 V by -40 and 125 °C, and the drift is the largest move of either threshold from its value at the corner. Each threshold is bisected to 1/32 mV at the corner and 1/16 mV on the grid, and a search whose answer can be predicted (the threshold after the other previous decision, the trimmed code, a grid point's second threshold) starts from that prediction and widens its step until the threshold is bracketed. The worst drift, 6.06 mV, is a sample trimmed to code -4 whose threshold moves by +6.1 mV at 1.89 V and -40 °C. The other 19 samples stay within 3.6 mV, with a standard deviation of 1.4 mV over the 20. The project row bounds the drift at 8 mV, which leaves 2 mV above the worst sample, and the model applies that bound to a data slicer and an error slicer in opposite directions. Before this bench, with one evaluation a trial, a 50 ohm source and a lighter load on `q` and `qb`, the worst offset after trim was 2.03 mV and before trim 32.9 mV (run S).

### StrongARM output dip

While the StrongARM regenerates, both of its outputs fall before one of them returns to the supply. The output that ends high must stay above the trip point of the set or reset inverter that it drives, or that inverter pulses the wrong side of the latch while the other one sets it. With a small input both outputs fall towards the level at which the pair would balance (0.84 V at tt, 0.93 V at ff_hot, with the input on the threshold), so the inverters are sized to trip a little below that level, with a 1.5 µm nfet and a 2 µm pfet.

The slicer bench measures the dip with the trimmed code in two transients, a one after a previous zero with the input 1 mV above its threshold and a zero after a previous one 1 mV below, and compares each lowest point with the static trip point of its own copy of the inverter. The margin is the worse of the two, and the rows `slicer_dip_margin` (20 samples at tt) and `slicer_dip_margin_corners` (every corner) hold it at 20 mV or more. The copies' mismatch is drawn apart from the slicer's own, so with mismatch the margin is a sample of the spread, not the margin of that slicer's own inverter.

| Run D | lowest point of the output that ends high, V | trip point, V | margin, mV | highest point of the other inverter's output, V |
|---|---|---|---|---|
| tt, no mismatch | 0.893 | 0.834 | +59.4 | 0.122 |
| tt, 20 samples | 0.873 to 0.918 | 0.818 to 0.853 | +32.0 to +58.3 | 0.115 to 0.182 |
| ss_cold | 0.848 | 0.762 | +86.1 | 0.016 |
| ss_hot | 0.906 | 0.837 | +68.4 | 0.104 |
| ff_cold | 0.896 | 0.841 | +54.7 | 0.184 |
| ff_hot | 0.988 | 0.905 | +82.2 | 0.207 |

The earlier inverters (1 µm nfet, 2.5 µm pfet) tripped above the balance level at every corner. With them the margin was +11 mV at tt, -15 mV in the worst of 20 samples and -4 mV at ff_hot, for a one after a zero, and the other inverter's output rose to 0.50 V (run C). Every decision was still right. The resize costs 12 ps in the tap-1 loop at ss_cold and 11 ps at ss_hot, and 16 ps of the error path's setup at ss_cold. The cause, the sizes tried and a first fix that narrowed the retiming window below its row are in `doc/failures/slicer-set-reset-trip.md`.

### Error retiming window

The `retime` bench steps the error clock against the data clock in steps of four interpolator codes, then one code at the two ends where the settings hand over, and checks every even and odd error bit against the slicer's decision (1 mV input). The window is the range of offsets, measured at the slicers' clock pins, over which every bit was retimed right. A window that reaches the end of the sweep (-20 codes with `rswap` = 0, +20 codes with `rswap` = 1) is shown with "at most" or "at least", because its end lies outside the sweep.

| Run D | `rswap` = 0, ps | `rswap` = 0, UI | `rswap` = 1, ps | `rswap` = 1, UI |
|---|---|---|---|---|
| ss_cold | at most -389 to +72 | at most -0.623 to +0.115 | -463 to at least +385 | -0.740 to at least +0.615 |
| ss_hot | at most -391 to +116 | at most -0.626 to +0.186 | -392 to at least +388 | -0.627 to at least +0.620 |
| ff_cold | at most -398 to +343 | at most -0.636 to +0.549 | -243 to at least +382 | -0.389 to at least +0.610 |
| ff_hot | at most -399 to +304 | at most -0.639 to +0.486 | -243 to at least +381 | -0.390 to at least +0.610 |

The scanner uses `rswap` = 0 up to offset 0 and `rswap` = 1 from one code on, so the two windows together reach from at least -0.62 UI to at least +0.61 UI around the data sample at every corner. The statistical eye at 1e-3 spans about -0.45 to +0.33 UI at tt (model, on the first lane's block measurements). With the scan mux in place the error decision reaches its deserialiser 31.7 ps ahead of the capture edge at ss_cold (47.7 ps with the earlier set and reset inverters, run C), against 154 ps without the mux (`retime` at ss_cold on commit bec0a56, whose error clock buffers had no dummy load). The cause and the sizing are in `doc/failures/scanmux-error-path-delay.md`.

## Crossed corners

The specification's ranges also allow slow devices at the high supply, fast devices at the low supply, and passives that fall the other way from the devices. Each block's shortest bench was run once at four such crossings (run X). `make crossed` runs them through `benches/crossed/crossed.toml`, a configuration outside `signoff/` that CI does not run, and writes a summary to `build/crossed/summary.txt`. Run X ran the same command in parts (the light benches, then `tap1` and `slicer`, then `retime`, and `slicer` once more after its offset row had been given its `as_printed` entry) so that no more than three ngspice runs were going at once. It took about 114 CPU minutes: 40 for the light benches, 13 for `tap1` and the first `slicer` run, 9 for the second and 52 for `retime`. Its rows repeat the block rows that hold at every corner, with their limits. The passives' crossings take the cold point of the slow corner and the hot point of the fast corner.

| Crossing | Devices | Supply, V | Temperature, °C | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.89 | -40 | high |
| ff_hot_lv | ff | 1.71 | 125 | low |
| ss_cold_rc_low | ss | 1.71 | -40 | low |
| ff_hot_rc_high | ff | 1.89 | 125 | high |

| Block | Figure | ss_cold_hv | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high | Limit | Result |
|---|---|---|---|---|---|---|---|
| rx_frontend | differential termination, ohm | 110.2 | 88.4 | 84.3 | 115.7 | | the spread of the five corners (85.0 to 114.8) grows to 84 to 116 |
| rx_frontend | return loss, dB | 24.5 | 23.0 | 20.6 | 22.1 | | |
| rx_vga | gain over 16 codes, dB | -5.3 to 6.8 | -6.0 to 4.8 | -5.4 to 6.0 | -5.9 to 5.5 | | |
| rx_vga | bandwidth at the highest gain, GHz | 2.05 | 2.50 | 2.41 | 2.21 | | |
| rx_vga | output common mode, V | 1.49 | 1.31 | 1.32 | 1.48 | | |
| rx_bias | each 25 µA output, µA | 22.9 | 27.8 | 30.2 | 21.2 | | |
| rx_summer | tap-1 range, mV | 103.4 | 99.1 | 94.9 | 105.1 | at least 90 | met |
| rx_summer | largest tap-1 step, mV | 6.92 | 6.63 | 6.35 | 7.03 | at most 8 | met |
| rx_summer | non-monotonic tap-1 steps | 0 | 0 | 0 | 0 | 0 | met |
| rx_slicer + rx_trimdac | offset after trim, no mismatch, mV | 0.03 | 0.03 | 0.13 | 0.03 | at most 12 | met |
| rx_slicer | threshold change with the previous decision, mV | under 0.05 | under 0.05 | 0.17 | under 0.05 | at most 1 | met |
| rx_slicer | lowest point of the StrongARM output that ends high, above its inverter's trip point, 1 mV input, mV | +64.6 | +66.1 | +87.0 | +83.1 | at least 20 | met |
| rx_slicer | highest point of the other inverter's output during the dip, V | 0.05 | 0.18 | 0.02 | 0.21 | | |
| rx_pi | codes, non-monotonic steps | 64, 0 | 64, 0 | 64, 0 | 64, 0 | 64, 0 | met |
| rx_pi | INL, degrees | 4.08 | 6.71 | 7.79 | 3.44 | at most 15 | met |
| rx_pi | smallest and largest step, ps | 13.6, 24.8 | 11.3, 30.4 | 10.7, 36.3 | 14.5, 24.8 | | |
| rx_clkbuf | delay, ps | 270 | 181 | 345 | 194 | | |
| rx_clkbuf | true-to-complement skew, ps | 11.5 | 4.4 | 7.9 | 2.8 | | |
| rx_clkbuf | duty cycle, % | 50.8 | 50.2 | 50.5 | 50.1 | | |
| rx_deser | byte errors | 0 | 0 | 0 | 0 | 0 | met |
| rx_deser | tap output settled after the clock, ps | 152 | 146 | 194 | 128 | | |
| rx_clkdiv | word-clock edges after reset release, of 4 | 4 | 4 | 4 | 4 | 4 | met |
| rx_clkdiv | ck4 delay after the data clock, ps | 264 | 240 | 328 | 209 | | |
| rx_deser + rx_scanmux | retimed bits wrong, of 180 | 0 | 0 | 0 | 0 | 0 | met |
| rx_deser + rx_scanmux | error decision ahead of its capture edge, worst, ps | 189.2 | 253.6 | 36.7 | 298.3 | | |
| rx_deser + rx_scanmux | window with `rswap` = 0, UI | at most -0.625 to +0.372 | at most -0.638 to +0.424 | at most -0.638 to +0.101 | at most -0.627 to +0.497 | down to -0.5 and up to +0.0625 | met |
| rx_deser + rx_scanmux | window with `rswap` = 1, UI | -0.504 to at least +0.619 | -0.517 to at least +0.608 | -0.766 to at least +0.599 | -0.379 to at least +0.621 | down to -0.031 and up to +0.5 | met |

The slicer's and the `retime` rows come from run X2, `signoff sim benches/crossed/crossed.toml slicer retime --corner ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high -j 2` on commit 75081ea, 2026-12-20, on the resized set and reset inverters, with the dip row that the crossed configuration now holds. It took about 28 minutes of ngspice time (the `retime` runs 6 to 7 minutes each, the `slicer` runs under a minute), timed from the run folders. The other rows come from run X. With the earlier inverters (run X) the output that ends high dipped 4 and 3 mV below their trip point at the two fast, hot crossings, and the other inverter's output rose to 0.42 and 0.49 V. The resized inverters cost the error path 13 ps of setup at ss_cold_rc_low (49.8 ps in run X, 36.7 ps in run X2), where the window with `rswap` = 0 is narrowest, and every row still holds there.

## Channel and bench

The backplane is 1.0 m of FR4 with two connectors, a 120-section RLGC ladder with skin-effect and dielectric branches: 14.99 dB of differential loss at 800 MHz (model, the line's S21 from `channel/backplane.param`; `tests/test_channel.py` holds it and the ladder to it). Its pulse response at the pads through the bench driver (800 mVppd, 3.5 dB de-emphasis) has cursors h-1 to h3 of 5.1, 120.5, 28.8, 15.3 and 11.6 mV (model, `model/channel.py`). The loss plot is `doc/plots/channel_loss.png`.
