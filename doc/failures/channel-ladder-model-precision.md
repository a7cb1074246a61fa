# Ladder model lost precision above 6 GHz

The model steps the ladder cell by cell with two independent solutions. Above about 6.5 GHz the growing solution swamps the decaying one in double precision, and the 2 x 2 matrix that gives the ABCD parameters turns singular (at 7.5 GHz it returned +14 dB).

The ladder passes nothing useful there, so the fix limits the ladder model to 6 GHz (LADDER_BAND_HZ) and band-limits the ladder's pulse response to it. ngspice AC agrees with the model within 0.001 dB from 3 to 6 GHz.

Figures in this note: the channel's generated ngspice ladder against the model's line (`channel/make_backplane.py`, `tests/test_channel.py`); no transistor is involved, run while the channel was designed; those runs' logs were not kept.
