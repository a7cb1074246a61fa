# Summer outputs coupled to each other in the drawn core

The first clean extraction of `rx_dfe` put 67 fF of wiring on each summer output, 18 fF of it between `outp` and `outn`. Their met1 tracks were packed onto neighbouring tracks in several rows, and their met3 spines ran side by side down the column. For the differential output a capacitor between the two sides counts twice, so the summer saw about 100 fF of wiring against the 15 fF that the schematic's estimate carried.

Fix: the two outputs keep a track between them in every row (as do the tap-1 decision wires in the steering row), their spines sit either side of the `vss` spine next to the rows, and the steering quads and split pairs of taps 2 and 3 are in rows of their own with the output devices next to the spines. The outputs then carry 52 and 62 fF, of which 1.4 fF is between them (layout, `signoff extract signoff/rx_dfe.toml rx_dfe`, capacitors summed over the extracted netlist). What remains is the length of the rows and the spine through five rows and the slicer.
