# One word bit at ss_cold on an intermediate layout of the core

On the layout of commit 962ce98 (slicer in two bands, the summer's first wiring pass), the lane on the extracted core had no bit error at any corner, but at ss_cold one deserialised word bit of 1200 differed from its slicer's decision, and `lane_word_format` (at most 0) missed (run E2 in `doc/datasheet.md`). The other four corners had none.

Cause: the data path from the slicer to the deserialiser's capture edge has about 50 ps of margin at ss_cold on the schematic (`retime`, run D), and the drawn slicer at that layout took about 120 ps longer than the schematic one at 10 mV (`tap1_loop` of `signoff/rx_dfe.toml`, 469.7 against 346 ps). Which bit crossed its edge, and at which interpolator code, was not analysed.

Fix: the next layout (commit 4f9c853, the summer's compact output rows and the slicer's li strips) made the slicer about 24 ps faster and the summer settle sooner, and on it the lane had no differing word bit at any corner (run E3, and the CI run on commit d92cdaa). The margin itself is still thin: the drawn slicer is still about 100 ps slower than the schematic one, so this row should be watched whenever the core's layout changes.

Figures in this note: extracted core, other blocks schematic (`signoff sim signoff/nipe.toml lane --corner ss_cold` on commits 962ce98 and 4f9c853), and the schematic `retime` of run D.
