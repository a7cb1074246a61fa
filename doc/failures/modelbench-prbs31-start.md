# Scan points near the eye's edges counted more than the eye predicts

At ss_cold the scan's upper side at offset -12 measured +0.5 against +3.5 predicted, 3 threshold steps apart, although the points around it had been counted with the same data-clock codes as the prediction. Its points counted 10 to 20 mismatches where the statistical eye gave 1 to 6.

Cause: the far end's PRBS31 started from the all-ones state. With its two sparse taps the sequence takes long to lose that start, and over the first million bits, about what the scan counts, it holds two to four times as many runs of 12 or more bits as independent bits do (3.96 times for runs of 14 or more over 1.2 million bits). The statistical eye takes the bits as independent. An error sample 12 codes before the data sample lies on the pulse's rising edge, where a long run moves it far, and the sample path alone at data PI code 62, offset -12 and threshold code +1 mismatched 6.0e-4 of the ones against 7.2e-5 from the eye (64,000 bits of one half, no jitter). With independent random bits the same path gave 3.1e-5.

Fix: the model bench's far end sends PRBS31 from another state (`FAR_END_SEED` in `benches/modelbench.py`), whose first 1.2 million bits have the run lengths of independent bits within 11 %. The same check then gave 9.6e-5 against 7.2e-5 at threshold code +1 and 1.6e-3 against 1.7e-3 at +3.

Figures in this note: model, from local runs of the sample path and `model/contour.py` on the blocks and scan record of `signoff sim signoff/nipe.toml model --corner ss_cold` on commit 58c85ba, and the run-length counts of `model.prbs.prbs31`.
