# Slicer cell drawn at twice its size

The first run of `layout/run_slicer.tcl` drew a cell 31.3 um by 56.6 um with 211 Magic DRC errors, most of them nfets inside the n-well. The paint procedure set the cursor with `box values` in 5 nm units, but Magic reads `box values` in the current snap units, which are lambda (10 nm) outside the kit's generators. The wiring landed at twice its coordinates while the generated devices were placed by `getcell` in microns. The procedure now gives the box in microns (`box 1.230um ...`), rounded to the 5 nm grid.

Figures in this note: layout, Magic `drc(full)` from that run; the log was not kept.
