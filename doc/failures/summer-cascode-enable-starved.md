# Cascoded cell enable starved the DAC

To keep the cell drains off the tap's common source, the enable switch was made a low-Vth cascode with its gate driven to the bias line vb instead of vdd. The cascode's gate-source voltage at 9 uA (0.5 to 0.75 V with body effect, worse for narrow devices) left the cell's drain at 0.06 to 0.2 V, so the L = 1 um source went into triode and tap 1 lost 30 to 55% of its range.

In a test copy, an ideal bias about 0.3 V above vb restored the current, but it only moved full-code settling at tt from about 125 ps to 105 ps, because most of the dip charge sits on the common source itself. The enable went back to a plain switch driven from vdd.

Figures in this note: schematic, the `tap1` bench (`benches/tap1.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
