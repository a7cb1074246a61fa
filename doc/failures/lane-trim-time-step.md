# Trim thresholds moved with the time step

With a 20 ps largest time step the trim deck's thresholds at codes ±32 came out 1.0 mV higher at tt than with 10 ps, and the change from 125 °C at 1.8 V to 125 °C at 1.71 V grew from 0.6 mV to 4 mV.

Cause: the decision of a slicer a few hundred microvolts from its threshold rests on the first picoseconds of regeneration, which a 20 ps step integrates too coarsely, and by a different amount at each supply and temperature.

Fix: the trim deck keeps a 10 ps largest step; 5 ps gives the same thresholds to within the search's 0.24 mV at tt. The clock decks keep 20 ps, which moves clock edges by at most 1.8 ps against 10 ps.

Figures in this note: schematic, the trim and interpolator decks at tt run by a local driver that gave `benches/blocks.py` a tt kit header and the block netlists as signoff does.
