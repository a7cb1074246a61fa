# Bench clock inverter without a valid model at ff

The slicer bench stopped at ff_cold and ff_hot with "u0 at current temperature is not positive" for its last clock inverter, a 6 um nfet in two fingers. The kit's fast-corner bin for 3 um fingers at 0.15 um has a negative mobility. The bench's clock inverters now have one finger, as every device in the slicer and trim DAC does.

Figures in this note: schematic, the `slicer` bench (`benches/slicer.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
