# Bias loop out of regulation at ff_hot

The first rx_bias used lvt pfets for the mirror. At ff_hot the reference node sat at 0.79 V instead of 0.6 V and every output gave 36 uA.

The mirror then needs its gate at 1.31 V, above the top of the pfet-input amplifier's output (its source node, 0.6 V plus one Vsg, about 1.29 V). The mirror now uses standard-Vt pfets, whose gate sits between 0.41 V (ss_cold) and 0.81 V (ff_hot), well inside the amplifier's range.

Figures in this note: schematic, the `bias` bench (`benches/bias.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
