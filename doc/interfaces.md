# Lane interfaces

This page fixes the ports, levels and code formats that the blocks of Nipe meet at each other.
Every block is a subcircuit in `blocks/NAME.spice` with exactly the port order given here.
`rx_lane` wires them and is the only file that knows the whole netlist.

## Supplies, bias and digital levels

| Item | Value |
|---|---|
| Supply | `vdd` 1.71 to 1.89 V, `vss` 0 V, -40 to 125 °C |
| Reference | `vref` 0.6 V from the bench (stands for the chip's bandgap) |
| Bias pins | every `ibias` pin receives 25 µA (nominal) sourced by `rx_bias`, set by VREF across a high-resistance poly resistor of the same kind as the CML loads; the block sinks it through its own diode-connected nfet |
| Digital pins | CMOS, 0 V or `vdd`; static during a lane run |
| Clocks inside | `ck`/`ckb` full-swing CMOS from `rx_clkbuf`, complementary within 20 ps |

## Blocks and ports

| Block | Ports, in order |
|---|---|
| `rx_frontend` | `padp padn inp inn cm vdd vss` |
| `rx_vga` | `inp inn cm outp outn g0 ... g14 mute ibias vdd vss` |
| `rx_dfe` | `vgap vgan sep sen sop son db_e dbb_e db_o dbb_o t2e t2eb t3e t3eb t2o t2ob t3o t3ob`, the tap wires `t1s t1c0 ... t1c14` then taps 2 and 3 alike, then `tr_de_p tr_de_n tr_do_p tr_do_n ckd ckdb ib_sum0 ib_sum1 vdd vss`; both summers (`rx_dfe_summer`), both data slicers and the tap-1 wires between the halves, drawn |
| `rx_slicer` | `inp inn trimp trimn clk q qb qbuf qbufb vdd vss` |
| `rx_trimdac` | `code6 code5 code4 code3 code2 code1 code0 trimp trimn ibias vdd vss` |
| `rx_pi` | `ip in qp qn c0 ... c15 si sq outp outn ibias vdd vss` |
| `rx_clkbuf` | `inp inn ck ckb ibias vdd vss` |
| `rx_ckload` | `ck ckb vss`, a dummy load on the edge and error clock pairs |
| `rx_deser` | `de do ck ckb ck4 q0 ... q7 t2e t2eb t3e t3eb t2o t2ob t3o t3ob vdd vss` |
| `rx_scanmux` | `evenb oddb rswap de do vdd vss` |
| `rx_clkdiv` | `ck por_n ck4 ck8 vdd vss` |
| `rx_bias` | `vref ib_vga ib_sum0 ib_sum1 ib_pi0 ib_pi1 ib_pi2 ib_cb0 ib_cb1 ib_cb2 ib_dac0 ... ib_dac5 vdd vss` |
| `rx_lane` | `padp padn vref por_n ckip ckin ckqp ckqn mute rswap g0 ... g14`, the tap wires `t1s t1c0 ... t1c14` then taps 2 and 3 alike, the offset codes `ode6 ... ode0 odo6 ... odo0 ore6 ... ore0 oro6 ... oro0 oee6 ... oee0 oeo6 ... oeo0`, the interpolator wires `pdc0 ... pdc15 pdsi pdsq pec0 ... pec15 pesi pesq prc0 ... prc15 prsi prsq`, then `ck4 ck8 qd0 ... qd7 qe0 ... qe7 qr0 ... qr7 vdd vss` |

In the offset codes the second letter is the slicer (`d` data, `r` error, `e` edge) and the third its half. The interpolator wires are those of the data (`pd`), edge (`pe`) and error (`pr`) interpolators.

## Analog path

| Node | Common mode | Signal |
|---|---|---|
| Pads, `inp`/`inn` | 1.2 V, set by the far end (DC coupled) | about 250 mVppd main cursor after the channel |
| VGA output | 1.3 to 1.5 V over corners | linear up to 500 mVppd |
| Summer output | 1.3 to 1.5 V over corners | main cursor about 130 mV, taps subtracted |

The VGA output drives both summers and both edge slicers. Each summer output drives its data slicer and its error slicer.

**Frontend.** Pads with ESD diodes, 200 fF a side in all, 2 x 50 ohm poly termination to `cm`, `cm` decoupled to `vss` by a MIM capacitor.

**VGA gain.** The gain code G is the number of asserted wires, filled from `g0` upwards (thermometer). G = 0 is about -6 dB and G = 15 about +6 dB, pads to VGA output, mid-band.
`mute` = 1 opens the series transmission gates at the VGA input and ties the VGA's input to `cm`.

**Summer taps.** For tap k the magnitude c is the number of asserted wires `tkc0` upwards, and `tks` is its sign. With `d` = 1 for a decided one, the differential summer output is

    out = A * in - (1 - 2 * tks) * c * step * (2 * d - 1)

so `tks` = 0 cancels a positive post-cursor. The step is 6 to 8 mV differential at the summer output (±90 to ±120 mV over 15 cells) for tap 1, and the same DAC serves taps 2 and 3. `dkp` carries the decision and `dkn` its complement, CMOS.
A sign changes only while c is zero.

**Trim DAC and slicer threshold.** The offset code is sign (`code6`, 1 = negative) and magnitude (`code5` to `code0`, binary). A code of value v moves the slicer's threshold up by about 4.3 to 4.8 mV a code, depending on the corner (4.64 mV at tt, schematic, the trim deck of the lane bench through the summer's 840 ohm of the circuit before, run G in README.md), and the step is not exactly constant over the codes, so the model takes the threshold from a table measured at codes -32, -8, +8 and +32 with every lane and model run. The error slicer's level dLev is a code too. The DAC's output is filtered well below the word rate.

**Slicer.** A StrongARM evaluates on the rising edge of `clk` and precharges while `clk` is low. `q` = 1 when `inp - inn` was above the threshold. `q`/`qb` come from an SR latch whose outputs switch together and drive only the other half's tap-1 switches (on the error slicers, which feed no tap, `qb` drives the scan mux). `qbuf`/`qbufb` carry every other load.

## Clock path

The bench gives quadrature 800 MHz clocks `ckip ckin ckqp ckqn` from 50 ohm sources with 100 ps edges, each line swinging 1.0 to 1.5 V, with Q lagging I by 90 degrees.

**Interpolator code.** Code n (0 to 63) delays the output by n/64 of a 1.25 ns period (19.5 ps a code). With quadrant q = n div 16 and k = n mod 16, the number of cells steered to Q is k for even q and 16 - k for odd q. Cell j is on Q when `cj` = 1, and cells fill from `c0` upwards. `si` = 1 for q = 1 or 2 (I negative) and `sq` = 1 for q = 2 or 3 (Q negative). Each sign therefore changes only while its weight is zero, and one code step toggles exactly one cell wire.

At the quadrant steps (15 to 16, 31 to 32, 47 to 48 and 63 to 0) a sign toggles with the cell. From 15 to 16, for example, `c15` moves the last cell to Q and `si` turns I negative just as its weight reaches zero. The two wires come from different flip-flops, and while one has switched and the other has not, one cell carries its phase with the wrong sign. The `pi_step` bench covers this skew: it moves the sign wire 150 ps before, with and 150 ps after the cell wire at each of these steps and holds the largest edge move within its row.

There are three interpolators and three clock buffers: data (`ck`/`ckb`), edge (data + 16 codes) and error (data + scan offset, 0 in traffic).

| Clock | Drives |
|---|---|
| data `ck` | even data slicer, the deserialisers' odd capture and `rx_clkdiv` |
| data `ckb` | odd data slicer, the deserialisers' even capture |
| edge `ck`/`ckb` | even and odd edge slicers |
| error `ck`/`ckb` | even and odd error slicers |

## Deserialisers and word format

The three deserialisers are wired alike: `ck` and `ckb` are the data clock. `de` is captured on `ckb` rising and `do` on `ck` rising. For data and error, `de` is the even slicer and `do` the odd slicer. For the edge deserialiser `de` is the odd edge slicer and `do` the even one, so that each edge bit is retimed on the data-clock edge of its own polarity 1.5 UI after it is sampled, while data and error bits are retimed on the opposite edge 1 UI after.

**Scan mux.** `rx_scanmux` sits between the error slicers and their deserialiser. It takes the error slicers' `qb` outputs (`evenb`, `oddb`), which drive no tap, and gives the true decisions on `de` and `do` in one stage, as the slicers' own fan-out buffers would. With `rswap` = 0 the even error decision goes to `de` and the odd one to `do`, as for the data. With `rswap` = 1 they trade places, so each error decision is retimed on the data-clock edge of its own polarity, 2 UI after it is sampled, and error byte bit k then holds the error decision of bit m + k - 1. The error clock can then sit later against the data sample than the 1 UI retiming allows. The eye scanner sets `rswap` for positive phase offsets of the error clock and realigns the error word by one bit. In traffic `rswap` is 0. The ranges of error-clock offset that each setting retimes correctly are measured by the `retime` bench and listed in the datasheet.

Bytes are launched on the falling edge of `ck4` and captured by the logic on its rising edge. With data bit index m, the bits of one load are

| Byte | `q[k]` holds |
|---|---|
| data | data decision of bit m + k |
| error | error decision at the sampling instant of bit m + k (with `rswap` = 1, of bit m + k - 1) |
| edge | edge decision between bits m + k - 1 and m + k |

`q0` is the earliest bit of every byte. The data deserialiser's first rank also gives the DFE its taps 2 and 3: `t2e` is the even half's own decision two bits back, `t3e` the odd decision three bits back, both clocked on `ckb` (the odd half's sampling edge), and `t2o`/`t3o` likewise for the odd half on `ck`. The `b` outputs are complements.

`rx_clkdiv` divides the data clock by 4 (`ck4`, 200 MHz) and 8 (`ck8`, the 100 MHz word clock). `por_n` resets it at once and is released on the data clock.

## Rules for the logic

The logic is not built yet. These rules come from the blocks as they are measured and bind its design.

| Rule | Reason |
|---|---|
| Capture the three bytes on the rising edge of `ck4`. The flow constrains these inputs with the minimum and maximum `ck4`-to-`q` delays measured on `rx_deser` and `rx_clkdiv` at the corners | the bytes are launched on the falling edge |
| Never reset `rx_clkdiv`. Leave reset through a two-flop synchroniser on `ck8` after `por_n` | the word clock stops while the divider is reset |
| After every change of an error slicer's threshold, discard that slicer's error samples for 16 words, and hold each threshold for at least 256 words | the trim DAC takes 90 ns (9 words) at ss_cold to settle to one step after a 65-code step (schematic, the trim DAC's own settling deck, run while the slicer was designed and not committed) |
| Change a tap, gain or PI code by at most one step a word, and a sign only at zero weight | unit-weighted wires then toggle one at a time |
