* Slicer trim DAC: sign and 6-bit magnitude, current steered into filtered poly loads

* Set bits and a fixed 63-unit source feed sel, clear bits feed unsel, and the
* chopper puts sel on trimp for a positive code. The total current never changes,
* so the common mode does not follow the code.
.subckt rx_trimdac code6 code5 code4 code3 code2 code1 code0 trimp trimn ibias vdd vss

* bias
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=50 m=50 $ 25 uA into 50 units

* sign
XMsgn sgnb code6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsgp sgnb code6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* sign chopper
XMcsp trimp sgnb sel vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=4.64 pd=18.32 ps=36.64 $ wide, keeps sel high at ss_cold
XMcun trimn sgnb unsel vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=4.64 pd=18.32 ps=36.64 $ wide, keeps sel high at ss_cold
XMcsn trimn code6 sel vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=4.64 pd=18.32 ps=36.64 $ wide, keeps sel high at ss_cold
XMcup trimp code6 unsel vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=4.64 pd=18.32 ps=36.64 $ wide, keeps sel high at ss_cold

* clear level
* The clear switches' gates sit 0.45 V below the supply, so one code wire steers
* each bit. A source's level then depends on its own bit alone, which makes the
* output conductance a gain error rather than a DNL. The fixed source is held at
* the clear level so that code zero stays balanced.
XMr vclr ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=4 m=4 $ 2 uA
XRr vdd vclr vss sky130_fd_pr__res_xhigh_po w=0.69 l=71 $ 225 kohm, clear switches leak under 0.2 % at ff_hot

* fixed source
XMf if ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=63 m=63 $ the sum of the bits
XMfs sel vclr if vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 2 uA/um like the bit switches

* magnitude bits
* Sources are 0.5 uA units, long for matching. Switches carry about 2 uA/um from
* bit 2 up, so that every clear level clears 0.3 V at ss_cold.
XMs0 i0 ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=1 m=1
XMn0 sel code0 i0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMu0 unsel vclr i0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMs1 i1 ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=2 m=2
XMn1 sel code1 i1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMu1 unsel vclr i1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMs2 i2 ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=4 m=4
XMn2 sel code2 i2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
XMu2 unsel vclr i2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
XMs3 i3 ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=8 m=8
XMn3 sel code3 i3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA
XMu3 unsel vclr i3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA
XMs4 i4 ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=16 m=16
XMn4 sel code4 i4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA
XMu4 unsel vclr i4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA
XMs5 i5 ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=32 m=32
XMn5 sel code5 i5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 16 uA
XMu5 unsel vclr i5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 16 uA

* common-mode sinks
* They put the outputs 0.35 V below the supply, near the summer's 0.4 V, so the
* trim pair and the input pair move together over corners and the step holds.
XMcp trimp ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=23 m=23 $ 23 units, 95 mV
XMcn trimn ibias vss vss sky130_fd_pr__nfet_01v8 L=11.3 W=0.71 nf=1 ad=0.21 as=0.21 pd=2 ps=2 mult=23 m=23 $ 23 units, 95 mV

* loads and filter
XRp vdd trimp vss sky130_fd_pr__res_high_po w=1.41 l=33.6 $ 8 kohm, 4 mV a code at the slicer input, width of the bias resistor
XRn vdd trimn vss sky130_fd_pr__res_high_po w=1.41 l=33.6 $ 8 kohm
XCf trimp trimn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF across, 15 ns differential
XCp trimp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the kickback from the trim pair
XCn trimn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
.ends rx_trimdac
