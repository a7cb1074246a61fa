# Bias start-up

Two start-up circuits failed before the one in the block.

The first pulled pbias down through a pfet whose source was pbias. With its body at vdd it stopped conducting near 1 V, where the mirror is still off at the cold corners, and the `bias` bench's supply ramp left every output at zero at ss_cold and ff_cold.

The second used an nfet pull-down driven from the amplifier's diode node. That node is also low when the loop is driven hard to one side, and the operating point at ss_cold settled there, with the reference node at 1.55 V and the kick still on.

The block now senses a copy of the mirror current, so the kick turns off only when current really flows. The supply ramp starts it at every corner.

Figures in this note: schematic, the `bias` bench (`benches/bias.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
