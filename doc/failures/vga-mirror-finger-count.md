# Tail mirror ratio set by the finger count

With the diode written as W=3 nf=1 and each tail as W=72 nf=24, the tails carried 27 times the diode current instead of 24, and the output common mode sat 40 mV low.

The kit's models shift Vt by a term in the device's total width, so one 3 um finger and a 72 um device of 3 um fingers do not match. The tails are now the diode's own unit instanced with m=24, which gives 23.99 at equal drain voltage.

Figures in this note: schematic, the `vga` bench (`benches/vga.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
