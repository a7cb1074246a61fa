* Nipe clock load: a dummy load for the edge and error clock pairs

* The data clock drives two slicers, three deserialisers and the divider; the edge
* and error clocks drive two slicers each. One of these on each of those pairs gives
* the three clock buffers the same load, so their delays match and the edge clock
* stays 16 codes from the data clock without a calibration.
.subckt rx_ckload ck ckb vss
XCck ck vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF, the deserialisers' and divider's clock pins
XCckb ckb vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF, as on ck
.ends rx_ckload
