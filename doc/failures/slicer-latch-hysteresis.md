# Slicer threshold followed the previous decision

With the SR latch's pull-up pfets driven straight from the StrongARM outputs, the 20-sample offset bench at tt left up to 9.3 mV after trim, and one sample's threshold moved by more than 40 mV between a latch preset to one and to zero. Both StrongARM outputs fall to about 1.0 V before they regenerate, so the pull-ups turn on while the decision is still open, and only the side whose latch output must change carries its Miller charge.

Each StrongARM output now drives only an inverter, whose output starts low whatever the latch holds, and the latch takes its drive from these and a second pair of inverters. The preset test gives ±0.04 mV at tt and about ±0.3 mV at ss_cold.

Figures in this note: schematic, the `slicer` bench (`benches/slicer.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
