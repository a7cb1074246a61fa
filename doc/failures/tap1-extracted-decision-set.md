# The extracted core's slicer did not take 30 mV a side

`tap1` set the tap-1 decisions with 30 mV on each side of the input, which put about 51 mV at the data slicers at ff_hot. On the extracted `rx_dfe`, mismatch sample 2 at ff_hot made 5 wrong decisions, so the bench printed no tap-1 figure and the mismatch row had no value for that sample. The untrimmed slicer offset reaches 29 mV in 20 samples, and the drawn slicer is biased by about 16 mV of its own (`layout-dfe-extracted-lane.md`), which leaves too little margin.

Fix: the sets use 100 mV a side, at codes 0 and in the settling part at full code. The same sample then decided as asked, with a largest step of 7.07 mV, and the schematic's figures at tt and ff_hot did not move.

Figures in this note: extracted core (the other blocks schematic), `signoff sim` of `tap1` at ff_hot with 2 samples on a configuration equal to `signoff/nipe.toml` with `rx_dfe`'s layout key added, on commit d6008de and then 7ac3e96.
