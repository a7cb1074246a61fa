# VGA output common mode under mismatch

In twelve mismatch samples at tt (tt_mm models, op only) the output common mode had a sigma of 26 mV. The window is 1.3 to 1.5 V and the supply alone uses 180 mV of it, so this was far too much.

Nearly all of it came from the single small diode unit that sets the 24:1 tail ratio. Each unit now drops 35 mV on its own high-resistance poly, which brings the sigma to 11 mV in the same samples. A larger unit would do better but brings back the source-node capacitance that peaks the low-gain codes.

Figures in this note: schematic, the `vga` bench (`benches/vga.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
