# Clock buffer skew of 15 ps at ss_cold with the data load

With 6/12 um drivers the data clock buffer met the 20 ps complementarity at every corner, but only just at ss_cold: ck rose 15.4 ps after ckb fell and the duty cycle was 48.8 %. The edge buffer with its two slicers showed 1.5 ps at the same corner.

Each phase is its own chain, so the skew is the chain's rise delay minus its fall delay. The pfet of the last stage was too weak for about 100 fF at ss_cold. Cross-coupled inverters at the outputs (a quarter of the drivers) made it worse (19.0 ps), because they add load with the same weak pull-up. Widening the driver pfets from 12 to 14 um gives 1.7 ps at the data load and 7.4 ps at the two-slicer load at ss_cold (clkbuf bench, schematic). A 15 um pfet gave 6.3 and 10.0 ps.

Figures in this note: schematic, the `clkbuf` bench (`benches/clkbuf.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
