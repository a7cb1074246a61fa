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

RESULTS_TABLE

Every figure names the bench that made it. "Schematic" means the hand-written block netlists with estimated wire loads, simulated in ngspice at the corner; nothing here is from an extracted layout yet. The lane's codes (gain, taps, slicer thresholds and interpolator codes) come from the model's reference adaptation, a sign-sign LMS and bang-bang CDR run on the model built from that corner's block measurements. The logic takes this over later. A transient run of a few hundred bits proves no low error rate, and the transistor lane has no device noise. What is not met or not built yet is listed, with its reason and best figure, in `signoff/pending`.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the SKY130 kit under `$PDK_ROOT`. The last line that `signoff run` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine:

```
make setup     # Python packages from requirements.txt
make test      # pytest, then signoff run signoff/nipe.toml over every bench and corner
```

`make lane` runs the lane alone at the typical corner (`CORNER=ss_cold` and so on for the others), `make blocks` runs every block bench at one corner, and `make model` runs the model's tests. CI runs `.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

LANE_TIMING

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
