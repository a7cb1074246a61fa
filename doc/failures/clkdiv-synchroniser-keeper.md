# Reset release took three clock edges

In the first `clkdiv` run of the reduced divider at tt (schematic) the release took three rising edges of `ck` instead of two. The second synchroniser latch rose only to about mid-supply while it was open and fell back when it closed, because its keeper nfet (0.42 um wide, 1 um long, about 50 uA at half supply) was as strong as the minimum pass pfet that wrote the high.

The keeper nfets of both latches are now 2 um long (25 uA at ss_cold) and the pass pfets 0.84 um wide, and the release takes two edges at every corner.

Figures in this note: schematic, the `clkdiv` bench (`benches/clkdiv.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
