# Plain RLGC ladder too slow at high frequency

The first backplane ladder was a plain cascade of series R-L and shunt C sections. At 100 sections its S21 was 60 degrees behind the distributed line at 1.6 GHz, and its pulse response carried 3.7 % of the peak more precursor. Even at 300 sections the precursor was still off by about 2 % of the peak.

The cause is the lumped ladder's own dispersion. Its phase constant runs high by about (w dt)^2 / 24 and its loss by (w dt)^2 / 8, where dt is the delay of one section.

The fix couples each inductor to its neighbours by 0.112 (bp_couple), which cancels the phase term, and puts 3.3 % of the line capacitance ahead of each section's loss chain (bp_split), which cancels most of the loss term. At 120 sections the ladder is within 0.03 dB and 2.2 degrees of the line to 1.6 GHz, and 1.0 dB and 9 degrees to 3 GHz.

Figures in this note: the channel's generated ngspice ladder against the model's line (`channel/make_backplane.py`, `tests/test_channel.py`); no transistor is involved, run while the channel was designed; those runs' logs were not kept.
