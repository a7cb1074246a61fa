* Error retiming swap: two inverting 2:1 muxes between the error slicers and their deserialiser

* evenb and oddb are the error slicers' qb, so each mux gives the true decision in one
* stage, as the slicer's own fan-out buffer would. With rswap low de takes the even
* decision and do the odd one. With rswap high they trade, and each decision is captured
* on the data-clock edge of its own polarity, 2 UI after its sample.
.subckt rx_scanmux evenb oddb rswap de do vdd vss

* select and its complement, static in traffic
XMsn rswapb rswap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
XMsp rswapb rswap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static

* de: even with rswap low, odd with rswap high
* The data device is next to the rail and the select device next to the output, so
* the disabled branch puts only its select drains on de.
XMa1n ea1 evenb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair as strong as a 1 um nfet, as the fan-out buffer
XMa2n de rswapb ea1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ deserialiser input and wire, 15 fF
XMa1p pa1 evenb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x: the rising output follows qb's slow fall and sets the delay
XMa2p de rswap pa1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 40 ps more than the fan-out buffer at ss_cold
XMb1n eb1 oddb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the even branch
XMb2n de rswap eb1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the even branch
XMb1p pb1 oddb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the even branch
XMb2p de rswapb pb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the even branch

* do: odd with rswap low, even with rswap high
XMc1n ec1 oddb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as de
XMc2n do rswapb ec1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as de
XMc1p pc1 oddb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as de
XMc2p do rswap pc1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as de
XMd1n ed1 evenb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as de
XMd2n do rswap ed1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as de
XMd1p pd1 evenb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as de
XMd2p do rswapb pd1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as de
.ends rx_scanmux
