# Lane on the extracted DFE core fails at the slow corners

First recorded attempt at the summer eye rows on the drawn core. The lane bench ran on the extracted `rx_dfe` (`signoff sim signoff/nipe.toml lane --corner C`, with `rx_lane` instantiating `rx_dfe` and its layout key set, on commit 1295bb4, five runs at once on 8 cores) and gave:

| Extracted core | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bit errors, of bits compared | 0 of 172 | no alignment: 43 in 172 at the best offset | no alignment: 43 in 172 | 0 of 171 | 0 of 171 |
| summer eye, worse half, mVppd | 197.0 | | | 183.1 | 199.5 |
| summer eye width, UI | 0.699 | | | 0.754 | 0.794 |
| model against transistors, eye height, % | 6.9 | | | 8.2 | 10.4 |
| CPU seconds a bit, lane transient | 8.40 | | | 8.90 | 8.53 |
| CPU seconds, whole bench | 2364 | | | 2635 | 2457 |

At ss_cold every data decision in the waveform agrees with the sign of its summer output (78 a half), and the summer swings well clear of zero (5th to 95th percentile -188 to +223 mV). The deserialised bytes, though, disagree with the data slicers' own decisions in 46 of 192 bits at the best alignment, where at tt the same comparison finds none. So the summers and slicers decide, and the bits are lost between the data slicer and the deserialiser's first rank, which the schematic met with 51.5 ps to spare at ss_cold and 117.3 ps at ss_hot (`retime`, run D).

Cause: the drawn slicer is slow. In a tap-1 loop run on the extracted core at ss_cold, the even data slicer took about 420 ps from its clock edge to its latch output with 9 mV at its input, where the schematic's whole tap-1 loop took 387 ps. Its regenerative nodes carry 10.2 and 12.0 fF of wiring (`on1`, `on2`) and its inner nodes 5.7 and 6.5 fF (`x1`, `x2`), against roughly 14 fF of device capacitance on each output node, because the cell joins its two halves by met3 spines 28 µm long. The same run showed the slicer biased towards one: with -16 mV at its input it still decided one, since `on1` is 1.8 fF lighter than `on2` and `on2` alone runs beside the set inverter's output `s` (2.2 fF).

Not fixed yet: the core's data slicers need a compact layout whose regenerative nodes stay short and whose mirror-image nets see the same neighbours. Until then the lane and the tap benches run the schematic summers and slicers, the summer eye rows stay open as `summer_eye_extracted`, and the core's own tap-1 loop row stays open in `signoff/pending`.
