* Nipe phase interpolator: slew-shaped I and Q with sign, 16 steered unit cells

* input stage with sign: straight pair when s = 0, crossed pair when s = 1
* The outputs carry a deliberately slow node (1.5 k with the MIM capacitor and the
* cells' gates, about 150 ps), so the 100 ps bench edges reach the cells rounded
* and the weighted sum of I and Q blends into a single edge.
.subckt rx_pi_in ip in s op on nb vdd vss
XMsb sb s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static in traffic
XMsp sb s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the pfet's mobility
XMt t nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=17.2 ps=26.3 $ 200 uA, 8x the bias diode
XMw0 t0 sb t vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 mV drop at 200 uA
XMw1 t1 s t vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 mV drop at 200 uA
XMa on ip t0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the tail in saturation at 1.25 V input common mode, ss_cold
XMb op in t0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMa
XMc op ip t1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMa
XMd on in t1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMa
XRp vdd op vss sky130_fd_pr__res_high_po w=1 l=3.45 $ 1.5 k, 300 mV swing a side
XRn vdd on vss sky130_fd_pr__res_high_po w=1 l=3.45 $ 1.5 k
XCs op on sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 64 fF across, 150 ps with the cells' gates
.ends rx_pi_in

* unit cell: its 40 uA goes to the I pair when c = 0 and to the Q pair when c = 1
.subckt rx_pi_cell c isp isn qsp qsn outp outn nb vdd vss
XMcb cb c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XMcp cb c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the pfet's mobility
XMt t nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=6.4 nf=1 ad=1.86 as=1.86 pd=13.4 ps=13.4 $ 40 uA, 1.6x the bias diode
XMwi ti cb t vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 40 uA
XMwq tq c t vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMwi
XMia outn isp ti vss sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 V overdrive, steers fully only at the peak of the shaped swing
XMib outp isn ti vss sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMia
XMqa outn qsp tq vss sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMia
XMqb outp qsn tq vss sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMia
.ends rx_pi_cell

.subckt rx_pi ip in qp qn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ si sq outp outn ibias vdd vss

* bias
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA at 0.2 V overdrive

* shaped quadrature
Xi ip in si isp isn ibias vdd vss rx_pi_in
Xq qp qn sq qsp qsn ibias vdd vss rx_pi_in

* cells
Xc0 c0 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc1 c1 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc2 c2 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc3 c3 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc4 c4 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc5 c5 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc6 c6 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc7 c7 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc8 c8 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc9 c9 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc10 c10 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc11 c11 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc12 c12 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc13 c13 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc14 c14 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Xc15 c15 isp isn qsp qsn outp outn ibias vdd vss rx_pi_cell
Cw_sh1 isp vss 8f $ wire along 16 cells
Cw_sh2 isn vss 8f $ wire
Cw_sh3 qsp vss 8f $ wire
Cw_sh4 qsn vss 8f $ wire

* summing node
XRop vdd outp vss sky130_fd_pr__res_high_po w=1 l=1.91 $ 1 k, 640 mV full swing
XRon vdd outn vss sky130_fd_pr__res_high_po w=1 l=1.91 $ 1 k
XCo outp outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF across, output pole near 150 ps
Cw_o1 outp vss 8f $ wire along 16 cells
Cw_o2 outn vss 8f $ wire
.ends rx_pi
