# Trim DAC bits were not binary

Bits sized by width (0.5 um for bit 0 up to 16 um for bit 5, all 8 um long) gave a step three times the mean at the 31 to 32 carry, and the same widths drawn as fingers made the large bits weak and the DAC non-monotonic. The models shift Vt with the total width and bin by it. Every bit is now the one 0.5/8 um unit with the multiplier m, its mismatch scaled with the kit's mult parameter. Twenty mismatch seeds at tt give steps between 0.5 and 1.3 LSB, monotonic in every seed.

Figures in this note: schematic, the trim DAC's own step and settling decks, which were not committed, and the `slicer` bench (`benches/slicer.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
