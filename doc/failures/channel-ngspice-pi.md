# ngspice .param has no pi

The first generated ladder stopped ngspice with "Undefined parameter [pi]" because numparam expressions have no pi constant. The generator now writes `.param bp_pi` and uses it in every branch formula.

Figures in this note: the channel's generated ngspice ladder against the model's line (`channel/make_backplane.py`, `tests/test_channel.py`); no transistor is involved, run while the channel was designed; those runs' logs were not kept.
