# Single-inverter master clock closed the pass nfets early

The first-rank master clock was made one inverter from the opposite pin instead of two, with both devices 0.45 um long. At ss_cold (schematic) its nfet edge came 71 ps and its pfet edge 176 ps after the pin, against 125 ps and 106 ps for the old two-inverter chain. The arrival sweep on the block alone then captured a falling `de` only down to 2 ps before the edge, where the old chain had reached -46 ps.

The nfets are now 1.3 um long and the pfets 0.25 um long and 0.84 um wide, which puts both edges 134 to 140 ps after the pin. The sweep now captures a rising `de` arriving 20 ps after the edge and a falling one arriving 38 ps after it.

Figures in this note: schematic, the `deser` bench (`benches/deser.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
