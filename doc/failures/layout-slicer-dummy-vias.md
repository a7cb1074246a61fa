# Via spacing on the kickback dummies

The first Magic DRC of `rx_dfe_slicer` after the scale fix reported four errors (met1.2 and met2.2) at the kickback dummies `XMk1` and `XMk2`. Both strips of each dummy are on one net (x1 or x2), so both drop to the same met2 track, and their two via pads ended 0.12 um apart. The pads are now joined by one met1 and met2 rectangle across the device, after which Magic reports no errors.

Figures in this note: layout, Magic `drc(full)` from a run of `layout/run_slicer.tcl`; the log was not kept.
