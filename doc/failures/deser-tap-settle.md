# Deserialiser tap outputs settled too late

The first deserialiser clocked every flip-flop from a local inverter pair and drove the tap outputs through two inverters from a minimum slave. In the `deser` bench at tt the tap outputs reached 90 % of their swing 300 to 475 ps after the clock edge, against about 200 ps at ss_cold. The local inverter cost about 50 ps, and the slave node and the second output stage each took 60 to 90 ps.

The tap flip-flops now take their slaves straight from the `ck`/`ckb` pins. The slave is split into a true and a complementary side, each driven from its own master inverter, so both tap outputs come one inverter after the slave. The `deser` bench now reads 197 ps at ss_cold and 158 ps at tt. Note that each deserialiser now loads each clock pin with about 23 fF.

Figures in this note: schematic, the `deser` bench (`benches/deser.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
