# First rank missed slow decisions at ss_cold

With a 1 mV input the `retime` bench at ss_cold counted 5 retimed bits out of 180 that differed from the slicer's decision, all on the data and error paths. The data slicer's output settled 510 ps after its clock, leaving 115 ps before the first-rank edge, and the first-rank flip-flop failed to capture below about 135 ps. No decision was late on the slicer side.

The first-rank masters now close two inverter delays after the slaves open, so a decision that arrives just before the edge still passes through to the tap outputs. In a sweep of the data arrival on the block alone, the capture now fails only below about 25 ps at ss_cold, and the `retime` bench counts no mismatch in 180 bits at ss_cold and ss_hot. This uses hold time, which the slicers give because their outputs hold until after their next clock edge.

Figures in this note: schematic, the `deser` bench (`benches/deser.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
