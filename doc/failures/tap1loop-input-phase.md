# The 20 mV half of the tap-1 loop run had no input

The two sources that add the second 10 mV started an odd number of clocks after the first source's flip, so they cancelled it and the slicer saw 0 mV for the second half of the run. The decisions still alternated (the slicer then took 370 to 390 ps at tt), so the run looked valid. The added sources now start an even number of clocks after `tflip`, and the bench counts in `decision_errors` every decision whose tap-1 correction has the wrong sign or whose input is zero.

Figures in this note: schematic, the `tap1_loop` bench (`benches/tap1_loop.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
