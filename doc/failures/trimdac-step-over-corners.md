# Trim step moved with the corner

With the trim outputs 0.25 V below the supply the step at the slicer input was 3.8 mV at ff_cold and 4.8 mV at ss_cold. The trim pair shares the tail with the input pair, and with their gates 0.15 V apart the ratio of their transconductances follows the threshold voltage. A smaller trim pair with larger loads held the step but compressed full scale to about ±200 mV.

Two fixed sinks of 23 units now pull the trim outputs to about 0.35 V below the supply, close to the summer's common mode, with the half-size trim pair. The step is 3.6 to 4.1 mV over the five corners and full scale is ±229 to ±257 mV.

Figures in this note: schematic, the trim DAC's own step and settling decks, which were not committed, and the `slicer` bench (`benches/slicer.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
