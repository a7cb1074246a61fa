* Word clock divider: data clock /4 and /8 with power-on reset

* dynamic master-slave flip-flop, captures on cp rising (cn its complement)
* Both storage nodes are refreshed every data clock period. The pass gates
* use hvt pfets because an off pfet_01v8 leaks about 14 nA per 0.42 um at
* ff_hot, enough to flip a node in half a period. s is the complement of q.
.subckt rx_clkdiv_ff d cp cn s q vdd vss ws=0.42
XM1 d cn m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XM2 d cp m vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, hvt for leakage
XM3 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={ws} nf=1 ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58} $ drives s through the slave, see ws
XM4 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={2*ws} nf=1 ad={0.58*ws} as={0.58*ws} pd={4*ws+0.58} ps={4*ws+0.58} $ 2x for the pfet's mobility
XM5 mb cp s vss sky130_fd_pr__nfet_01v8 L=0.15 W={ws} nf=1 ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58} $ slave pass gate, see ws
XM6 mb cn s vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={2*ws} nf=1 ad={0.58*ws} as={0.58*ws} pd={4*ws+0.58} ps={4*ws+0.58} $ 2x, passes the high, hvt for leakage
XM7 q s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic gates only
XM8 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the pfet's mobility
.ends rx_clkdiv_ff

.subckt rx_clkdiv ck por_n ck4 ck8 vdd vss

* local clock
* The counter runs on the rising edge of ck, as the deserialisers' shift
* register does. Their byte load on ck4 falling then trails the shift by the
* divider's delay, which tracks the shift register's own delay over corners.
XMfn ckf ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three flip-flops and two latches, the only load on ck
XMfp ckf ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2x for the pfet's mobility
XMrn ckr ckf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as ckf
XMrp ckr ckf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2x for the pfet's mobility

* reset synchroniser
* Two static latches, open on ck low and on ck high, so the release reaches
* rs2 on a rising edge of ck and the counter one full period later. por_n
* clears both at once, so a release with the clock stopped waits for it.
XMin r por_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one pass gate and one clear
XMip r por_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the pfet's mobility

XM1a r ckf s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XM1b r ckr s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 3x the keeper's nfet at ss_cold
XM1c rs1 s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM1d rs1 s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the pfet's mobility
XM1e s1 rs1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, 25 uA at half supply and ss_cold
XM1f s1 rs1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, 8 uA at half supply and ss_cold
XM1g s1 por_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clear, 3x the keeper's nfet

XM2a rs1 ckr rs2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
XM2b rs1 ckf rs2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 3x the keeper's nfet at ss_cold
XM2c s2 rs2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper only
XM2d s2 rs2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the pfet's mobility
XM2e rs2 s2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, as in the first latch
XM2f rs2 s2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, as in the first latch
XM2g rs2 r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear

* counter clear, asserted at once by por_n and released by rs2
XMg1 rstb por_n g1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for the series pair
XMg2 g1 rs2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for the series pair
XMg3 rstb por_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output gates and two logic gates, 25 fF
XMg4 rstb rs2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release only

* two-stage Johnson counter for /4, cleared through its inputs
* The clear acts on the next rising edge of ck. rstb stays high for at least
* one, and the output gates hold ck4 and ck8 low until then.
XMan1 da qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMan2 da rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMap1 da qb a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 4x for the series pair
XMap2 a1 rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 4x for the series pair
Xa da ckr ckf sa qa vdd vss rx_clkdiv_ff ws=0.84
Xb ck4 ckr ckf sb qb vdd vss rx_clkdiv_ff

* /8 toggles as ck4 rises: dc = not rstb and (qc xor nor(qa, qb))
XMcn1 dc rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMcn2 dc qc c1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the stack of three
XMcn3 c1 sa c2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the stack of three
XMcn4 c2 sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the stack of three
XMcn5 dc sc c3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the series pair
XMcn6 c3 qa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the series pair
XMcn7 c3 qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the series pair
XMcp1 c4 rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stack of four, settles in half a period at ss_cold
XMcp2 c5 qc c4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as cp1
XMcp3 c5 sa c4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as cp1
XMcp4 c5 sb c4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as cp1
XMcp5 dc sc c5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as cp1
XMcp6 c6 qa c5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as cp1
XMcp7 dc qb c6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as cp1
Xc dc ckr ckf sc qc vdd vss rx_clkdiv_ff ws=0.84

* output gates, held low by rstb and matched so that ck4 and ck8 rise together
XMo4a ck4 sa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x the pull-up, sa rises slower than it falls
XMo4b ck4 rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as o4a
XMo4c o4 sa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4x for the series pair
XMo4d ck4 rstb o4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4x, shields ck4 from sa under reset
XMo8a ck8 sc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as ck4
XMo8b ck8 rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as ck4
XMo8c o8 sc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as ck4
XMo8d ck8 rstb o8 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as ck4
.ends rx_clkdiv
