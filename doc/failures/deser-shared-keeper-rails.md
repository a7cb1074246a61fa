# Byte latches with shared keeper rails did not load

The first pulsed byte register gave its eight latch keepers a shared supply and ground rail, each switched off by the load pulse, so that no pass gate would fight a keeper. In the `deser` bench at tt (schematic) it counted 17 byte errors. A latch whose keeper holds the other state connects the shared rail to its own storage node, which its pass gate drives from the shift register during the pulse, so the rails never floated and the latches that had to flip stalled near mid-supply.

Each latch now has its own keeper. Its pull-down passes through a minimum nfet that the pulse turns off, and its pull-up is a 1 um long pfet that the pass nfet overdrives. The `deser` bench reads no byte error at any corner.

Figures in this note: schematic, the `deser` bench (`benches/deser.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
