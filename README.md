# Nipe

Nipe is the receive half of a 1.6 Gb/s NRZ SerDes lane on SKY130, from the pads to 16-bit words at 100 MHz. It is built for a switch line card that talks across an FR4 backplane with two connectors, and it works from 1.71 to 1.89 V and from -40 to 125 °C. A 100 ohm termination and a CML VGA feed a half-rate, three-tap decision-feedback equaliser with StrongARM slicers. Tap 1 is fed back directly from the other half's slicer latch. Three CML phase interpolators make the data, edge and error clocks from bench quadrature 800 MHz clocks, and CMOS deserialisers bring the data, edge and error samples down to bytes at 200 MHz. Taps, gain and slicer offsets are adapted by sign-sign LMS, and a bang-bang CDR on the unequalised edge samples keeps the clocks on the data. Every block is a hand-written SPICE subcircuit on the kit's devices. The adaptation logic and the statistical model's bench follow later.

```
 pads+ESD   100R    CML VGA       even summer (tap1 tap2 tap3 DACs) --> data E, error E --+
 -- padp --[term]--[gain, mute]-+--> odd summer  (tap1 tap2 tap3 DACs) --> data O, error O --+--> 3 x deser 2:8
 -- padn --                     +--> edge E, edge O (unequalised) --------------------------+     (200 MHz)
                                                                                                  |
 bench I/Q 800 MHz --> PI data / PI edge / PI error --> clock buffers --> slicers, deserialisers  v
                                                    data clock /4, /8 (rx_clkdiv) --> word clock 100 MHz
```

## Results

From run S, `signoff run signoff/nipe.toml` through `.ci/run` on a clean clone of commit a21e1c9 (2026-12-20), schematic unless marked model:

| Lane bench at each corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| bit errors after alignment (schematic) | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared (schematic) | 172 | 172 | 172 | 171 | 171 | at least 127 |
| word bits checked against the slicers' decisions, mismatches (schematic) | 1200, 0 | 1200, 0 | 1200, 0 | 1200, 0 | 1200, 0 | 0 |
| word-clock edges after the power-on pin (schematic) | 16 | 16 | 16 | 16 | 16 | at least 10 |
| summer eye height, worse half, mVppd (schematic) | 176.4 | 169.4 | 192.3 | 179.0 | 181.0 | at least 70 at the slow corners, on the extracted core |
| summer eye width, UI (schematic) | 0.876 | 0.861 | 0.875 | 0.886 | 0.890 | at least 0.35 at the slow corners, on the extracted core |
| summer eye height of the model, same bits and codes, mVppd (model) | 188.4 | 179.3 | 202.8 | 192.9 | 192.5 | |
| model against schematic, eye height, % | 6.8 | 5.9 | 5.5 | 7.8 | 6.4 | at most 20 |
| energy of the whole IP, pJ/bit (schematic) | 11.82 | 10.12 | 9.91 | 14.43 | 14.24 | at most 32 at tt (stretch) |
| CPU seconds a bit, lane transient | 5.89 | 5.71 | 5.73 | 6.45 | 5.75 | |
| codes from the model's reference adaptation (model): gain, taps 1/2/3, dLev, PI data/edge/error | 9; 5/2/2; 32; 10/26/10 | 7; 5/2/1; 32; 63/15/63 | 10; 5/2/2; 32; 3/19/3 | 10; 5/2/2; 32; 50/2/50 | 12; 5/2/2; 32; 49/1/49 | |

| Row | Figure | Limit | Source |
|---|---|---|---|
| tap-1 loop, clock edge to summer within 1 LSB | 370 ps ss_cold, 397 ps ss_hot | at most 545 ps | schematic, `tap1_loop` |
| slicer offset after trim, worst of 20 samples at tt | 2.03 mV (32.9 mV before trim) | at most 12 mV | schematic, `slicer` |
| tap-1 DAC range and largest step, five corners | 108.3 to 111.8 mV, 7.51 mV | at least 90 mV, at most 8 mV | schematic, `tap1` |
| PI codes and INL, slow corners | 64 codes, monotonic, 4.77 degrees worst | 64 codes, at most 15 degrees | schematic, `pi` |
| PI edge move while the code steps, slow and fast corners | 21.2 ps at ss_cold, 10.8 ps at ff_hot; 0 divider miscounts | at most 39 ps | schematic, `pi_step` |
| retimed bits wrong at ss_cold and ss_hot | 0 of 180 | 0 | schematic, `retime` |

The summer eye rows are met on the schematic only. The specification holds them on the extracted DFE core put back into the lane, which is not drawn yet, so they stay open in `signoff/pending`. Each block's figures at every corner are in `doc/datasheet.md`. Plots: `doc/plots/channel_loss.png` (made by `channel/plot_loss.py`), and the even summer's eye and the reference adaptation at tt, `doc/plots/summer_eye_tt.png` and `doc/plots/training_tt.png` (made by `benches/lane.py` in run S, reduced to 64 colours).

Every figure names the bench that made it. "Schematic" means the hand-written block netlists with estimated wire loads, simulated in ngspice at the corner; nothing here is from an extracted layout yet. The lane's codes (gain, taps, slicer thresholds and interpolator codes) come from the model's reference adaptation, a sign-sign LMS and bang-bang CDR run on the model built from that corner's block measurements. The logic takes this over later. A transient run of a few hundred bits proves no low error rate, and the transistor lane has no device noise. What is not met or not built yet is listed, with its reason and best figure, in `signoff/pending`.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the SKY130 kit under `$PDK_ROOT`. The last line that `signoff run` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine:

```
make setup     # Python packages from requirements.txt
make test      # pytest, then signoff run signoff/nipe.toml over every bench and corner
```

`make lane` runs the lane alone at the typical corner (`CORNER=ss_cold` and so on for the others), `make blocks` runs every block bench at one corner, and `make model` runs the model's tests. CI runs `.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

## Lane run time

A 20-bit lane run at tt (schematic, a local run of the lane deck), timed before the lane bench's `minutes` was set, took 214 CPU s of transient for 15.75 ns, plus 172 to 234 s to expand the kit's subcircuits for the lane's 3000-odd devices (one ngspice thread; that run had the first-cut deserialisers, before they were made smaller). The first 250-bit run at tt (a local run of `benches/lane.py` on the blocks of that time) then took 4508 CPU s of transient, 18 CPU s a bit. In run S the lane transient took 5.7 to 6.5 CPU s a bit over the five corners and each corner's whole lane bench 1900 to 2250 CPU s, after the deserialisers were made smaller and the decks moved to the KLU solver. The lane bench's time-out is 90 minutes a corner, about 2.4 times the slowest corner's 2250 CPU s; signoff runs as many benches at once as it has cores (8 ngspice runs side by side were seen on this machine). `signoff run` runs the five corners side by side, and run S took 38 minutes on 8 cores, with block benches running beside it. A second `.ci/run` on a clean clone of commit 0907fcd (the same circuits, nothing else on the machine) took 21 minutes, with 3.3 to 3.5 CPU s a bit of lane transient, and gave the same lane figures.

## Layout of the repository

| Folder | Holds |
|---|---|
| `blocks/` | one subcircuit a file; `rx_lane.spice` is the wiring only |
| `channel/` | the backplane's parameters, its generated RLGC ladder and the loss plot's generator |
| `benches/` | ngspice decks for the blocks and the review findings, and the lane bench (`lane.py`) |
| `model/` | the Python model: channel, pulse responses, statistical eye, reference adaptation, measurements |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | interfaces, the design review, design failures and plots |
| `tests/` | pytest tests, `cases/` for inputs written here, `fixtures/` for inputs taken from elsewhere |

The channel and the driver are the project's own models, and no compliance with a standard is claimed.
