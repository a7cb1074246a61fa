# Termination spread over corners

The termination is meant to hold 100 ohm within about 10 % over the five corners. Three versions were run, all as schematic.

| Attempt | Resistor a side | Run | Worst low | Worst high |
|---|---|---|---|---|
| 1 | salicided `res_generic_po`, 10 um x 10.6 um | `frontend` bench | -15 % (ff_cold) | +31 % (ss_hot) |
| 2 | eight `res_high_po` strips, w 1.41, l 0.5 | resistor alone, operating point | -14 % (ff_cold) | +15 % (ss_hot) |
| 3 | four `res_high_po` strips, w 2.85, l 0.47 | `frontend` bench | -15.1 % (ff_cold) | +14.8 % (ss_hot) |

The kit's res corners alone move the high-resistance poly by +13.8 % and -14.8 % and the salicided poly by +15 % and -13 %, and each slow corner pairs res high with both temperatures. No kit resistor moves against them, so a fixed termination cannot get inside 10 %. Attempt 3 is kept, because its mostly-head strips have almost no temperature coefficient and four wide strips carry the DC current of a long run more easily than eight narrow ones. Holding 10 % would need a trimmed termination, which the interface has no code for.

Figures in this note: schematic, the `frontend` bench (`benches/frontend.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
