# Trim table folded back below code -32

The first model bench run at tt worked out a 71,680-word temperature ramp, because the reference adaptation put the even edge slicer's trim at -59 once its offset had drifted to 20.7 mV, a change of 56 codes. The same run predicted the scan's lower sides at threshold codes -55 to -66, so the search started with the error slicer's code on the rail.

Cause: `trim_table` in `model/lane.py` carries the outer measured segments on to codes -63 and +63, and the lower one was extended with its slope's sign reversed. Below code -32 the threshold shift came back towards zero, to -4.7 mV at code -63 instead of -291.7 mV (tt). A shift of -20.7 mV was then nearest at code -59, and every level below -148 mV lay at no code at all. The unit test checked only the upper end.

Fix: the lower segment uses the slope between the two lowest measured codes, and the test holds both ends and a code found below -32.

Figures in this note: model, from `signoff sim signoff/nipe.toml model --corner tt` on the working tree before the fix, and the trim table of that run's `blocks.json`.
