# Model against the lane at ss_hot, with the model's decks on the drawn core

In run E3 the model's summer eye at ss_hot was 26.4 % above the lane's (196.7 against 155.6 mVppd), over the 20 % of `model_agreement`, while the model's tap DC, tap step and aperture decks still ran the schematic summer and stand-alone slicers. Two attempts were made, each with the lane bench at ss_hot and tt.

| Attempt (commit) | ss_hot: lane, model, difference | tt: lane, model, difference |
|---|---|---|
| run E3, decks on the schematic summer (4f9c853) | 155.6, 196.7 mVppd, 26.4 % | 204.1, 220.1 mVppd, 7.9 % |
| 1: tap DC, tap step and aperture decks on the core (d9492ac) | 162.9, 199.6 mVppd, 22.6 % | 193.6, 213.5 mVppd, 10.2 % |
| 2: and the clock calibration with its bias started (05f228c) | 171.4, 190.6 mVppd, 11.2 % | 193.6, 213.3 mVppd, 10.1 % |
| after the core's redesign for 560 ohm loads and a faster slicer (2cafadd) | 169.0, 191.0 mVppd, 13.0 % | 177.7, 198.2 mVppd, 11.5 % |

Every other row of the lane held in both attempts at both corners: no bit error in 172, no word bit that differed from its slicer, eye widths of 0.752 to 0.825 UI and 10.22 to 12.29 pJ/bit. The last row is no attempt of its own. It is the lane bench on the redesigned core, with the lane shortened to 169 bits (no bit error in 132 compared, no word bit of 720 that differed, eye widths of 0.865 and 0.869 UI, 11.40 and 13.70 pJ/bit at ss_hot and tt). Its decks read the summer's load from the core's schematic (560 ohm) and needed the two changes of `model-decks-redesigned-core.md` to run.

## Attempt 1

On the core, tap 1 arrives 130 ps later at ss_hot (316 to 446 ps from its deciding edge to its 50 % point) and the sampling instant moves from 50.4 to 61.3 ps (`doc/model.md`, The DFE core in the decks). The model still finishes tap 1 before the other half samples, so its eye at the sampling instant hardly moved. With the same codes (gain 10, taps 6/3/2, data PI 0) the model's eye was 187.8 mVppd on the blocks of commit bbc8039 and 188.5 mVppd on those of commit d9492ac.

We then compared the lane's own summer waveforms with the model's, sample by sample, over the 180 bits after settling. The lane's data clock edges came 57.6 ps before the ones the model predicted, with a spread of 1.3 ps, and the lane's eye against phase looked like the model's moved 60 to 80 ps later (the lane's opening peaked at 183 mV 80 ps after the sampling instant, the model's at 199.6 mV on it). At tt the edges differed by 9.4 ps.

## Cause

The clock calibration deck (`clock_tree_deck`) went straight from a failed first iteration to a 200 ns transient operating point with the supplies ramped. At ss_hot that left `rx_bias` short of its start-up: its reference loop sat at 0.377 V against the 0.6 V reference, the trim DACs' bias at 0.26 V against 0.81 V and the clock buffers' at 0.728 V against 0.782 V. The data clock edge at code 0 then read 711.7 ps, still moving by 2 to 3 ps a period (741.3, 714.4 and 711.7 ps on the first three edges, 696.0 ps on the eleventh in a longer run). The interpolator deck, which starts from a plain operating point, gave 654.4 ps, and the lane ran about 655 ps at the same code. The model shifts its interpolator table onto the calibration deck's edge, so it placed every sampling instant 57 ps late at ss_hot. Runs E2 and E3 used the same deck, and their misses at ss_hot probably share this cause, but they were not rerun.

## Fix, attempt 2

The calibration deck tries gmin stepping before the transient operating point (`optran 1 1 0 1n 200n 20n`). At ss_hot gmin stepping finds the operating point with the bias started and the edge at 651.2 ps. The deck now writes the bias block's reference loop, and the run fails unless the loop sits within 20 mV of 0.6 V. With this the lane's data clock edges came 6.9 ps after the model's at ss_hot and 8.0 ps after at tt, and `model_agreement` held at both. What is left at ss_hot is mostly the cursor: a fit of each sample to its own and its four earlier bits gives 125.6 mV of cursor in the lane against 132.2 mV in the model, while the post-cursors left after the taps agree within 2 mV.

The calibration deck alone was also run at tt, ss_cold, ff_cold and ff_hot. Dynamic gmin stepping failed at each and true gmin stepping found the operating point, in 43 CPU s at tt, 69 CPU s at ss_cold (a run of 12 ns instead of 5.25 ns) and 76 and 61 CPU s at ff_cold and ff_hot. At ss_cold the edge that the deck reads came 3.4 ps earlier than after the transient operating point, and both runs settled within 2 ps of each other over the next edges. The lane and model benches were not run at ss_cold, ff_cold or ff_hot with this change.

The same start-up fault showed in the tap step deck. There the first iteration fails at every corner tried, and ngspice's own order (gmin stepping, source stepping, then a 10 us transient operating point) took 184 of the deck's CPU s at ff_cold, where only the last method succeeded for one of its two operating points. Going straight to the ramped transient operating point after the first iteration cut that to 107 CPU s with the bias started at ff_cold (a local run), but the lane bench at ss_hot on commit 0f53475 then stopped in the same deck with the bias block's reference loop at 0.366 V. The deck now keeps ngspice's own order, which found the bias started at ss_hot, tt, ss_cold and ff_cold, and it writes the reference loop and fails the run unless the bias has started, as the calibration deck does.

Figures in this note: `signoff sim signoff/nipe.toml lane --corner C` at ss_hot and tt on commits d9492ac and 05f228c (extracted core and model, the two corners run at once on 2 cores), their waveforms and blocks files read sample by sample with the model in a local script, and the calibration deck run by hand with each run's kit header and netlists.
