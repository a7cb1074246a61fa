# Long start-up device without a valid model at ss_cold

A 0.42 um x 20 um nfet used as the start-up's weak pull-down stopped the ss_cold run with "Pclm is not positive". The kit's bin for that length has a negative Pclm at the ss corner. The weak devices are now 8 um long and stacked, which every corner accepts.

Figures in this note: schematic, the `bias` bench (`benches/bias.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
