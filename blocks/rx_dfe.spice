* DFE core: both summers with their tap DACs, both data slicers and the tap-1 wires between the halves
* This is the drawn block (layout/rx_dfe.tcl) and the only summer circuit in blocks/, so a bench that
* needs a summer, even as a load, instantiates the core. It holds no wire capacitor, because LVS
* refuses a plain capacitor and extraction brings the wiring.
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
+ dq_o dqb_o t2e t2eb t3e t3eb ib_sum0 vdd vss rx_dfe_summer
Xsl_de sep sen tr_de_p tr_de_n ckd dq_e dqb_e db_e dbb_e vdd vss rx_slicer

* odd half, the mirror image
Xsum_o vgap vgan sop son
+ t1s t1c0 t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t1c8 t1c9 t1c10 t1c11 t1c12 t1c13 t1c14
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 t2c8 t2c9 t2c10 t2c11 t2c12 t2c13 t2c14
+ t3s t3c0 t3c1 t3c2 t3c3 t3c4 t3c5 t3c6 t3c7 t3c8 t3c9 t3c10 t3c11 t3c12 t3c13 t3c14
+ dq_e dqb_e t2o t2ob t3o t3ob ib_sum1 vdd vss rx_dfe_summer
Xsl_do sop son tr_do_p tr_do_n ckdb dq_o dqb_o db_o dbb_o vdd vss rx_slicer
.ends rx_dfe

* summer of the core, with no estimated wire load
* DAC unit cell
* The cell current goes to the tap's steering pair when enabled and to the
* split pair when not, so the load current and the output common mode do not
* depend on the code.
.subckt rx_dfe_cell c s m vb vdd vss
XMsrc x vb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 14 uA, 0.56 of the bias diode, for the 560 ohm loads
XMon s c x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, minimum size to keep s light
XMoff m cb x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
XMinn cb c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMinp cb c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
.ends rx_dfe_cell

* taps 2 and 3: 15 cells, a straight and a crossed steering pair, and the split pair
* The sign picks the pair that gets the current, so the decision drives gates
* and no logic, and each output sees one rising and one falling gate.
.subckt rx_dfe_tap outp outn sgn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 dp dn vb vdd vss
Xc0 c0 s m vb vdd vss rx_dfe_cell
Xc1 c1 s m vb vdd vss rx_dfe_cell
Xc2 c2 s m vb vdd vss rx_dfe_cell
Xc3 c3 s m vb vdd vss rx_dfe_cell
Xc4 c4 s m vb vdd vss rx_dfe_cell
Xc5 c5 s m vb vdd vss rx_dfe_cell
Xc6 c6 s m vb vdd vss rx_dfe_cell
Xc7 c7 s m vb vdd vss rx_dfe_cell
Xc8 c8 s m vb vdd vss rx_dfe_cell
Xc9 c9 s m vb vdd vss rx_dfe_cell
Xc10 c10 s m vb vdd vss rx_dfe_cell
Xc11 c11 s m vb vdd vss rx_dfe_cell
Xc12 c12 s m vb vdd vss rx_dfe_cell
Xc13 c13 s m vb vdd vss rx_dfe_cell
Xc14 c14 s m vb vdd vss rx_dfe_cell

* sign select
XMinn sgnb sgn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMinp sgnb sgn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMsa sa sgnb s vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 mV at 210 uA
XMsb sb sgn s vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 mV at 210 uA

* steering pairs, decision on the gates
XMap outp dp sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=2 ad=0.22 as=0.44 pd=2.08 ps=4.16 $ small drain on the output
XMan outn dn sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=2 ad=0.22 as=0.44 pd=2.08 ps=4.16 $ small drain on the output
XMbp outn dp sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=2 ad=0.22 as=0.44 pd=2.08 ps=4.16 $ crossed for a negative sign
XMbn outp dn sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=2 ad=0.22 as=0.44 pd=2.08 ps=4.16 $ crossed for a negative sign

* split pair for disabled cells
XMmp outp vdd m vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ up to 105 uA, long for output resistance
XMmn outn vdd m vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ up to 105 uA, long for output resistance
.ends rx_dfe_tap

* tap-1 unit cell, which picks the straight or crossed pair itself
* A sign switch in series with the pair's common source would add its channel
* capacitance to that node and slow tap-1 settling, so the sign is decoded here.
.subckt rx_dfe_cell1 c sgn sgnb sa sb m vb vdd vss
* The source is two L = 1 devices in series with four times the area of a
* tap-2 cell, so the step's spread from mismatch halves.
XMsrc x vb xs vss sky130_fd_pr__nfet_01v8 L=1 W=3.24 nf=1 ad=0.94 as=0.94 pd=7.06 ps=7.06 $ a quarter of the replica diode
XMsrc2 xs vb vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.24 nf=1 ad=0.94 as=0.94 pd=7.06 ps=7.06 $ a quarter of the replica diode
XMa sa ea x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, minimum size to keep sa light
XMb sb eb x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, minimum size to keep sb light
XMoff m cb x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
XMinn cb c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMinp cb c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* ea = c and not sgn, eb = c and sgn
XMan1 ea cb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR
XMan2 ea sgn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR
XMap1 pa cb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum NOR
XMap2 ea sgn pa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum NOR
XMbn1 eb cb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR
XMbn2 eb sgnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR
XMbp1 pb cb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum NOR
XMbp2 eb sgnb pb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum NOR
.ends rx_dfe_cell1

* tap 1: as the others, but with the sign chosen in each cell
.subckt rx_dfe_tap1 outp outn sgn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 dp dn vb vdd vss

* gate of the unit sources
* A stack of two sources does not follow the single bias diode over the
* corners, because its upper device stands on the lower one's drain. The cells
* therefore take their gate from a stacked diode of their own shape, fed with
* four cells' current through one L = 1 device on the bias diode, as every
* other current in the summer is.
XMrn rg vb vss vss sky130_fd_pr__nfet_01v8 L=1 W=6.54 nf=6 ad=0.95 as=0.95 pd=8.3 ps=8.3 $ 54 uA, four cells of about 13.5 uA into 560 ohm
XMrp1 rg rg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=3 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ about 1.3 % sigma on the four cells' current, by area from the 1.6 % of 8 um
XMrp2 vbs rg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=3 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ about 1.3 % sigma on the four cells' current, by area from the 1.6 % of 8 um
XMrd1 vbs vbs rds vss sky130_fd_pr__nfet_01v8 L=1 W=12.96 nf=4 ad=1.88 as=1.88 pd=15.7 ps=15.7 $ four unit sources in parallel
XMrd2 rds vbs vss vss sky130_fd_pr__nfet_01v8 L=1 W=12.96 nf=4 ad=1.88 as=1.88 pd=15.7 ps=15.7 $ four unit sources in parallel
Xc0 c0 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc1 c1 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc2 c2 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc3 c3 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc4 c4 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc5 c5 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc6 c6 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc7 c7 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc8 c8 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc9 c9 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc10 c10 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc11 c11 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc12 c12 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc13 c13 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
Xc14 c14 sgn sgnb sa sb m vbs vdd vss rx_dfe_cell1
XMinn sgnb sgn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMinp sgnb sgn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* steering pairs
* The slicer's latch raises one decision before it drops the other, so these
* devices need not be wide to hold the common source. They are kept small
* because both pairs load each decision wire and each output.
XMap outp dp sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gate load on the latch output near 10 fF
XMan outn dn sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gate load on the latch output near 10 fF
XMbp outn dp sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ crossed for a negative sign
XMbn outp dn sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ crossed for a negative sign

* split pair for disabled cells
* Near full code the pair carries one or two cells' current in weak inversion,
* where its Vth mismatch tips most of that current to one side. The pair is
* therefore long and wide, so the last steps keep their size under mismatch.
XMmp outp vdd m vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sigma Vth 1.2 mV, W/L as before
XMmn outn vdd m vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sigma Vth 1.2 mV, W/L as before
.ends rx_dfe_tap1

.subckt rx_dfe_summer inp inn outp outn
+ t1s t1c0 t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t1c8 t1c9 t1c10 t1c11 t1c12 t1c13 t1c14
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 t2c8 t2c9 t2c10 t2c11 t2c12 t2c13 t2c14
+ t3s t3c0 t3c1 t3c2 t3c3 t3c4 t3c5 t3c6 t3c7 t3c8 t3c9 t3c10 t3c11 t3c12 t3c13 t3c14
+ d1p d1n d2p d2n d3p d3n ibias vdd vss

* bias
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ three 1 um fingers, as the cells and tails

* loads
* 560 ohm with one and a half times the currents keeps the swing, the step and
* the drop of the earlier 840 ohm, and settles tap 1 a third faster.
XRlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3.65 $ 560 ohm, 7.3 mV a cell and 0.4 V drop
XRln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=3.65 $ 560 ohm

* main pair, resistively degenerated
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low Vth for tail headroom at 1.3 V input
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low Vth for tail headroom at 1.3 V input
XRs sp sn vss sky130_fd_pr__res_high_po w=2.85 l=2.1 $ 380 ohm, gain 0.94 as with the earlier 840 ohm loads
XMtp sp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=50 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08 $ 50 fingers, 410 uA
XMtn sn ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=50 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08 $ 50 fingers, 410 uA

* taps
Xtap1 outp outn t1s t1c0 t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t1c8 t1c9 t1c10 t1c11 t1c12 t1c13 t1c14 d1p d1n ibias vdd vss rx_dfe_tap1
Xtap2 outp outn t2s t2c0 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 t2c8 t2c9 t2c10 t2c11 t2c12 t2c13 t2c14 d2p d2n ibias vdd vss rx_dfe_tap
Xtap3 outp outn t3s t3c0 t3c1 t3c2 t3c3 t3c4 t3c5 t3c6 t3c7 t3c8 t3c9 t3c10 t3c11 t3c12 t3c13 t3c14 d3p d3n ibias vdd vss rx_dfe_tap

.ends rx_dfe_summer
