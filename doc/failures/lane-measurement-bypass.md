# Device bypass gave the lane a false operating point at ss_cold

To save CPU the measurement decks were run with ngspice's device bypass (`.options bypass=1`). At tt it moved clock edges by under 0.3 ps and trim thresholds by under one search step, and cut the retiming deck's time by about 30 %. At ss_cold the whole-lane clock calibration then showed no clock edge after the first 73 ps.

Cause: with bypass the operating point of the whole lane converged to a false solution of the bias loop, with its reference node at 1.64 V instead of 0.59 V and the mirror gate pulled to 0.65 V. Every tail ran far above its current, the interpolators' outputs sat at 0.05 V and the clock buffers never switched. Without bypass the same deck finds 0.59 V.

Fix: no deck uses bypass (`Run.spice` in `benches/blocks.py`).

Figures in this note: schematic, the calibration deck at tt and ss_cold run by a local driver that gave `benches/blocks.py` the corner's kit header and the block netlists as signoff does.
