wrdata_rc.txt is the output of `ngspice -b wrdata_rc.cir` run in this folder.
