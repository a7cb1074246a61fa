# Interpolator table read before the clock path had settled

The lane bench's interpolator deck read each code's first data-clock edge after 1.6 ns from an operating point with the clock lines at a rail. Its table differed from a settled one by up to 18 ps, depending on the code (tt).

Cause: the clock buffer's coupling and the interpolator start from an unbalanced operating point. With the clocks started at their midpoints the first data-clock edge still comes a period late, the second is 1.4 to 13 ps from its settled place and the third within 0.2 ps (a 12 ns run at tt, code 0).

Fix: one run steps the code once a period after three settling periods, each step toggling one wire about half a UI after the edge it follows, and reads the first edge after 3.9 ns as code 0 (`measure_pi` in `benches/blocks.py`). The whole-lane calibration reads its clocks after the same 3.9 ns.

Figures in this note: schematic, the interpolator decks at tt run by a local driver that gave `benches/blocks.py` a tt kit header and the block netlists as signoff does.
