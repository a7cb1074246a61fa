# One word bit at ss_cold after the summer's wire estimates moved

`rx_dfe`'s schematic may hold no plain capacitor, because LVS refuses one. A first version therefore took the estimated wire loads out of `rx_summer` itself: the 5 fF on each output went into `rx_lane` and the decks that use the summer alone (15 fF there instead of 10), and the 4 fF on the DAC nodes inside the summer were dropped. `.ci/run` on that version (commit 1d48d2b, schematic lane) failed one row that had been met: `lane_word_format` found one deserialised bit of 1200 that differed from its slicer's decision at ss_cold. The lane had no bit error there and a 216.4 mVppd eye, but the logic, trained on the model of the changed decks, chose data and error clock code 63 where run G had chosen 0, one interpolator step earlier. The data path to the deserialiser's capture edge has about 50 ps of margin at ss_cold (`retime`, run D), and one step earlier took one bit over it. The model bench's least opening at ss_hot also moved, from 20.8 to -2.2 mV (that row was already open).

Fix: the lane's summer keeps its estimates exactly as before, and `rx_dfe`'s schematic holds its own copy of the summer's subcircuits without them (`rx_dfe_summer` and its parts). The two copies must stay alike until the lane runs the drawn core, when the lane's summer goes. Why one interpolator step takes the word bit over its margin was not analysed further; the margin itself is the finding R2 and R16 cover.
