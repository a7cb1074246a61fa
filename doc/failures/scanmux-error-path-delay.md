# Scan mux cost the error path its setup at ss_cold

The first `rx_scanmux` took the error slicers' `qbufb`, so the error decision passed the slicer's fan-out inverter and then the mux. In the `retime` bench at ss_cold (1 mV input, error clock at the data phase) the error decision reached the deserialiser 4 ps before its capture edge, against 154 ps without the mux, and 6 of the 180 decisions came after the edge. No retimed bit was wrong, only because the first rank's master stays open about 135 ps after the edge.

The error slicers' latch outputs drive no tap, so the mux was moved onto `qb`, where it takes the place of the fan-out inverter. With stacked devices of 1.5 and 3 µm the bench still read 10.5 ps and 5 late decisions. The latch lets `qb` fall late on purpose (its rising output leads), so the mux's rising output follows a slow input through two stacked pfets. A deck of its own at ss_cold (one clock buffer, a slicer at 0.5 mV, the mux and the deserialiser) put the slow edge 70 ps behind the fan-out inverter with 1.5 and 3 µm devices, 39 ps with 1.5 and 5 µm or 2 and 6 µm, and 40 ps with 1 and 4 µm. The mux now uses 2 µm nfets and 6 µm pfets, so both output edges are within about 40 ps of the fan-out inverter's.

Figures in this note: schematic. The bench figures are from `signoff sim signoff/nipe.toml retime --corner ss_cold` on the two earlier muxes. The delays are from a local deck that is not committed.
