# Trim threshold deck clocked from the operating point

The first trim-threshold deck drove its slicers from `rx_clkbuf` with the bench clocks starting at their midpoints. At tt it read a threshold of 20.6 mV at trim code 0 and 6.7 mV a code at codes ±32, while codes ±8 sat symmetric about 0.8 mV.

Cause: with both clock lines at the middle of their swing, the clock buffer's self-biased inverters hold the slicers' clock near mid-supply at the operating point, so every StrongARM starts half evaluated and the first decision of each trial depends on where the operating point left the latch.

Fix: the deck (`trim_deck` in `benches/lanedecks.py`) clocks its slicers from a 50 ohm pulse through two inverters sized like the clock buffer's last stages, so the clock starts low and every slicer starts precharged. Code 0 then reads 0.1 mV and the shift is 4.66 mV a code at tt. The same deck with a 50 ohm source instead of the summer's 840 ohm reads 4.1 mV a code, which is what the `slicer` bench's 50 ohm source sees; the summer's output resistance adds the slicers' kickback to the step, so the lane's figure is the 840 ohm one.

Figures in this note: schematic, the trim deck at tt run by a local driver that gave `benches/blocks.py` a tt kit header and the block netlists as signoff does.
