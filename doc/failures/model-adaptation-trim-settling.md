# Reference adaptation with thresholds that change every word

Once the sample-level path carried the trim DAC's settling (time constant 17.7 ns at tt), the reference adaptation on the tt blocks ended at gain code 0 and tap 1 at code 1, with a statistical eye of 20 mV at 1e-12.

Cause: `adapt` alternated the error slicers' threshold between +dLev and -dLev every word, 10 ns apart. The DAC never came within half of either level, the error slicers mostly decided "above", and the gain loop walked down to its rail.

Fix: the threshold holds for frames of 64 words and the first 16 words of each frame are left out of the votes (`Settings.frame_words` and `blank_words` in `model/adapt.py`), as the logic does with its longer frames. On the same blocks the adaptation then ends at gain 11, taps 6/2/2 and an eye of 139 mV.

Figures in this note: model, the tt blocks from the local driver run of `benches/blocks.py`.
