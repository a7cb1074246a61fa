# Divider outputs fell slowly on power-on reset

In the first `clkdiv` run, `ck4` and `ck8` took 776 ps at tt and over 1 ns at ss_cold to fall after `por_n` went low. The clear passed through the second synchroniser flip-flop and then through each counter flip-flop's minimum slave keeper before reaching the output drivers.

`por_n` now clears the counter through a gate of its own (AND with the synchroniser output), and the same clear gates both output drivers. The outputs fall in 350 ps at tt and 430 ps at ss_cold, and the release still passes the two synchroniser edges.

Figures in this note: schematic, the `clkdiv` bench (`benches/clkdiv.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
