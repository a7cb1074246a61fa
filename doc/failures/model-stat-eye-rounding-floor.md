# Statistical eye at 1e-15 ruled by FFT rounding

The opening at 1e-15 jumped by up to 150 mV between neighbouring phases while the 1e-12 curve was smooth.
The sample distribution comes from an inverse FFT of its characteristic function, on one voltage grid shared by all phases.
The FFT's rounding error is about 1e-18 a bin, and summed over the thousands of empty bins below a distribution that sits high on the grid it passed 1e-15, so the quantile landed in the noise.
Clipping each bin at zero before the running sum made it worse, because it kept only the positive half of that noise.
The fix gives each phase its own short grid (its ISI spread and 12 sigma of noise) on a lattice shared by all phases, and clips only the running sum.
`test_stat_eye_tail_on_wide_grid` (a main cursor that moves 1.2 V across the phases) and `test_stat_eye_matches_enumeration` cover it.

Figures in this note: model, from the statistical eye's own runs while it was written; the two tests named above hold the fix.
