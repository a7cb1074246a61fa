# Nipe datasheet (first cut)

Nipe is the receive half of a 1.6 Gb/s NRZ SerDes lane on SKY130, 1.71 to 1.89 V, -40 to 125 °C. This sheet gives what has been simulated so far. Every figure below comes from the schematic: the hand-written block netlists with estimated wire loads, simulated in ngspice at the corner. Nothing here is from an extracted layout, and nothing here comes from the adaptation logic, which is not built yet. Figures from the model are marked as such. What is not met or not built is listed in `signoff/pending`.

Corners: tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, -40 °C, resistors and capacitors high), ss_hot (ss, 1.71 V, 125 °C, high), ff_cold (ff, 1.89 V, -40 °C, low), ff_hot (ff, 1.89 V, 125 °C, low).

The runs named below:

- **Run S**: `signoff run signoff/nipe.toml` through `.ci/run` on a clean clone of commit a21e1c9, 2026-12-20.
- **Run B**: `signoff sim signoff/nipe.toml frontend vga bias clkbuf deser clkdiv --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on commit a21e1c9, 2026-12-20. These benches hold no row, so `signoff run` does not run them.

## Lane

PRBS7 through the bench driver, the backplane and the pads, 250 bits a corner, started from the power-on pin (run S, `benches/lane.py`). The codes are bench levels at the IP's digital pins, found by the model's reference adaptation on the model built from that corner's block measurements; the logic takes this over later. The transistor lane has no device noise, and a few hundred bits prove no low error rate.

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

The eye at tt is `doc/plots/summer_eye_tt.png` and the reference adaptation at tt is `doc/plots/training_tt.png`, both from run S.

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
| rx_summer | tap-1 range, mV | 110.2 | 108.4 | 108.3 | 111.8 | 110.6 | S |
| rx_summer | largest tap-1 step, mV (limit 8) | 7.40 | 7.28 | 7.26 | 7.51 | 7.42 | S |
| rx_summer | non-monotonic tap-1 steps | 0 | 0 | 0 | 0 | 0 | S |
| rx_summer | supply, µA | 951 | 848 | 780 | 1153 | 1066 | S |
| rx_slicer + rx_trimdac | worst offset after trim, 20 samples, mV (limit 12) | 2.03 | | | | | S |
| rx_slicer | worst offset before trim, 20 samples, mV | 32.9 | | | | | S |
| tap-1 loop | clock edge to odd summer within 1 LSB, ps (limit 545) | | 370 | 397 | | | S |
| rx_pi | codes, non-monotonic steps | | 64, 0 | 64, 0 | | | S |
| rx_pi | INL, degrees | | 4.77 | 3.34 | | | S |
| rx_pi + rx_clkbuf | largest edge move while the code steps, ps (limit 39) | | 21.2 | 15.1 | 10.6 | 10.8 | S |
| rx_pi + rx_clkdiv | divider miscounts while the code steps | | 0 | 0 | 0 | 0 | S |
| rx_clkbuf | delay, ps | 216 | 402 | 312 | 149 | 153 | B |
| rx_clkbuf | true-to-complement skew, ps | 9.2 | 2.2 | 9.9 | 6.5 | 5.4 | B |
| rx_clkbuf | duty cycle, % | 50.6 | 50.1 | 50.6 | 50.4 | 50.3 | B |
| rx_clkbuf | supply, mA | 0.75 | 0.65 | 0.68 | 0.85 | 0.94 | B |
| rx_deser | byte errors | 0 | 0 | 0 | 0 | 0 | B |
| rx_deser | byte valid before / after ck4 rising, ns | 2.24 / 2.70 | 2.11 / 2.79 | 2.13 / 2.76 | 2.30 / 2.66 | 2.29 / 2.66 | B |
| rx_deser + retiming | retimed bits wrong, of 180 | | 0 | 0 | | | S |
| rx_clkdiv | ck4 delay after the data clock, ps | 253 | 328 | 330 | 196 | 209 | B |
| rx_clkdiv | word-clock edges after reset release, of 4 | 4 | 4 | 4 | 4 | 4 | B |

The tap-1 loop was 586 ps at ss_cold and 604 ps at ss_hot with the first latch; the cause and the fix are in `doc/failures/tap1loop-latch-crossing.md`. The PI's INL at tt is 4.43 degrees, 64 codes, monotonic (`signoff sim signoff/nipe.toml pi --corner tt` on commit a21e1c9, schematic).

## Channel and bench

The backplane is 1.0 m of FR4 with two connectors, a 120-section RLGC ladder with skin-effect and dielectric branches: 14.99 dB of differential loss at 800 MHz (model, the line's S21 from `channel/backplane.param`; `tests/test_channel.py` holds it and the ladder to it). Its pulse response at the pads through the bench driver (800 mVppd, 3.5 dB de-emphasis) has cursors h-1 to h3 of 5.1, 120.5, 28.8, 15.3 and 11.6 mV (model, `model/channel.py`). The loss plot is `doc/plots/channel_loss.png`.
