* StrongARM slicer with trim pair, symmetric SR latch and fan-out buffer

.subckt rx_slicer inp inn trimp trimn clk q qb qbuf qbufb vdd vss

* clocked tail
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ triode switch, wider so the pair integrates faster; wider still deepens the dip

* input pair and trim pair
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset sigma near 11 mV before trim
XM2 x2 inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset sigma near 11 mV before trim
XMa1 x1 trimp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pair, trim gain near 0.5
XMa2 x2 trimn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pair, trim gain near 0.5

* kickback cancellation
* Each input also couples to the opposite drain node through a dummy with half
* the pair's width (two overlaps), so the differential kick on the summer output
* from the drain nodes' unequal fall cancels to first order.
XMk1 x2 inp x2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the overlap of XM1
XMk2 x1 inn x1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the overlap of XM2

* regenerative pairs, on1 falls for a one
XM3 on1 on2 x1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low Vth, regenerates sooner
XM4 on2 on1 x2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low Vth, regenerates sooner
XM5 on1 on2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch gain
XM6 on2 on1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch gain

* precharge, inner nodes too so that no decision is remembered
XMp1 on1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settled to 1 mV in half a cycle at ss
XMp2 on2 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settled to 1 mV in half a cycle at ss
XMeq on1 clk on2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equalises the last millivolts
XMp3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inner nodes
XMp4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inner nodes

* set and reset, active high
* The StrongARM outputs drive only these inverters. A latch driver on them would
* load each side by the state of q, and the threshold would follow the last decision.
* Both outputs fall together before the pair regenerates, towards the level at
* which they would balance. The inverters trip below that level, so the side that
* ends high does not pulse its own inverter. The low-Vth regenerative pair and the
* wider tail pull that level down (to 0.81 V at tt), so the inverters' nfets are
* low-Vth too and trip at 0.75 V.
XMsn s on1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vth for a trip under the balance level
XMsp s on1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.67 nf=1 ad=0.77 as=0.77 pd=5.92 ps=5.92 $ drives s and the 4.5 um nfet below
XMrn r on2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vth for a trip under the balance level
XMrp r on2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.67 nf=1 ad=0.77 as=0.77 pd=5.92 ps=5.92 $ drives r and the 4.5 um nfet below

* active-low copies for the pull-ups
XMsbn sb s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 8 um pull-up and 4 um predriver gates in 25 ps at ss
XMsbp sb s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise is not in the path
XMrbn rb r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 8 um pull-up and 4 um predriver gates in 25 ps at ss
XMrbp rb r vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise is not in the path

* delayed copies for the pull-downs
* The pull-downs switch one inverter after the pull-ups, so the rising output
* leads and the two cross near 1 V. One tap-1 steering device then always
* carries the DAC current and the pair's common source does not collapse.
* Stronger predrivers would cross lower, where the common source (about 70 fF
* as drawn) dips further and the summer output overshoots.
XMsdn sd sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall is not in the path
XMsdp sd sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ qb falls 20 to 26 ps after q rises at ss, crossing at 0.96 V or above
XMrdn rd rb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall is not in the path
XMrdp rd rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ q falls 20 to 26 ps after qb rises at ss, crossing at 0.96 V or above

* SR latch: each output has its own driver, and the rising output leads
XMqu q sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 fF to 90 % in 40 ps at ss
XMqd q rd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF down in 30 ps at ss
XMbu qb rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 fF to 90 % in 40 ps at ss
XMbd qb sd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF down in 30 ps at ss

* keepers, each cut off by the driver that overrides it
XMkqu1 kqu qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds through precharge
XMkqu2 q r kqu vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while reset
XMkqd2 q sb kqd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while set
XMkqd1 kqd qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds through precharge
XMkbu1 kbu q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds through precharge
XMkbu2 qb s kbu vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while set
XMkbd2 qb rb kbd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while reset
XMkbd1 kbd q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds through precharge

* fan-out buffer, one inversion from the opposite output
XMfn qbuf qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 fF in 50 ps
XMfp qbuf qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 fF in 50 ps
XMgn qbufb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 fF in 50 ps
XMgp qbufb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 fF in 50 ps
.ends rx_slicer
