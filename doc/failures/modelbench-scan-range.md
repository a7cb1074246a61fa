# Scan contour over the whole phase range refused by the model

The first statistical scan contour was asked for every scan offset from -32 to +31 PI codes, and `Lane.statistical_eye` stopped with "tap 2 reaches the summer 731 ps after its clock, before the sample it must not affect".

Cause: an error sample 658 ps or more after its data sample (1.05 UI) lies after tap 2's next update at tt (tap delay 731 ps, less the aperture and half the tap's edge), so the tap's share of the current decision is no longer zero. The statistical eye integrates the jitter over 90 ps (9 sigma) around each phase, so offsets from about +29 codes reach that case. The model refuses it instead of modelling it, and the sample path would refuse the same scan point.

Fix: the scan and its statistical contour stay within offsets of -24 to +24 codes (`SCAN_RANGE` in `benches/modelbench.py`), which holds an eye up to 1.5 UI wide around the data sample. At tt the contour at 1e-3 spans offsets -13 to +11. An edge that the search would have to look for past the range is reported as a bound and marked in the bench's output.

Figures in this note: model, the statistical eye of `tests/cases/blocks_tt.json` with the logic bench's slicer offsets and codes gain 9, taps 5/3/2, in a local run while `model/contour.py` was written (before commit 5670641).
