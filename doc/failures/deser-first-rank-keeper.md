# Always-on slave keeper slowed the first rank's late capture

The first rank was given the tap-3 flip-flop's slave keeper, a cross-coupled pair of minimum inverters that is always on. In the arrival sweep on the block alone at ss_cold (schematic), data rising at `de` was then captured only when it arrived 44 ps or more before the `ckb` edge, against 23 ps for the clocked keeper, and a capture 64 ps ahead reached 90 % at the tap 46 ps later. A decision that arrives while the slave is already open has to overturn the keeper at full strength.

The first rank's keeper is now the same cross-coupled pair with a clocked head pfet and foot nfet, so it is off while the slave is open, as the clocked keeper was. The tap-3 flip-flops keep the always-on pair, because their input settles 450 ps before the edge.

Figures in this note: schematic, the `deser` bench (`benches/deser.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
