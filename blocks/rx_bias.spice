* Nipe bias: VREF over a high-resistance poly resistor, mirrored to every block

.subckt rx_bias vref ib_vga ib_sum0 ib_sum1 ib_pi0 ib_pi1 ib_pi2 ib_cb0 ib_cb1 ib_cb2
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_dac5 vdd vss

* reference resistor, nine units of the CML load's length so its ratio to the loads holds
XR1 x r1 vss sky130_fd_pr__res_high_po w=1.41 l=10.2
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=10.2
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=10.2
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=10.2
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=10.2
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=10.2
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=10.2
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=10.2
XR9 r8 vss vss sky130_fd_pr__res_high_po w=1.41 l=10.2

* reference device, same unit as every output
XMref x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ standard Vt keeps pbias below the amplifier's top at ff_hot

* error amplifier, x to the non-inverting side
XMtail ota_s pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA
XMina ota_a x ota_s vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low Vsg for tail headroom at ss_cold
XMinb pbias vref ota_s vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMlda ota_a ota_a vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMldb pbias ota_a vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* With no mirror current the sense node is low, so the kick node rises and Mkick pulls
* pbias down. The sense branch copies the mirror itself, because the amplifier's own
* nodes also go quiet when it is driven hard to one side.
XMsense sn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA when running
XMsn sn sn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMup1 up1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, about 1 uA
XMup2 kick vss up1 vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMclear kick sn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA against the 1 uA pull-up
XMkick pbias kick vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, pbias floats when dead

* outputs, 25 uA each
XMo0 ib_vga pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo1 ib_sum0 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo2 ib_sum1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo3 ib_pi0 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo4 ib_pi1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo5 ib_pi2 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo6 ib_cb0 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo7 ib_cb1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo8 ib_cb2 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo9 ib_dac0 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo10 ib_dac1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo11 ib_dac2 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo12 ib_dac3 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo13 ib_dac4 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMo14 ib_dac5 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* bias line runs past every output
Cw_pbias pbias vss 40f $ wire

.ends rx_bias
