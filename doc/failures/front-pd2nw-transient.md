# Pad diode to vdd stalled every transient

The first frontend used `sky130_fd_pr__diode_pd2nw_05v5` from each pad to vdd. Any transient that contained it stopped with "Timestep too small" within the first picoseconds, even with a DC input and the diode alone on a 50 ohm source, at every corner. The VGA compression run failed at ff_hot through it.

The cause is the model's internal series resistance node together with its very small saturation current. Removing either from a copy of the model lets the run finish.

The frontend now uses the kit's ESD variants, `sky130_fd_pr__diode_pd2nw_05v5_esd` and `sky130_fd_pr__diode_pw2nd_05v5_esd`, which tie off the internal resistance and put a 1.1 ohm head in series. The area is given as 56.5 um^2 because the ESD variant multiplies it by 1.54, which keeps the junction capacitance of the original 87 um^2.

Figures in this note: schematic, the `frontend` bench (`benches/frontend.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
