* Nipe receive pads, ESD and 100 ohm termination

.subckt rx_frontend padp padn inp inn cm vdd vss

* pad metal and route
* 60 um x 60 um met5 pad (23 fF area, 9 fF fringe) and 18 fF of route to the diodes
Cpadp padp vss 50f $ pad
Cpadn padn vss 50f $ pad

* ESD, the kit's ESD diodes (the model multiplies area by 1.54), about 80 fF to vss and 63 fF to vdd at 1.2 V
* The plain pd2nw_05v5 stalls ngspice's transient, so the ESD variant with its series head is used.
XDnp vss padp sky130_fd_pr__diode_pw2nd_05v5_esd area=56.5 perim=122
XDpp padp vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=56.5 perim=122
XDnn vss padn sky130_fd_pr__diode_pw2nd_05v5_esd area=56.5 perim=122
XDpn padn vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=56.5 perim=122

* route from the diodes to the termination and VGA
Rroutep padp inp sky130_fd_pr__res_generic_m4 w=5 l=40 $ wire
Rrouten padn inn sky130_fd_pr__res_generic_m4 w=5 l=40 $ wire

* termination, four 197 ohm strips a side
* Short strips are mostly head, which has no temperature coefficient, so the spread over
* corners is about the poly's own +-14 %.
XRtp inp cm vss sky130_fd_pr__res_high_po w=2.85 l=0.47 m=4
XRtn inn cm vss sky130_fd_pr__res_high_po w=2.85 l=0.47 m=4

* centre tap decoupling
XCcm1 cm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcm2 cm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends rx_frontend
