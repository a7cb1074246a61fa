# Clock buffer coupling settled over several nanoseconds

The first clock buffer coupled the preamp to its self-biased inverters through 100 fF with 100 kohm of feedback. Started from the balanced operating point, the data clock's rising edge still moved by 7, 6, 4 and 3 ps on successive clocks at tt, and the duty cycle crept from 46.7 % to 49.2 % over five clocks. A per-code run of the interpolator bench would have read the settling as phase error.

The coupling pole sat near 3.5 ns in large signal. The fix is 30 fF with 60 kohm, which puts the pole near 1 ns with 90 % of the swing still reaching the inverter's 3 fF gate. The third edge after start is now within 0.2 ps of its final place at tt and ss_hot, and the benches start every clock line at its 1.25 V midpoint so that the operating point is the balanced one.

Figures in this note: schematic, the `clkbuf` bench (`benches/clkbuf.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
