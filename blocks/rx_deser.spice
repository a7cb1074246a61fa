* Deserialiser: first-rank retiming, DFE taps 2 and 3, 2:8 shift and byte register

* first-rank flip-flop
* The slave runs on cp/cn and the master on cpm/cnm, which the block takes
* later than cp/cn. The slave is split so that t and tb switch together, one
* inverter after it, into the summer's steering pair.
.subckt rx_deser_rank1 d cp cn cpm cnm t tb vdd vss
* master, transparent while cpm is low
XM1 d cnm m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x minimum for setup
XM2 d cpm m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x minimum for setup
XM3 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the tb side of the slave
XM4 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.15 nf=1 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ 2.5x, the slave passes a high through its pfet
XM5 mt mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the t side of the slave
XM6 mt mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.15 nf=1 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ as mb

* master keeper, on while cpm is high
XM7 m cpm k1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM8 k1 mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM9 m cnm k2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM10 k2 mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* slave pass gates, on while cp is high
XM11 mb cp sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ one output gate in about 30 ps at ss_cold
XM12 mb cn sb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ the pfet passes the high
XM13 mt cp st vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as the tb side
XM14 mt cn st vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the tb side

* slave keeper, a cross-coupled pair powered only while cp is low
XM15 sb st kf vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM16 sb st kh vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM17 st sb kf vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM18 st sb kh vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM19 kf cn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one side at a time
XM20 kh cp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one side at a time

* output drivers, 30 fF a side
XM21 t sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 90 percent of 30 fF in 170 ps from ck at ss_cold
XM22 t sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.7x, rise and fall settle alike
XM23 tb st vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as t
XM24 tb st vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as t
.ends rx_deser_rank1

* tap-3 flip-flop, the first rank's slave and drivers behind a dynamic master
* The master holds for half a period only, and its input pfet is hvt for
* leakage as in the shift register. The slave's keeper is a cross-coupled
* pair of minimum inverters, which the pass gates overdrive and which then
* speeds the crossing. Its input settles 450 ps ahead, so the first rank's
* late-decision timing is not needed here.
.subckt rx_deser_tap d cp cn t tb vdd vss
XM1 d cn m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XM2 d cp m vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, hvt for leakage
XM3 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as the first rank
XM4 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.15 nf=1 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ as the first rank
XM5 mt mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as the first rank
XM6 mt mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.15 nf=1 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ as the first rank

XM7 mb cp sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as the first rank
XM8 mb cn sb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the first rank
XM9 mt cp st vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as the first rank
XM10 mt cn st vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the first rank

XM11 sb st vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
XM12 sb st vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
XM13 st sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
XM14 st sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper

XM15 t sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the first rank
XM16 t sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the first rank
XM17 tb st vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the first rank
XM18 tb st vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the first rank
.ends rx_deser_tap

* shift register flip-flop, dynamic, captures on cp rising
* Each node is refreshed every data clock period. The pass pfets are hvt
* because an off pfet_01v8 leaks about 14 nA per 0.42 um at ff_hot, and
* with them a held node stays within 0.15 V of its rail there.
.subckt rx_deser_ff d cp cn q vdd vss
XM1 d cn m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XM2 d cp m vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, hvt for leakage
XM3 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM4 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the pfet's mobility
XM5 mb cp s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XM6 mb cn s vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, hvt for leakage
XM7 q s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two pass gates
XM8 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the pfet's mobility
.ends rx_deser_ff

* byte register latch, open during the load pulse, q the complement of d
* The keeper's pull-down is off during the pulse, so a high is written
* without a fight. Its pull-up is long and loses to the pass nfet.
.subckt rx_deser_latch d ldp ldn q vdd vss
XM1 d ldp s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XM2 d ldn s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XM3 q s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, wire and a logic input
XM4 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the pfet's mobility
XM5 s q vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, 8 uA against 126 uA at ss_cold
XM6 s ldn k vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off during the pulse
XM7 k q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
.ends rx_deser_latch

.subckt rx_deser de do ck ckb ck4 q0 q1 q2 q3 q4 q5 q6 q7
+ t2e t2eb t3e t3eb t2o t2ob t3o t3ob vdd vss

* first-rank master clock, one slow inverter from the opposite pin
* The first-rank masters close about 135 ps after the slaves open at
* ss_cold, so a slow decision still passes straight through to the tap.
* This costs hold time, which the slicers give (their outputs hold until
* after their next clock edge). Both edges are set by channel length.
XMmn ckm ckb vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, closes the masters' pass nfets
XMmp ckm ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the nfet's delay
XMbmn ckbm ck vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as ckm
XMbmp ckbm ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as ckm

* first rank and taps: even on ckb, odd on ck
* t2e and t2o are the first rank. t3o doubles as the even half's first
* stage on ck.
Xfe de ckb ck ckbm ckm t2e t2eb vdd vss rx_deser_rank1
Xfo do ck ckb ckm ckbm t2o t2ob vdd vss rx_deser_rank1
Xt3e t2o ckb ck t3e t3eb vdd vss rx_deser_tap
Xt3o t2e ck ckb t3o t3ob vdd vss rx_deser_tap

* shift register on the ck and ckb pins, two bits a clock
* It takes the complement outputs of the taps and so holds inverted bits,
* which the byte latches invert back.
Xe2 t3ob ck ckb qe2 vdd vss rx_deser_ff
Xe3 qe2 ck ckb qe3 vdd vss rx_deser_ff
Xe4 qe3 ck ckb qe4 vdd vss rx_deser_ff
Xo2 t2ob ck ckb qo2 vdd vss rx_deser_ff
Xo3 qo2 ck ckb qo3 vdd vss rx_deser_ff
Xo4 qo3 ck ckb qo4 vdd vss rx_deser_ff

* byte load pulse, opened by ck4 falling and closed by ckd a slow inverter later
* The pulse lasts 250 to 550 ps over corners. It opens after the shift
* register has moved and closes well before its next move.
XMsn ckd ck4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsp ckd ck4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the pulse width
XMpn1 ldp ck4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMpn2 ldp ckd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, ends the pulse
XMpp1 lp ckd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 4x for the series pair, at the supply so lp is charged when ck4 falls
XMpp2 ldp ck4 lp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 4x, nearest the output as it switches first
XMln ldn ldp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sixteen minimum gates
XMlp ldn ldp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2x for the pfet's mobility

* byte register, q0 the earliest bit
Xb0 qe4 ldp ldn q0 vdd vss rx_deser_latch
Xb1 qo4 ldp ldn q1 vdd vss rx_deser_latch
Xb2 qe3 ldp ldn q2 vdd vss rx_deser_latch
Xb3 qo3 ldp ldn q3 vdd vss rx_deser_latch
Xb4 qe2 ldp ldn q4 vdd vss rx_deser_latch
Xb5 qo2 ldp ldn q5 vdd vss rx_deser_latch
Xb6 t3ob ldp ldn q6 vdd vss rx_deser_latch
Xb7 t2ob ldp ldn q7 vdd vss rx_deser_latch
.ends rx_deser
