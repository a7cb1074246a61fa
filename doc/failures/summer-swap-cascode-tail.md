# Sign swap behind the tap-1 pair left a slow tail

The first summer had one steering pair per tap and chose the sign with four cascode switches between the pair and the outputs. When the decision moved the current away from one side, that side's internal node lost its current and crept up towards vdd - Vth through the off cascode. The charge it drew came through the output, so tap-1 settling at full code took 154 ps at tt with a 5 mV tail, and the next edge found the node far from its operating point.

Each tap now has a straight and a crossed steering pair with their drains on the outputs, and the sign picks which pair's common source gets the DAC current. Every output sees one rising and one falling gate per tap, so the decision's gate feedthrough cancels.

Figures in this note: schematic, the `tap1` bench (`benches/tap1.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
