# Incomplete precharge at ss_cold

After the latch fix a preset test at ss_cold still moved the threshold by ±1.4 mV with the last decision. The 1 um precharge pfets left the output that had been pulled to ground 5 mV below the other one when the next evaluation began. The output precharge pfets are now 2 um and a 1 um pfet shorts the two outputs while the clock is low, which brings the test to about ±0.3 mV.

Figures in this note: schematic, the `slicer` bench (`benches/slicer.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
