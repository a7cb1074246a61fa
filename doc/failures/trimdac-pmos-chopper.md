# Trim DAC sign chopper in pfets

The first single-wire trim DAC put its sign chopper in pfets, with gates at 0 V and sources on the trim outputs. A 2 um chopper could not pass 63 uA at full scale, so sel fell to 0.4 V at tt and the sources lost their headroom. At ss_cold even an 8 um chopper dropped sel to 0.5 V, because body effect lifts the pfet threshold to nearly the 1.1 V it has, and then the clear switches turned on and one step fell to 0.4 mV (DC code sweep of the schematic). A 0.15 um pfet_01v8_lvt has no model in the kit, a 0.35 um one leaked at ff_hot and compressed the top steps to 7.4 mV, and a 32 um pfet at 0.15 um only just worked at ss_cold while leaking 50 nA at ff_hot.

The chopper is now four 16 um nfets with their gates on the sign and its complement. They carry the DAC current as cascodes, sel sits near 0.85 V at ss_cold, and an off chopper switch has its gate at 0 V, so it does not leak.

Figures in this note: schematic, the trim DAC's own step and settling decks, which were not committed, and the `slicer` bench (`benches/slicer.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
