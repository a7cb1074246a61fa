# Byte load pulse too weak or too long

The byte register loads during a pulse from `ck4` falling (a NOR of `ck4` and a slow inverter of it). With the slow inverter's pfet 1 um long the pulse peaked at 1.08 V at ss_cold, because `ck4` falls in about 160 ps and the slow inverter started to end the pulse before the NOR's series pfets had pulled it up. With a 2 um pfet it lasted 840 ps at ss_cold and ended 1 ps before the next shift.

The pfet of the NOR that the slow inverter drives now sits at the supply, so it stays fully on while the slow node rises and only the NOR's nfet ends the pulse. With the slow pfet 0.8 um long the pulse lasts 255 ps at ff_cold to 540 ps at ss_hot and reaches 97 % of the supply (waveforms of the `deser` bench deck run directly in ngspice, schematic).
