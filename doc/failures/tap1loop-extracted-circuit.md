# Tap-1 loop on the drawn wiring: faster summer and slicer

On the extracted core the tap-1 loop missed its 545 ps at the slow corners (`doc/layout.md`). The drawn slicer decided in 446 and 459 ps at 10 mV, and the odd summer was still 8 to 19 mV from its final value when the odd half sampled it. Six layout passes had not closed it, so we changed the circuit and checked each change against the present wiring before anything is redrawn.

## Scratch deck

The scratch deck is the core's schematic with the extracted wiring of run P2 added as capacitors. Every capacitor of the extracted netlist is kept between the two nets it joins, mapped onto the schematic's hierarchy, and a net that a variant no longer has goes to ground. The drawn devices also bring more drain and source area than the schematic on a few nets (3.2 µm² more on each of the slicer's `x1` and `x2`, from the kickback dummies, and 1.2 µm² on each tap-1 wire, from the split pull-up). That difference is added as the junction of an off device on the net. Summing each net's capacitance to ground instead left the slicer 18 ps fast.

With the core's own 50 ohm loop bench, the scratch deck gave the extracted figures back:

| Run at ss_cold, 50 ohm bench | Slicer at 10 mV, ps | Error at the odd sampling edge, mV | `loop_ps` | LSB, mV |
|---|---|---|---|---|
| extracted core (4f9c853, `doc/layout.md`) | 445.8 | 8.3 to 11.5 | 1046.0 | 7.18 |
| scratch, couplings kept | 444.5 | 8.3 to 11.4 | 1046.1 | 7.09 |
| scratch, each net summed to ground | 427.9 | 8.7 to 9.2 | 1042.9 | 7.03 |

The design figures below come from a second scratch deck that drives the even slicer from the core's own even summer, as the lane does. The odd slicer writes one decision and its clock is then held high, tap 1 is at code 15, and tap 2 at code 15 on the even half alone takes out the even summer's own tap 1, so that the VGA needs only a few millivolts of offset and the odd summer swings evenly about zero. A calibration of three short runs sets the VGA pattern to exactly 10 and then 20 mV at the slicer input. The odd summer's final value is read late in the cycle with the VGA's flip (just after the odd sampling edge) taken out through the even summer, and the loop is the last time before the sampling edge that the output is more than 1 LSB from that value. On the extracted core this deck gave 451.5 ps at 10 mV and 9.3 to 15.6 mV at the sampling edge at ss_cold, and the schematic with the wiring 450.9 ps and 10.4 to 13.3 mV (an earlier form of the deck, with a VGA offset in place of the tap-2 trim).

Four effects of the bench itself showed up on the way, each of which moved the even summer by several millivolts. A latch that starts balanced leaves the tap-1 sources near 0 V, and leaving that state kicks the tap-1 DAC's bias (`vbs`) by about 27 mV, which takes about 10 ns to settle. The odd slicer's latch, held only by its keepers while the clock is low, is pulled about 100 mV by each even decision through the 2.7 fF between `dq_e` and `dqb_o`. The drawn tap-1 cells follow a code change only after about 1 ns at ss_cold, because each minimum decoder drives 14.5 fF. The odd error slicer's clock edge kicks the odd summer by about 5 mV from 40 ps before the sampling edge, and by up to 9 mV when the odd summer sits 200 mV from zero. The deck therefore starts from decided latches, holds the odd clock high, sets the codes before the operating point and keeps the odd summer near zero. The error at the sampling edge below still holds the error slicer's kick.

## Attempts

| Scratch deck, summer-driven | ss_cold: slicer at 10 / 20 mV, ps | ss_cold: loop at 10 / 20 mV, ps | ss_hot: slicer at 10 / 20 mV, ps | ss_hot: loop at 10 / 20 mV, ps | Error at the sampling edge, 10 and 20 mV, mV |
|---|---|---|---|---|---|
| before the change | 449.2 / 423.1 | not settled | 463.8 / 443.0 | not settled | 7.4 to 12.1 (ss_cold), 17.1 to 23.0 (ss_hot) |
| 1: 560 ohm summer; slicer with low-Vth regenerative pair, 8 µm tail, 3 µm predrivers and pull-downs | 337.5 / 317.5 | 435.0 / 413.0 | 345.1 / 330.1 | 472.1 / 455.3 | 3.8 to 5.7 |
| 2: as 1, 4 µm predrivers and pull-downs | | | 335.7 / 320.5 | 467.8 / 448.6 | 4.2 to 5.2 |
| 3: as 2, 7 µm tail, set and reset inverters with low-Vth nfets (2 / 2.67 µm), 4.5 µm pull-up predriver nfets | 323.0 / 300.9 | 425.7 / 402.6 | 330.2 / 314.0 | 460.5 / 442.4 | 3.9 to 5.6 |

The summer of all three attempts has 560 ohm loads and one and a half times the tail and DAC currents, which keeps the swing, the step and the output's common mode, and a 380 ohm degeneration resistor, which keeps the gain within 2.3 % of the earlier one at every corner (0.944 against 0.939 at tt). Its bandwidth with 40 fF on each output went from 3.47 to 5.20 GHz at tt and from 2.88 to 4.40 GHz at ss_hot (schematic, an AC deck of the summer alone).

Attempt 1 met the loop, but the StrongARM outputs now fell below the set and reset inverters' trip point before regenerating. The `slicer` bench at tt gave a dip margin of -26.5 mV without mismatch and -58.9 mV in the worst of 20 samples (at least 20 mV). The low-Vth pair conducts sooner and the wider tail discharges the outputs faster, so both pull the level at which the outputs would balance down from 0.89 to 0.81 V at tt. The other rows held (trimmed offset 2.19 mV, threshold change with the previous decision 0.016 mV, drift 5.28 mV, all at tt). Attempt 2 kept attempt 1's StrongARM and inverters, so its dip was not run again.

In attempt 3 the inverters' nfets are low-Vth, which lowers the trip point from 0.83 to 0.75 V at tt and costs no time, and the tail is 7 µm. The dip margin is then 57.2 mV at tt without mismatch (58.9 mV before the change) and 53.1 to 82.3 mV over the other corners. With 20 samples at tt the trimmed offset is at most 2.06 mV, the drift at most 4.94 mV and the dip margin 34.2 to 65.0 mV in 19 samples. Sample 17 gave no dip figure, because its dip transient decided against its input. The bench finds the trimmed threshold with transients of at most 20 ps a step and runs the dip at 2 ps. In that sample the two put the threshold 1.2 mV apart, so the input meant to lie 1 mV past it lay 0.2 mV short. The same sample's deck with every transient at 2 ps found the threshold 1.2 mV higher, and its dip run then decided as asked, with a margin of 57.4 mV. Before this change all 20 samples gave a figure (run D). The row stays unmeasured for that sample until the search runs at a finer step.

## Other rows and costs

With attempt 3 on the schematic, `tap1` gave a range of 98.4 to 102.9 mV, a largest step of 6.58 to 6.88 mV and no step that does not rise at the five corners. Over 20 samples at ff_hot the largest step was 6.90 to 7.23 mV (7.37 mV before). The core's own loop bench (50 ohm drive, no wiring) gave 363.0 ps at ss_cold and 304.4 ps at ss_hot. `retime` at ss_cold retimed all 180 bits right, with windows of -0.62 to +0.37 UI (`rswap` low) and -0.63 to +0.62 UI (`rswap` high). With less degeneration the summer's input pair bootstraps less of its gate capacitance, so each summer input is 0.9 fF heavier at tt (9.1 against 8.2 fF, from the AC deck).

Each summer draws 0.52 mA more at tt (1.60 against 1.08 mA with its bias, from the AC deck's operating point), and each slicer 29 µA more at 800 MHz with its decision alternating (263 against 234 µA). The tail adds 4.3 fF to the clock pin (17.9 against 13.6 fF at tt, devices only), which each clock buffer sees twice. For the two summers and six slicers that is about 1.4 pJ/bit at tt, clock drive included.

## Figures

Scratch figures: schematic with the extracted wiring of run P2, ngspice at the corner, one thread. The extracted rows are the extracted netlist of run P2 in the same decks. The scratch decks are not kept in the repository. Each scratch loop run took 350 to 620 CPU s. The slicer rows are `signoff sim signoff/nipe.toml slicer --schematic` at the corners named (20 samples at tt), and `tap1`, `tap1_loop` and `retime` are the same command on their configurations (`tap1` with 20 samples at ff_hot as well), all on the schematic of attempt 3 (commit 79cf1cc). The slicer figures of attempt 1 are from the same bench on its uncommitted netlist.
