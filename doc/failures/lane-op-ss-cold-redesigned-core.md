# Lane operating point at ss_cold with the redesigned core

The first lane bench at ss_cold on the redesigned core and the run P5 layout (`signoff sim signoff/nipe.toml lane --corner ss_cold -j 1` on commit 63f4934) measured its blocks in 265 CPU s and then did not finish the lane transient within the bench's 60-minute time-out. The same deck finished its whole 108.9 ns transient in 824 s when rerun by hand, and the deck from before the redesign took 806 s the same way. The difference was the ngspice settings that signoff's runs carry (`ngbehavior=hsa` among them): rerun with those, the lane's operating point failed dynamic gmin stepping, true gmin stepping and then source stepping (singular matrix at `xlane.ckeb`), and ngspice fell back on its default transient operating point, which runs 10 µs of the whole lane before the bench's transient starts.

The operating point had little margin before. At ff_cold a looser `reltol` had already tipped it into source stepping (`doc/failures/lane-op-ff-cold-reltol.md`), and here the faster core and the ten zero-volt meters of the supply groups were enough. Removing the meters alone let true gmin stepping finish, and `.nodeset` on the four tap-1 wires did not help. Neither is a fix.

Fix: `LANE_OPTIONS` gives the operating point more Newton iterations (`itl1=500 itl2=200`), which act on the operating point alone. With them dynamic gmin stepping completes at ss_cold. The lane bench at ss_cold then met every row, with no bit error in 132 compared bits, a 166.2 mVppd summer eye, the model 15.0 % above it and 11.75 pJ/bit (extracted core, commit 2fadeda, 1653 CPU s in all, of which 459 s were the block decks).

Figures: the hand runs used the deck, kit header and netlists of the failed run, ngspice at one thread, with and without signoff's `.spiceinit`, each cut at 4 or 20 ns except the two whole runs.

## ff_cold

The more Newton iterations were not enough at ff_cold. In the full CI run on commit d72041b the lane at ff_cold had run its block decks and was still in its operating point well past the usual length of its whole transient. Its deck, rerun by hand with signoff's settings, failed dynamic gmin stepping, true gmin stepping and source stepping (singular matrix at `xlane.ckeb`) and went on to ngspice's 10 µs transient operating point. The lane's transient operating point is now cut to 200 ns with the supplies ramped over the first 20 ns (`optran 1 1 1 1n 200n 20n`, `LANE_OPTRAN`). At ff_cold it finished and left the bias block's reference loop at 0.596 V against its 0.6 V reference, so the bias had started. Where gmin stepping succeeds, as at the other four corners, nothing changes.
