# ck4 duty cycle moved the byte window

With the reduced divider the deserialiser's bytes changed about 70 ps later relative to `ck4` rising than before (`deser` bench at tt, schematic), although the byte register itself was no slower. `ck4` was high for 2.58 ns of its 5 ns period. It fell 80 ps later after its clock edge than it rose, because `sa` rises through the slave's hvt pass pfet and then turns on a single 1.5 um output nfet.

The slave pass pfets of the two output flip-flops are now twice as wide and the output nfets driven by `sa` and `sc` are 3 um. `ck4` is high for 2.51 ns, and the byte window is back within a few picoseconds of its earlier place at tt.

Figures in this note: schematic, the `clkdiv` bench (`benches/clkdiv.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
