# Tap-step measurement read the latch's power-up state

The lane bench at tt stopped with "tapstep: tap 3 made no step" in CI, and after the slicer's latch was changed the same deck showed every tap's step as a pulse one clock period long.

Cause: the deck flipped the slicer's input two clock periods after the clocks started and took the summer level just before the deciding edge as the level before the step. The first decision after start-up and the decision after the flip reach tap 3 through two flip-flops, so at the deciding edge tap 3 still held the latch's power-up state. Which state that is depends on the latch, so the measurement passed with one latch and failed with the other.

Fix: the flip comes four clock periods after the clocks start (`measure_tap_timing` in `benches/lane.py`), so the decision before the flip has reached tap 3. At tt the deck then gave 204, 731 and 1350 ps from the deciding edge to the middle of the tap-1, tap-2 and tap-3 steps.

Figures in this note: schematic. The failure is from the CI run of `signoff run`; the pulse and the figures after the fix are from the lane bench's tap-step deck at tt, run by a local driver that gave `benches/lane.py` a tt kit header and the block netlists as signoff does.
