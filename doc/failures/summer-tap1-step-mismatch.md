# Tap-1 step over 8 mV under mismatch

Without mismatch the largest tap-1 step was 7.51 mV at ff_cold, 0.49 mV under its row, and nothing held it with mismatch. Two changes were needed.

The unit source (W = 1.12, L = 1) was first made one device of four times the area at the same W/L (W = 2.1, L = 2). The `tap1` bench, still without mismatch, then gave a largest step of 8.25 mV at ff_cold and 8.63 mV at ss_hot. The L = 2 device carries 10 to 19% more current than its W/L against the L = 1 bias diode, by a different amount at each corner. The source is now two L = 1 devices in series (W = 2.16 each), which keeps the bias diode's channel length with four times the area of a tap-2 cell, and gives 7.06 mV at ff_cold and 6.56 mV at ss_hot.

The first 20-sample run at ff_cold then gave largest steps of 7.2 to 8.3 mV, with 4 of the first 12 samples over 8 mV. The steps of one sample did not scatter cell by cell. They grew steadily towards full code on one output and shrank on the other (8.25 mV down to 6.39 mV across the codes in the worst sample). The cause was the split pair, which carries the current of the disabled cells. Near full code it carries one or two cells' current in weak inversion, where its Vth mismatch (4.7 mV σ at W = 1, L = 0.5) sends most of that current to one output. The split pair of tap 1 is now W = 4, L = 2 (the same W/L, 1.2 mV σ). The worst sample's steps then lie between 6.99 and 7.48 mV.

With both changes the 20 samples at ff_cold gave a largest step of 7.20 to 7.69 mV and a range of 102.0 to 108.6 mV. The other corners then showed that the stacked source does not follow the single bias diode: without mismatch the largest step was 7.55 mV at ss_cold and 6.21 mV at ff_hot (range 92.8 mV), a spread of 20% where the single source had 3%. The stack's upper device stands on the lower one's drain, and that body bias moves with the corner. The tap-1 cells now take their gate from a replica, a stacked diode of four unit sources in parallel, fed with four cells' current by one L = 1 device on the bias diode and a pfet mirror. Without mismatch the largest step is then 6.55 to 6.94 mV and the range 97.8 to 103.8 mV over the five corners, the largest step at ff_hot.

Figures in this note: schematic, `signoff sim signoff/nipe.toml tap1` at the corners named (20 samples where a sample count is given), on the netlist of each step. The worst sample's steps come from a local copy of that sample's deck that prints each step.
