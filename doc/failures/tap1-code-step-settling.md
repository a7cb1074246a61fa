# The tap DACs settle for tens of nanoseconds after a code step

The first transient version of `tap1` on `rx_dfe` set the decisions by clocking and then stepped the code wires every nanosecond, reading both summers at the end of each window. The readings were off because the summer's output keeps moving for tens of nanoseconds after cells switch, by a fraction of a millivolt a cell. Time constants that long point to the bias lines, whose gates carry large capacitance on high-impedance nodes, but the node was not isolated. After the jump from code 0 to -15 the output read 3.6 mV high 1 ns later, and the largest step came out at 8.62 mV against 6.79 mV from operating points of the summer alone. With 5 ns a code the steps read 6.70 to 6.87 mV, and with 10 ns 6.73 to 6.79 mV, still 0.03 mV off at the smallest step. The 10 ns version took 175 CPU s a run at tt.

Fix: the transient holds each set of codes for 1 us under gear integration with a maximum step of 1 us, so the step size grows to hundreds of nanoseconds once the edges have passed and each window ends at its DC value, for about 21 time points a window. Against the operating points of the earlier bench at tt the range, steps, taps 2 and 3, common mode, supply current and large-signal gain agree to 0.0002 mV or better.

The settling measurement at the end of the same run needed two more changes. A `meas ... when` result is kept to seven significant digits, which is 10 ps at 80 us, so the bench takes the time from a `trig ... targ` pair, which keeps the difference. With the step size left to the error control, the settling read 120.9 and 117.6 ps against 75.0 and 80.7 ps with the step held near 5 ps, so a dummy source has corners every 20 ps for 800 ps after each timed clock edge (74.6 and 80.1 ps, and 74.8 and 80.5 ps with 10 ps corners).

Figures in this note: schematic, copies of `benches/tap1.sp` under change, run with `signoff sim` on the block netlists of commit 7175b7f at tt, one or two runs at once beside other simulations; those runs' logs were not kept.

The holds were later cut to 200 ns (`doc/failures/tap1-bench-cpu.md`), where every reading is within 0.002 mV of the one at 1 us.
