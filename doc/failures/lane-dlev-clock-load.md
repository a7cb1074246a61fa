# Error slicer's threshold at dLev disagreed with the trim table at ff_cold

The lane bench's dLev row compares the error slicer's threshold at the code that the lane loads (its trim plus dLev) with the model's threshold at the same code. At ff_cold it read 133.18 mV against the model's 139.40 mV, 1.42 trim steps, over the row's limit of one. At the other corners it was 0.41 to 0.83 steps (schematic, `signoff sim signoff/nipe.toml lane --corner C` on commits 95a1b4f and ace73dc).

Cause: both figures come from the trim deck, which clocked all its slicers from one pair of inverters. The trim table has five slicers on that clock and the dLev check two, so the check's clock edge was faster. A StrongARM's threshold shift for a given trim current follows the clock's edge rate, because the current acts for as long as the input pair integrates. With a load equal to three more slicers on the shared clock, the check read 137.57 mV.

Fix: each slicer in the trim deck has its own copy of the clock buffer's last two stages, loaded as one side of the error clock in the lane (one slicer, 60 fF for `rx_ckload` and 10 fF of wire). At ff_cold the threshold at +32 is then 139.04 mV with two slicers and 139.53 mV with the table's five, 0.11 steps apart, and the table itself stayed within 0.01 mV of the old one (schematic, the two decks run by hand with the kit header and netlists of the run above).
