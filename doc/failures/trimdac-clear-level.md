# Trim DAC clear level too low at ss_cold

With the clear switches' gates 0.5 V below the supply and the bit switches at up to 5 uA/um, the clear bits' sources sat at 0.26 to 0.34 V at ss_cold, where their output conductance is 9 %/V. The zero-code offset grew to 0.5 mV at the DAC output and the step across zero to 8.9 mV against 7.9 mV elsewhere (DC code sweep of the schematic at ss_cold).

The clear level is now 0.45 V below the supply, and every switch from bit 2 up, like the fixed source's switch, carries about 2 uA/um. The clear sources sit at 0.33 to 0.42 V at ss_cold, steps span 7.9 to 8.2 mV there, and the clear switches of set bits still leak under 0.2 % at ff_hot.

Figures in this note: schematic, the trim DAC's own step and settling decks, which were not committed, and the `slicer` bench (`benches/slicer.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
