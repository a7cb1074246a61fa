# Uneven met3 neighbours on the slicer's input and output spines

The first clean extraction of `rx_dfe_slicer` gave inp 3.24 fF and inn 3.46 fF of wiring capacitance, but not in mirror image. The inp spine ran 0.31 um from a vdd power spine (1.57 fF against 0.16 fF on inn), and after that spine was moved the inn spine still had the on1 spine 1.3 um away (0.78 fF inn to on1, nothing from inp to on2). Because on1 and on2 fall together at the start of each decision, coupling into one input only is a differential kick during the decision. The inputs also coupled to x1 and x2 unequally (inp to x1 0.42 fF, inn to x2 0.20 fF), because the two spines crossed different columns. The outputs had the same kind of fault: the qb spine ran beside a vss power spine and q beside nothing, which gave q 7.16 fF and qb 7.78 fF.

The input spines now sit between three vss shield spines tied to the axis strap, and the power spines were moved away from q and qb. The extraction then gives inp 4.74 fF and inn 4.79 fF, with every coupling to x1, x2, on1, on2 and clk equal to its mirror within 0.03 fF, and q 6.93 fF and qb 6.96 fF. The shields cost about 1.5 fF on each input.

Figures in this note: extracted (Magic, `ext2spice cthresh 0`, ground and coupling capacitance of the top-level wiring summed), from runs of `layout/run_slicer.tcl` on the layout of that time, before and after each change; those runs' logs were not kept.
