# Set and reset inverters tripped in the StrongARM's dip

With a 1 mV input, the StrongARM output that ends high fell to 0.988 V at ff_hot while the set and reset inverters (1 µm nfet, 2.5 µm pfet) tripped at 0.992 V, so the inverter that it drives rose to 0.50 V while the other inverter set the latch. The margin was +59 mV at ss_cold, +11 mV at tt, +8 mV at ff_cold and -4 mV at ff_hot, -15 mV in the worst of 20 mismatch samples at tt, and -4 and -3 mV at the two fast, hot crossed corners (run C and run X of the datasheet, one decision only). No decision was wrong, but a set and a reset pulse at once leave the SR latch to a race.

## Cause

Both StrongARM outputs discharge together until the pair regenerates, and with a small input they get close to the level at which the pair would balance. We found that level by putting the input on the threshold (0.1 µV above it), where both outputs hang together for the whole evaluation. The old inverters tripped above it at every corner, so any input small enough made both inverters trip.

| Corner | balance level, V | old trip point, V | lowest point at 1 mV, V |
|---|---|---|---|
| tt | 0.838 | 0.882 | 0.893 |
| ss_cold | 0.764 | 0.788 | 0.847 |
| ss_hot | 0.845 | 0.895 | 0.906 |
| ff_cold | 0.851 | 0.888 | 0.896 |
| ff_hot | 0.934 | 0.992 | 0.988 |

## Fix

The trip point was moved, not the dip. The dip's depth follows the input's size and the balance level, and raising that level takes a stronger pmos pair in the StrongARM, which moves the offset, the kickback and the precharge that the slicer's other rows rest on. The inverters' sizes do not change any of those.

Candidates, each in both inverters, without mismatch. The margin is the smallest over the five corners at 1 mV, the other output is its highest point at 1 mV, and the delay columns give the change in clock-to-q at 20 mV at ss_cold and ss_hot, and at 1 mV at ss_cold.

| nfet / pfet, µm | trip at tt / ff_hot, V | smallest margin, mV | other output, V | delay at 20 mV, ps | delay at 1 mV, ps |
|---|---|---|---|---|---|
| 1 / 2.5 (old) | 0.882 / 0.992 | -4 | 0.50 | 0 / 0 | 0 |
| 1 / 1.5 | 0.854 / 0.933 | +39 | 0.24 | +16.6 / +13.8 | +7.8 |
| 1 / 1 | 0.832 / 0.890 | +61 | 0.14 | +40.2 / +32.9 | +26.1 |
| 1.5 / 2.5 | 0.846 / 0.931 | +42 | 0.29 | +5.9 / +6.8 | +9.0 |
| 1.5 / 2 | 0.834 / 0.905 | +55 | 0.21 | +12.2 / +12.1 | +11.0 |
| 2 / 3 | 0.834 / 0.912 | +53 | 0.25 | +8.0 / +10.3 | +20.6 |
| 2 / 2.5 | 0.824 / 0.891 | +63 | 0.19 | +11.9 / +13.6 | +20.4 |
| 2.5 / 3.5 | 0.825 / 0.904 | +59 | 0.24 | +11.1 / +14.7 | +31.2 |
| 2 / 2 | 0.811 / 0.867 | +76 | 0.14 | +18.6 / +19.3 | +22.6 |

A narrower pfet lowers the trip point but weakens the pull-up of `s` and `r`. A wider nfet lowers it as far, but loads the StrongARM outputs, which slows regeneration from a small input. The 1 mV column matters most, because the error path retimes 1 mV decisions with 48 ps of setup at ss_cold.

The first fix was 2 / 2.5. It held the dip (a margin of +42.1 to +68.1 mV over 20 samples at tt, +94.8 mV at ff_hot), but the `retime` bench at ss_cold then found the error decision 21.7 ps ahead of its capture edge, against 47.7 ps before, and the window with `rswap` = 0 ended at +37.1 ps (0.059 UI), under the row's +0.0625 UI.

The inverters now have 1.5 µm nfets and 2 µm pfets. That is the old inverter's gate area (3.5 µm), so the StrongARM sees the load it had, and only the later trip costs time. The trip point is 0.834, 0.762, 0.837, 0.841 and 0.905 V at tt, ss_cold, ss_hot, ff_cold and ff_hot, 2 to 29 mV under the balance level at every corner. An input of 10 µV, near metastability, still lifts the other inverter's output to 0.45 to 0.58 V for a moment at four corners, but the inverter after it (`rb` for a one) then stays within 0.07 V of the supply.

The slicer bench now measures the dip for both decisions (a one after a zero and a zero after a one), each against its own copy of the inverter, and the rows `slicer_dip_margin` (20 samples at tt) and `slicer_dip_margin_corners` (every corner) hold the worse of the two at 20 mV or more.

| After the fix | margin, mV | other output, V |
|---|---|---|
| tt | +59.4 | 0.122 |
| tt, 20 samples | +32.0 to +58.3 | 0.115 to 0.182 |
| ss_cold | +86.1 | 0.016 |
| ss_hot | +68.4 | 0.104 |
| ff_cold | +54.7 | 0.184 |
| ff_hot | +82.2 | 0.207 |

At ss_cold the error decision now reaches its deserialiser 31.7 ps ahead of its capture edge, and the window with `rswap` = 0 still ends at +72.0 ps. The tap-1 loop takes 387 ps at ss_cold and 427 ps at ss_hot, against 545 ps (375 and 416 ps before).

Figures in this note: schematic. The balance levels and the candidates come from local decks built on the `slicer` bench's netlist at code 0 without mismatch (threshold by bisection, then one transient each at inputs from 0.1 µV to 20 mV above it, and the trip point of an inverter copy), run on commit c436f7e's netlists with the inverter sizes changed. The figures before the fix are from the datasheet's runs C and X. Those of the first fix are from `signoff sim signoff/nipe.toml slicer --corner tt` and `retime --corner ss_cold` on commit 4fa82ad, and `slicer --corner ff_hot` just before it on equal netlists, and those after the fix from run D of the datasheet.
