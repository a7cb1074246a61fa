# VGA peaking at the low-gain codes

The first VGA had 144 um tails (L 0.5) and degeneration switches sized for a Ron of 5 % of their segment. At G = 0 its gain at 1.6 GHz was 4 dB above the 400 MHz value, with a 5.8 dB peak near 2.6 GHz (`vga` bench, tt, schematic).

The cause is capacitance on the source nodes. With 2.2 kohm of degeneration it makes a zero near 1.4 GHz. The tails' drain junctions and overlap, and the junctions of the 15 off switches behind their half-segments, were most of it.

The tails became 24 units of 2 um x 0.35 um a side, and the switches were cut to a quarter (Ron near a fifth of the segment). The G = 0 peak is now under 0.9 dB at every corner, and G = 15 keeps 1.9 GHz of bandwidth at ss_hot.

Figures in this note: schematic, the `vga` bench (`benches/vga.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
