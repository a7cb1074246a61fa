* DFE core: both summers with their tap DACs, both data slicers and the tap-1 wires between the halves
* This is the drawn block (layout/rx_dfe.tcl). It holds no wire capacitor: extraction brings the wiring.
* Each half's tap-1 decision comes from the other half's data slicer, so the
* wires dq_e/dqb_e and dq_o/dqb_o cross between the halves inside the cell.

.subckt rx_dfe vgap vgan sep sen sop son db_e dbb_e db_o dbb_o
+ t2e t2eb t3e t3eb t2o t2ob t3o t3ob
+ t1s t1c0 t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t1c8 t1c9 t1c10 t1c11 t1c12 t1c13 t1c14
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 t2c8 t2c9 t2c10 t2c11 t2c12 t2c13 t2c14
+ t3s t3c0 t3c1 t3c2 t3c3 t3c4 t3c5 t3c6 t3c7 t3c8 t3c9 t3c10 t3c11 t3c12 t3c13 t3c14
+ tr_de_p tr_de_n tr_do_p tr_do_n ckd ckdb ib_sum0 ib_sum1 vdd vss

* even half: summer, its tap 1 from the odd data slicer, and the even data slicer
Xsum_e vgap vgan sep sen
+ t1s t1c0 t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t1c8 t1c9 t1c10 t1c11 t1c12 t1c13 t1c14
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 t2c8 t2c9 t2c10 t2c11 t2c12 t2c13 t2c14
+ t3s t3c0 t3c1 t3c2 t3c3 t3c4 t3c5 t3c6 t3c7 t3c8 t3c9 t3c10 t3c11 t3c12 t3c13 t3c14
+ dq_o dqb_o t2e t2eb t3e t3eb ib_sum0 vdd vss rx_summer
Xsl_de sep sen tr_de_p tr_de_n ckd dq_e dqb_e db_e dbb_e vdd vss rx_slicer

* odd half, the mirror image
Xsum_o vgap vgan sop son
+ t1s t1c0 t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t1c8 t1c9 t1c10 t1c11 t1c12 t1c13 t1c14
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 t2c8 t2c9 t2c10 t2c11 t2c12 t2c13 t2c14
+ t3s t3c0 t3c1 t3c2 t3c3 t3c4 t3c5 t3c6 t3c7 t3c8 t3c9 t3c10 t3c11 t3c12 t3c13 t3c14
+ dq_e dqb_e t2o t2ob t3o t3ob ib_sum1 vdd vss rx_summer
Xsl_do sop son tr_do_p tr_do_n ckdb dq_o dqb_o db_o dbb_o vdd vss rx_slicer
.ends rx_dfe
