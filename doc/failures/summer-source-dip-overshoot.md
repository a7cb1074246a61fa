# Tap-1 source node dip gave a 10 to 17 mV overshoot

The CMOS decisions cross at mid-rail, where neither steering device can carry the tap current, so the pair's common source dips by 170 to 270 mV. It recovers through the device that has just turned on, which pulls the recovery charge from one output only. With 3 um steering devices and a sign switch in series with the common source, the full-code step overshot by 10 to 17 mV (more than one 7.3 mV step) and took 130 to 200 ps to settle within one step at every corner once the real slicers replaced the lighter-than-real stand-in load.

Two changes fixed most of it. The tap-1 cells now pick the straight or crossed pair themselves, which takes the sign switch and its channel capacitance off the common source (about 25 ps). The tap-1 steering devices are 10 um in two fingers, so the source recovers within the output's own transition, while taps 2 and 3, which switch well ahead of the sample, use 1.5 um devices to keep their drains off the outputs. The overshoot is now about one step, so the settling time moves by tens of picoseconds with small changes (46 to 77 ps at ss_cold, about 110 ps at tt). A pfet overlap path, a weak pull-up clamp on the source, skewed gate drivers and a cascoded cell bank were also tried and left out: each helped one corner and hurt another, slowed the edge or took DC current from the tap.

Figures in this note: schematic, the `tap1` bench (`benches/tap1.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
