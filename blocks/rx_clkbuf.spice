* Nipe clock buffer: CML preamp, AC-coupled self-biased inverters, CMOS drivers

.subckt rx_clkbuf inp inn ck ckb ibias vdd vss

* bias
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA at 0.2 V overdrive

* preamp
XMt t ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=17.2 ps=26.3 $ 200 uA, 8x the bias diode
XMa an inp t vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain near 2.5
XMbb ap inn t vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMa
XRa vdd an vss sky130_fd_pr__res_high_po w=1 l=4.99 $ 2 k, 400 mV swing
XRb vdd ap vss sky130_fd_pr__res_high_po w=1 l=4.99 $ 2 k

* coupling and self-biased first inverters
* The feedback resistor holds each inverter at its own trip point, so the duty
* cycle follows the preamp's and not the process. Coupling pole near 1 ns keeps
* start-up to a few clocks.
XCp ap gp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 $ 30 fF against 3 fF of gate
XCn an gn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 $ 30 fF
XRfp gp x1p vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.1 $ 60 k
XRfn gn x1n vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.1 $ 60 k
XMn1p x1p gp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, 3 fF against the 30 fF coupling
XMp1p x1p gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x, trip point near mid-supply at tt
XMn1n x1n gn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMn1p
XMp1n x1n gn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMp1p

* second inverters with cross-coupled keepers that pull the two phases together
XMn2p x2p x1p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out 2 from the first stage
XMp2p x2p x1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for the pfet's mobility
XMn2n x2n x1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMn2p
XMp2n x2n x1n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMp2p
XMkn1 x2n x2p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.4 of the stage it fights
XMkp1 x2n x2p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the pfet's mobility
XMkn2 x2p x2n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMkn1
XMkp2 x2p x2n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMkp1

* predrivers
XMn3p x3p x2p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out 3 into the driver
XMp3p x3p x2p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x for the pfet's mobility
XMn3n x3n x2n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMn3p
XMp3n x3n x2n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMp3p

* drivers, about 100 fF a side
XMn4p ck x3p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ 100 fF with a 70 ps 20-80 % edge at tt
XMp4p ck x3p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 $ 2.3x, so rise and fall match at the data load, ss_cold
XMn4n ckb x3n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ as XMn4p
XMp4n ckb x3n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 $ as XMp4p
.ends rx_clkbuf
