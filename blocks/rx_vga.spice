* Nipe CML VGA: degenerated pair with 15 thermometer gain segments and an input mute

.subckt rx_vga inp inn cm outp outn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 mute ibias vdd vss

* mute
XMip muteb mute vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin muteb mute vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* series switches
* The input sits at 1.2 V, where the nfet is nearly off at 1.71 V, so the lvt pfet does the work.
XMsp inp mute gp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 650 ohm at ss_cold
XMsn inp muteb gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMspn inn mute gn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMsnn inn muteb gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gates to cm while muted
XMhp gp muteb cm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhn gp mute cm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhpn gn muteb cm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhnn gn mute cm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail mirror, 24 units a side
* The diode and the tails are one unit instanced with m, small so that little capacitance
* sits on the source nodes (it peaks the low-gain codes). Each unit drops 35 mV on its own
* poly, which cuts the output common mode's mismatch from about 26 to 11 mV sigma.
XMd ibias ibias td vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ one unit, 0.86 V at 25 uA
XRd td vss vss sky130_fd_pr__res_high_po w=0.69 l=1.85 $ 1.4 kohm
XMta sa ibias ta vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=24 $ 0.6 mA
XRta ta vss vss sky130_fd_pr__res_high_po w=0.69 l=1.85 m=24
XMtb sb ibias tb vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=24
XRtb tb vss vss sky130_fd_pr__res_high_po w=0.69 l=1.85 m=24

* input pair
XM1 outn gp sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ lvt leaves the tails 0.4 V at ss_cold
XM2 outp gn sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* loads
* Same poly as the reference resistor in rx_bias and nearly its length, so the 0.4 V drop
* is a resistor ratio and the output common mode follows vdd alone.
XRla vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=11.0 $ 700 ohm
XRlb vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=11.0

* degeneration
* G = 0 leaves R0 alone (about -5.5 dB). Each wire adds a segment worth about 0.75 dB at tt,
* with its switch in the middle where the source nodes' common mode sits. The switches are
* kept small (Ron near a fifth of the segment) because their junctions also load the
* source nodes when off.
XR0 sa sb vss sky130_fd_pr__res_high_po w=0.69 l=3.63 $ 2.23 kohm
Cw_sa sa vss 5f $ wire
Cw_sb sb vss 5f $ wire

* g0, 2 x 8.08 kohm
XRa0 sa da0 vss sky130_fd_pr__res_high_po w=0.69 l=16.01
XMg0 da0 g0 db0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
XRb0 db0 sb vss sky130_fd_pr__res_high_po w=0.69 l=16.01

* g1, 2 x 7.14 kohm
XRa1 sa da1 vss sky130_fd_pr__res_high_po w=0.69 l=14.03
XMg1 da1 g1 db1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
XRb1 db1 sb vss sky130_fd_pr__res_high_po w=0.69 l=14.03

* g2, 2 x 6.38 kohm
XRa2 sa da2 vss sky130_fd_pr__res_high_po w=0.69 l=12.42
XMg2 da2 g2 db2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
XRb2 db2 sb vss sky130_fd_pr__res_high_po w=0.69 l=12.42

* g3, 2 x 5.56 kohm
XRa3 sa da3 vss sky130_fd_pr__res_high_po w=0.69 l=10.67
XMg3 da3 g3 db3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
XRb3 db3 sb vss sky130_fd_pr__res_high_po w=0.69 l=10.67

* g4, 2 x 4.84 kohm
XRa4 sa da4 vss sky130_fd_pr__res_high_po w=0.69 l=9.15
XMg4 da4 g4 db4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
XRb4 db4 sb vss sky130_fd_pr__res_high_po w=0.69 l=9.15

* g5, 2 x 4.21 kohm
XRa5 sa da5 vss sky130_fd_pr__res_high_po w=0.69 l=7.82
XMg5 da5 g5 db5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
XRb5 db5 sb vss sky130_fd_pr__res_high_po w=0.69 l=7.82

* g6, 2 x 3.67 kohm
XRa6 sa da6 vss sky130_fd_pr__res_high_po w=0.69 l=6.66
XMg6 da6 g6 db6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
XRb6 db6 sb vss sky130_fd_pr__res_high_po w=0.69 l=6.66

* g7, 2 x 3.13 kohm
XRa7 sa da7 vss sky130_fd_pr__res_high_po w=0.69 l=5.53
XMg7 da7 g7 db7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.125 nf=1 ad=0.326 as=0.326 pd=2.83 ps=2.83
XRb7 db7 sb vss sky130_fd_pr__res_high_po w=0.69 l=5.53

* g8, 2 x 2.65 kohm
XRa8 sa da8 vss sky130_fd_pr__res_high_po w=0.69 l=4.50
XMg8 da8 g8 db8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.375 nf=1 ad=0.399 as=0.399 pd=3.33 ps=3.33
XRb8 db8 sb vss sky130_fd_pr__res_high_po w=0.69 l=4.50

* g9, 2 x 2.24 kohm
XRa9 sa da9 vss sky130_fd_pr__res_high_po w=0.69 l=3.63
XMg9 da9 g9 db9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.625 nf=1 ad=0.471 as=0.471 pd=3.83 ps=3.83
XRb9 db9 sb vss sky130_fd_pr__res_high_po w=0.69 l=3.63

* g10, 2 x 1.85 kohm
XRa10 sa da10 vss sky130_fd_pr__res_high_po w=0.69 l=2.80
XMg10 da10 g10 db10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XRb10 db10 sb vss sky130_fd_pr__res_high_po w=0.69 l=2.80

* g11, 2 x 1.52 kohm
XRa11 sa da11 vss sky130_fd_pr__res_high_po w=0.69 l=2.10
XMg11 da11 g11 db11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.375 nf=1 ad=0.689 as=0.689 pd=5.33 ps=5.33
XRb11 db11 sb vss sky130_fd_pr__res_high_po w=0.69 l=2.10

* g12, 2 x 1.22 kohm
XRa12 sa da12 vss sky130_fd_pr__res_high_po w=0.69 l=1.48
XMg12 da12 g12 db12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58
XRb12 db12 sb vss sky130_fd_pr__res_high_po w=0.69 l=1.48

* g13, 2 x 0.96 kohm
XRa13 sa da13 vss sky130_fd_pr__res_high_po w=0.69 l=0.91
XMg13 da13 g13 db13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.875 nf=1 ad=1.124 as=1.124 pd=8.33 ps=8.33
XRb13 db13 sb vss sky130_fd_pr__res_high_po w=0.69 l=0.91

* g14, 2 x 0.73 kohm
XRa14 sa da14 vss sky130_fd_pr__res_high_po w=0.69 l=0.43
XMg14 da14 g14 db14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58
XRb14 db14 sb vss sky130_fd_pr__res_high_po w=0.69 l=0.43

.ends rx_vga
