# Backplane ladder cost too much in transient

With all four skin and all four Debye branches in every one of the 120 sections (21 elements a section), 250 bits of PRBS7 through the channel alone took 275 CPU s at a 2 ps step, about 3.4 ms a time point. That would have doubled the lane's run time.

Load and factor time scale with the element count, so the fix halves it. Odd sections carry the even-numbered branches at twice their weight and even sections the odd-numbered ones (13 elements a section). The grating that this alternation makes lies near 4.4 GHz, past the band. bp_split was refitted for the new cell. The same run now takes 113 CPU s at a 2 ps step and 15 CPU s when ngspice picks its own step.

Figures in this note: the channel's generated ngspice ladder against the model's line (`channel/make_backplane.py`, `tests/test_channel.py`); no transistor is involved, run while the channel was designed; those runs' logs were not kept.
