# Lane ran unpowered

The first lane decks drew no supply current: every node of the lane sat near 0.5 V, charged through the pad diodes, while the bench's supply node was at 1.8 V.

Cause: ngspice's parameter handling. On a subcircuit instance line of more than about a hundred nodes, a node whose name is also a parameter is read as that parameter. The kit header defines `.param vdd`, so the lane's supply node `vdd` became a new floating node `{vdd}`. Instance lines of up to a hundred nodes, and every block bench, are not affected.

Fix: the lane decks name the supply net `avdd` (`LANE_SUPPLY` in `benches/lanedecks.py`).

Figures in this note: schematic, the first full-lane decks at tt.
