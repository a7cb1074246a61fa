The measurement tests run `ngspice -b wrdata_rc.cir` in a temporary folder and read its `wrdata` output.
