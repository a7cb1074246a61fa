# Byte load pulse too weak or too long

The byte register loads during a pulse from `ck4` falling (a NOR of `ck4` and a slow inverter of it). With the slow inverter's pfet 1 um long the pulse peaked at 1.08 V at ss_cold, because `ck4` falls in about 160 ps and the slow inverter started to end the pulse before the NOR's series pfets had pulled it up. With a 2 um pfet it lasted 840 ps at ss_cold and ended 1 ps before the next shift.

The NOR's pfet driven by the slow node now sits at the supply, so the node between the two pfets is already charged when `ck4` falls and the pulse rises at once. With the slow pfet 0.8 um long the pulse lasts 255 ps at ff_cold to 540 ps at ss_hot, reaches at least 94 % of the supply, and ends at least 358 ps before the next shift (waveforms of the `deser` bench deck run directly in ngspice at the five corners, schematic).

Figures in this note: schematic, the `deser` bench (`benches/deser.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
