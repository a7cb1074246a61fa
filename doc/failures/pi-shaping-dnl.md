# First interpolator cut had a DNL near one code

With 34 fF across the shaped I and Q nodes and 53 fF across the summing node, the interpolator alone (its output zero crossing, 10 fF load, tt) gave 8.4 degrees of INL, and its steps ran from 11 to 38 ps (DNL 0.94 LSB). The steps bunched in the middle of each quadrant, where the weighted sum of two barely rounded edges jumps from one edge to the other.

The shaped nodes were too fast (about 100 ps). Raising their capacitor to 64 fF gave 5.5 degrees and 0.38 LSB on the same run. Raising the summing-node capacitor to 102 fF instead gave nearly the same (5.4 degrees) but cut the output swing from 0.95 to 0.90 Vppd, so the shaping capacitor was the one raised.

Figures in this note: schematic, the `pi` bench (`benches/pi.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
