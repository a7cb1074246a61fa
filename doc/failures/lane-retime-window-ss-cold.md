# Retiming window search missed its upper limit at ss_cold

The retiming deck searched the upper limit of the plain error path's window between +100 and +600 ps and checked bit 2. At tt it found -860 to +290 ps. At ss_cold every upper trial failed and the bench stopped with "the upper limit lies outside the search".

Cause: two things. At ss_cold with a 1 mV input the odd error slicer's rising decision comes 561 ps after its clock edge, against 447 ps for the even slicer's falling one, so the window closes near +90 ps, below the search. And the error clock buffer, started from the middle of its swing, loses its first edge, so at bit 2 the first rank had no earlier decision to hold and its power-up state stood in for one.

Fix: the upper search starts at -250 ps and the deck checks bit 3, which always has a decision before it (`measure_retime` in `benches/blocks.py`). At ss_cold the window is then -1026 to +93 ps.

Figures in this note: schematic, the retiming deck at tt and ss_cold run by a local driver that gave `benches/blocks.py` the corner's kit header and the block netlists as signoff does.
