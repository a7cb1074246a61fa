tap1_loop: clock edge to the other half's summer settled within 1 LSB, through slicer, SR latch and tap-1 DAC of the DFE core

* Only the core is a cell of its configuration, so the blocks around it come from here.
.include $ROOT/blocks/rx_bias.spice
.include $ROOT/blocks/rx_frontend.spice
.include $ROOT/blocks/rx_vga.spice
.include $ROOT/blocks/rx_clkbuf.spice
.include $ROOT/blocks/rx_trimdac.spice
.include $ROOT/blocks/rx_slicer.spice
.include $ROOT/blocks/rx_deser.spice
.include $ROOT/blocks/rx_clkdiv.spice

.param tper = 1.25n
.param tclk = 0.2n
.param cm_pad = 1.2

* pattern at the pads: first flip, amplitudes before and after t20, and offset
* The control block sets these from two short runs, so that the even slicer
* sees 10 and then 20 mV from its own summer and the odd summer stays still from
* the even clock edge until its final value is read.
.param tflip = 0.13n
.param t20 = 9.0n
.param amp1 = 60m
.param amp2 = 60m
.param offset = 0

Vdd vdd 0 {vdd}
Vss vss 0 0

* bias, VREF through the bandgap's 1 kohm; unused outputs sit at vdd
Vref vref_s 0 0.6
Rref vref_s vref 1k
Xbias vref ib_vga ib_sum0 ib_sum1 vdd vdd vdd ib_cb0 vdd ib_cb2
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 vdd vdd vss rx_bias

* 800 MHz bench clock, 1.0 to 1.5 V, 100 ps edges, 50 ohm
Vckp sckp 0 pulse(1.0 1.5 {tclk} 100p 100p {tper/2 - 100p} {tper})
Vckn sckn 0 pulse(1.5 1.0 {tclk} 100p 100p {tper/2 - 100p} {tper})
Rckp sckp ckip 50
Rckn sckn ckin 50

* data and error clock buffers, both at the data phase
Xcb_d ckip ckin ckd ckdb_lane ib_cb0 vdd vss rx_clkbuf
Xcb_r ckip ckin ckr ckrb ib_cb2 vdd vss rx_clkbuf
Cw_ckd ckd vss 20f $ wire to two slicers, three deserialisers and the divider
Cw_ckdb ckdb_lane vss 20f $ wire
Cw_ckr ckr vss 10f $ wire
Cw_ckrb ckrb vss 10f $ wire

* odd data slicer's clock, held low so that its latch keeps the decision it
* starts with; the buffer's complement output keeps its lane load (the
* deserialisers and a slicer's clock pin), so the even clock edge is as in the lane
Rckdb ckdb vss 50
Cckdb_pin ckdb_lane vss 18f $ the odd slicer's clock pin with its wiring in the core, estimated

* both latches start decided
* A latch balanced at mid-rail leaves the tap-1 steering pairs half on, which
* upsets the DAC's slow bias for several nanoseconds once it decides. The
* transient's operating point holds these nodes and then lets them go.
.ic v(xdfe.dq_o)={vdd} v(xdfe.dqb_o)=0 v(xdfe.dq_e)=0 v(xdfe.dqb_e)={vdd}

* bench driver at the pads, 50 ohm a side
* The pattern sources change amplitude at t20 in step with the alternation,
* as the decision flips once a clock.
Vop po 0 {cm_pad + offset / 2}
Vp1 p1 po pulse({-amp1 / 4} {amp1 / 4} {tflip} 60p 60p {tper - 60p} {2 * tper})
Vp2 p2 p1 pulse(0 {(amp2 - amp1) / 4} {t20} 60p 60p {tper - 60p} {2 * tper})
Vp3 padp_s p2 pulse(0 {(amp1 - amp2) / 4} {t20 + tper} 60p 60p {tper - 60p} {2 * tper})
Von no 0 {cm_pad - offset / 2}
Vn1 n1 no pulse({amp1 / 4} {-amp1 / 4} {tflip} 60p 60p {tper - 60p} {2 * tper})
Vn2 n2 n1 pulse(0 {(amp1 - amp2) / 4} {t20} 60p 60p {tper - 60p} {2 * tper})
Vn3 padn_s n2 pulse(0 {(amp2 - amp1) / 4} {t20 + tper} 60p 60p {tper - 60p} {2 * tper})
Rdp padp_s padp 50
Rdn padn_s padn 50

* pads, termination and VGA at gain code 9, unmuted
Vgain_on gon 0 {vdd}
Vgain_off goff 0 0
Xfront padp padn inp inn cm vdd vss rx_frontend
Xvga inp inn cm vgap vgan gon gon gon gon gon gon gon gon gon goff goff goff goff goff goff
+ goff ib_vga vdd vss rx_vga
Cw_vgap vgap vss 15f $ wire to the core's edge and to two edge slicers
Cw_vgan vgan vss 15f $ wire

* the edge slicers on the VGA outputs, clocks held low
Xtrim_ee code code code code code code code tr_ee_p tr_ee_n ib_dac4 vdd vss rx_trimdac
Xsl_ee vgap vgan tr_ee_p tr_ee_n vss eq_e eqb_e eb_e ebb_e vdd vss rx_slicer
Xsl_eo vgap vgan tr_ee_p tr_ee_n vss eq_o eqb_o eb_o ebb_o vdd vss rx_slicer

* codes: tap 1 at +15, tap 2 at -15 and tap 3 at 0, loaded before the operating point
* The tap-1 cells decode their sign in slow minimum gates, so a code that steps
* in the transient takes about 2 ns to settle at ss_cold; these codes never move.
* The odd decision is held, so tap 1 puts a fixed offset of about 100 mV on the
* even summer. The even half's tap 2 takes the same decision from the odd
* slicer's buffered outputs with the opposite sign and cancels it, while the odd
* half's tap-2 pair gets both gates high and splits its current evenly. The
* pads' offset then corrects only the few millivolts that are left, and the odd
* summer stays centred as in the lane.
Vzero zero 0 0
Vhigh high 0 {vdd}

* DFE core under test
Xdfe vgap vgan sep sen sop son db_e dbb_e db_o dbb_o
+ db_o dbb_o zero high high high zero high
+ zero high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ tr_de_p tr_de_n tr_do_p tr_do_n ckd ckdb ib_sum0 ib_sum1 vdd vss rx_dfe

* trims at code 0
Vcode code 0 0
Xtrim_de code code code code code code code tr_de_p tr_de_n ib_dac0 vdd vss rx_trimdac
Xtrim_do code code code code code code code tr_do_p tr_do_n ib_dac1 vdd vss rx_trimdac

* error slicers outside the core
Xtrim_re code code code code code code code tr_re_p tr_re_n ib_dac2 vdd vss rx_trimdac
Xtrim_ro code code code code code code code tr_ro_p tr_ro_n ib_dac3 vdd vss rx_trimdac
* Their clocks are held low, so that no kick reaches the odd summer while its
* final value is read; the clock buffer keeps their pins' load.
Xsl_re sep sen tr_re_p tr_re_n vss rq_e rqb_e rb_e rbb_e vdd vss rx_slicer
Xsl_ro sop son tr_ro_p tr_ro_n vss rq_o rqb_o rb_o rbb_o vdd vss rx_slicer
Cckr_pin ckr vss 18f $ an error slicer's clock pin with its wiring, estimated as the odd data slicer's
Cckrb_pin ckrb vss 18f $ the same
Cw_sep sep vss 5f $ wire from the core's edge to the error slicer
Cw_sen sen vss 5f $ wire
Cw_sop sop vss 5f $ wire
Cw_son son vss 5f $ wire
Cw_dbe db_e vss 10f $ wire to the deserialiser
Cw_dbo db_o vss 10f $ wire
Cw_rbe rb_e vss 10f $ wire
Cw_rbo rb_o vss 10f $ wire

* rest of the data clock's load: three deserialisers and the divider
* The edge deserialiser's slicers are clocked low here, so its inputs are tied low.
Xdes_d db_e db_o ckd ckdb_lane ck4 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7
+ d_t2e d_t2eb d_t3e d_t3eb d_t2o d_t2ob d_t3o d_t3ob vdd vss rx_deser
Xdes_r rb_e rb_o ckd ckdb_lane ck4 qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7
+ r_t2e r_t2eb r_t3e r_t3eb r_t2o r_t2ob r_t3o r_t3ob vdd vss rx_deser
Xdes_e vss vss ckd ckdb_lane ck4 qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7
+ e_t2e e_t2eb e_t3e e_t3eb e_t2o e_t2ob e_t3o e_t3ob vdd vss rx_deser
Cw_t2e d_t2e vss 15f $ wire from the deserialiser to the core, whose tap-2 and tap-3 pins are held here
Cw_t2eb d_t2eb vss 15f $ wire
Cw_t3e d_t3e vss 15f $ wire
Cw_t3eb d_t3eb vss 15f $ wire
Cw_t2o d_t2o vss 15f $ wire
Cw_t2ob d_t2ob vss 15f $ wire
Cw_t3o d_t3o vss 15f $ wire
Cw_t3ob d_t3ob vss 15f $ wire
Vpor spor 0 pwl(0 0 2n 0 2.1n {vdd})
Rpor spor por_n 50
Xdiv ckd por_n ck4 ck8 vdd vss rx_clkdiv
Cw_ck4 ck4 vss 15f $ wire to three deserialisers and the pin

.option klu

.control
set num_threads=1
op
let t1 = v(vdd)
set vdd_s = "$&t1"
destroy
setplot const
let vddv = $vdd_s
let half = vddv / 2

* first run: where the even clock edges fall, and a first estimate of the even
* summer's gain and offset from the pads, read just before the clock edge and
* ahead of the slicer's kick. The pattern alternates from 0.13 ns, about 450 ps
* before each edge at ss_cold, so it is low at c0 and high a clock later; the
* gain keeps its sign. It is large enough that the even slicer's decision flips
* each clock despite the offset, as in the later runs, because the summer's
* swing before the edge is about half as large when the decision stays put.
tran 2p 3.3n 0 10p
let vdiff = v(sep) - v(sen)
meas tran c0 when v(ckd)=$&half rise=1 from=1.2n
let w0 = c0 - 50e-12
let w1 = c0 - 10e-12
meas tran low avg vdiff from=$&w0 to=$&w1
let w0 = c0 + 1.2e-9
let w1 = c0 + 1.24e-9
meas tran high avg vdiff from=$&w0 to=$&w1
let gain = (high - low) / 60e-3
let even_offset = (high + low) / 2
let c0_s = c0
set c0_str = "$&c0_s"
set gain_str = "$&gain"
set offset_str = "$&even_offset"
destroy all
setplot const
let c0 = $c0_str
let gain = $gain_str
let even_offset = $offset_str

* second run: the gain at each of the two levels and the offset, with the
* first estimate loaded and the pattern flipping 450 ps before each edge, as in
* the last run. The pads, the VGA and the summer take about 400 ps to settle
* at ss_cold, and the summer's gain falls by about a tenth from 10 to 20 mV.
* Edges c0 + T and c0 + 2T are read at the first level and c0 + 4T and c0 + 5T
* at the second, each a clock after the level or the run starts, because the
* summer's offset is still settling by a millivolt or two at c0. Where the
* edge comes early (fast corners), the first flip moves a period on.
let flip_at = c0 - 0.45e-9 - 1.25e-9
let flip20 = flip_at + 4 * 1.25e-9
if flip_at < 10e-12
  let flip_at = flip_at + 2.5e-9
end
let amp10 = 20e-3 / abs(gain)
let amp20 = 40e-3 / abs(gain)
let pad_offset = -even_offset / gain
alterparam tflip = $&flip_at
alterparam t20 = $&flip20
alterparam amp1 = $&amp10
alterparam amp2 = $&amp20
alterparam offset = $&pad_offset
reset
tran 2p 8.2n 0 10p
let vdiff = v(sep) - v(sen)
let w0 = c0 + 1.2e-9
let w1 = c0 + 1.24e-9
meas tran high10 avg vdiff from=$&w0 to=$&w1
let w0 = c0 + 2.45e-9
let w1 = c0 + 2.49e-9
meas tran low10 avg vdiff from=$&w0 to=$&w1
let w0 = c0 + 4.95e-9
let w1 = c0 + 4.99e-9
meas tran low20 avg vdiff from=$&w0 to=$&w1
let w0 = c0 + 6.2e-9
let w1 = c0 + 6.24e-9
meas tran high20 avg vdiff from=$&w0 to=$&w1
let gain10 = (high10 - low10) / amp10
let gain20 = (high20 - low20) / amp20
let residual = (high10 + low10 + high20 + low20) / 4
let amp10 = 20e-3 / abs(gain10)
let amp20 = 40e-3 / abs(gain20)
let pad_offset = pad_offset - residual / gain10
set amp10_str = "$&amp10"
set amp20_str = "$&amp20"
set offset_str = "$&pad_offset"
destroy all
setplot const
let c0 = $c0_str
let amp10 = $amp10_str
let amp20 = $amp20_str
let pad_offset = $offset_str
print c0 amp10 amp20 pad_offset

* last run: the pattern flips 450 ps before each even clock edge at the pads,
* and the odd summer then holds still until about 850 ps after the edge. A
* state of the pattern moves the pads by half its amplitude either way. It
* alternates from the edge before c0, and the amplitude steps up for the
* edge at c0 + 7T.
let flip_at = c0 - 0.45e-9 - 1.25e-9
let flip20 = flip_at + 8 * 1.25e-9
if flip_at < 10e-12
  let flip_at = flip_at + 2.5e-9
end
alterparam tflip = $&flip_at
alterparam t20 = $&flip20
alterparam amp1 = $&amp10
alterparam amp2 = $&amp20
alterparam offset = $&pad_offset
reset
tran 2p 18.2n 0 10p
let vout = 1000 * (v(sop) - v(son))
let vin = 1000 * (v(sep) - v(sen))

* eleven decisions, alternating in direction, five at 10 mV and six at 20 mV
* The first edge after c0 is left out, because the summer's offset is still
* settling by about 1.5 mV from the start then.
let nedge = 11
let t_clk = vector(11)
let t_latch = vector(11)
let t_sample = vector(11)
let t_settled = vector(11)
let v_final = vector(11)
let v_in = vector(11)

* clock edge, latch outputs, the odd half's sampling edge and the final value
* The final value is read 100 to 200 ps after the odd sampling edge, before
* the next flip reaches the summers.
let tfrom = c0 + 1.45e-9
let k = 0
while k < nedge
  let tc = -1
  meas tran tc when v(ckd)=$&half rise=1 from=$&tfrom
  let tq = -1
  let tqb = -1
  let ts = -1
  meas tran tq when v(xdfe.dq_e)=$&half cross=1 from=$&tc
  meas tran tqb when v(xdfe.dqb_e)=$&half cross=1 from=$&tc
  meas tran ts when v(ckdb_lane)=$&half rise=1 from=$&tc
  let tfin0 = ts + 0.1e-9
  let tfin1 = ts + 0.2e-9
  meas tran fin avg vout from=$&tfin0 to=$&tfin1
  let w0 = tc - 50e-12
  let w1 = tc - 10e-12
  meas tran vsample avg vin from=$&w0 to=$&w1
  let t_clk[k] = tc
  let t_latch[k] = tq
  if tqb > tq
    let t_latch[k] = tqb
  end
  let t_sample[k] = ts
  let v_final[k] = fin
  let v_in[k] = vsample
  let tfrom = tc + 0.625e-9
  let k = k + 1
end

* one LSB: the tap-1 swing at code 15 over 15 codes, from both directions
* The odd summer carries the pattern too, as the even summer does before its
* edge, so the even summer's swing is taken out of the odd one's, and a
* decision is judged against the midpoint of the odd summer's two levels.
let up_count = 0
let down_count = 0
let final_up = 0
let final_down = 0
let input_up = 0
let input_down = 0
let k = 0
while k < nedge
  if v_in[k] > 0
    let up_count = up_count + 1
    let final_up = final_up + v_final[k]
    let input_up = input_up + v_in[k]
  else
    let down_count = down_count + 1
    let final_down = final_down + v_final[k]
    let input_down = input_down + v_in[k]
  end
  let k = k + 1
end
let odd_swing = final_down / down_count - final_up / up_count
let even_swing = input_up / up_count - input_down / down_count
let lsb_mv = (odd_swing + even_swing) / 30
let midpoint = (final_down / down_count + final_up / up_count) / 2

* settled: the last time before the odd half samples that the output is a LSB
* from its final value. The search ends at that edge; an output still outside
* then counts as unsettled, and its loop time reads the sampling edge. The
* error is cut to zero after the edge, because a crossing after "to" makes
* ngspice's last-crossing search fail.
let decision_errors = 0
let unsettled_edges = 0
let err_at_sample_mv = 0
let input_10_mv = 1000
let input_20_mv = 1000
let k = 0
while k < nedge
  let tc = t_clk[k]
  let ts = t_sample[k]
  let err = abs(vout - v_final[k])
  meas tran err_sample find err at=$&ts
  if err_sample > err_at_sample_mv
    let err_at_sample_mv = err_sample
  end
  let tset = ts
  if err_sample < lsb_mv
    let err_before = err * (time lt ts)
    meas tran tset when err_before=$&lsb_mv cross=last from=$&tc
  else
    let unsettled_edges = unsettled_edges + 1
  end
  let t_settled[k] = tset
  if v_in[k] * (v_final[k] - midpoint) >= 0
    let decision_errors = decision_errors + 1
  end
  if t_latch[k] <= tc
    let decision_errors = decision_errors + 1
  end
  if tset <= t_latch[k]
    let decision_errors = decision_errors + 1
  end
  if k < 5
    if abs(v_in[k]) < input_10_mv
      let input_10_mv = abs(v_in[k])
    end
  else
    if abs(v_in[k]) < input_20_mv
      let input_20_mv = abs(v_in[k])
    end
  end
  let k = k + 1
end

* worst over the run and over its 20 mV half, the slicer to the later of q and qb
let loop_ps = 0
let slicer_ps = 0
let summer_ps = 0
let loop_20mv_ps = 0
let slicer_20mv_ps = 0
let summer_20mv_ps = 0
let k = 0
while k < nedge
  let loop = 1e12 * (t_settled[k] - t_clk[k])
  let slicer = 1e12 * (t_latch[k] - t_clk[k])
  let summer = 1e12 * (t_settled[k] - t_latch[k])
  if loop > loop_ps
    let loop_ps = loop
  end
  if slicer > slicer_ps
    let slicer_ps = slicer
  end
  if summer > summer_ps
    let summer_ps = summer
  end
  if k >= 5
    if loop > loop_20mv_ps
      let loop_20mv_ps = loop
    end
    if slicer > slicer_20mv_ps
      let slicer_20mv_ps = slicer
    end
    if summer > summer_20mv_ps
      let summer_20mv_ps = summer
    end
  end
  let k = k + 1
end
let sample_ps = 1e12 * (t_sample[0] - t_clk[0])

print loop_ps
print err_at_sample_mv
print unsettled_edges
print slicer_ps
print summer_ps
print loop_20mv_ps
print slicer_20mv_ps
print summer_20mv_ps
print lsb_mv
print sample_ps
print input_10_mv
print input_20_mv
print up_count
print down_count
print decision_errors
.endc
.end
