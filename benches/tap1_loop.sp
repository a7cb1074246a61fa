tap1_loop: clock edge to the other half's summer settled within 1 LSB, through slicer, SR latch and tap-1 DAC

.param vcm = {vdd - 0.4}
.param tper = 1.25n
.param tclk = 0.2n

* The input flips about half a clock after each data-clock edge at every
* corner. The step to 20 mV must come an even number of clocks after tflip.
.param tflip = 1.025n
.param t20 = 13.525n

Vdd vdd 0 {vdd}
Vss vss 0 0

* bias, VREF through the bandgap's 1 kohm; unused outputs sit at vdd
Vref vref_s 0 0.6
Rref vref_s vref 1k
Xbias vref vdd vdd ib_sum1 vdd vdd vdd ib_cb0 vdd ib_cb2
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 vdd vdd vdd vss rx_bias

* 800 MHz bench clock, 1.0 to 1.5 V, 100 ps edges, 50 ohm
Vckp sckp 0 pulse(1.0 1.5 {tclk} 100p 100p {tper/2 - 100p} {tper})
Vckn sckn 0 pulse(1.5 1.0 {tclk} 100p 100p {tper/2 - 100p} {tper})
Rckp sckp ckip 50
Rckn sckn ckin 50

* data and error clock buffers, both at the data phase
Xcb_d ckip ckin ckd ckdb ib_cb0 vdd vss rx_clkbuf
Xcb_r ckip ckin ckr ckrb ib_cb2 vdd vss rx_clkbuf
Cw_ckd ckd vss 20f $ wire to two slicers, three deserialisers and the divider
Cw_ckdb ckdb vss 20f $ wire
Cw_ckr ckr vss 10f $ wire
Cw_ckrb ckrb vss 10f $ wire

* even summer output from 50 ohm, flipping once a clock so that the decision alternates
* The first source gives 10 mV differential. The other two add 10 mV in step
* with it from t20 on, so the second half of the run is at 20 mV.
Vsp1 sp1 0 pulse({vcm - 5m} {vcm + 5m} {tflip} 100p 100p {tper - 100p} {2 * tper})
Vsp2 sp2 sp1 pulse(0 5m {t20} 100p 100p {tper - 100p} {2 * tper})
Vsp3 sp3 sp2 pulse(0 -5m {t20 + tper} 100p 100p {tper - 100p} {2 * tper})
Vsn1 sn1 0 pulse({vcm + 5m} {vcm - 5m} {tflip} 100p 100p {tper - 100p} {2 * tper})
Vsn2 sn2 sn1 pulse(0 -5m {t20} 100p 100p {tper - 100p} {2 * tper})
Vsn3 sn3 sn2 pulse(0 5m {t20 + tper} 100p 100p {tper - 100p} {2 * tper})
Rsep sp3 sep 50
Rsen sn3 sen 50

* trim codes at 0
Vcode code 0 0

* even data slicer under test and the even error slicer beside it
Xtrim_de code code code code code code code tr_de_p tr_de_n ib_dac0 vdd vss rx_trimdac
Xtrim_re code code code code code code code tr_re_p tr_re_n ib_dac2 vdd vss rx_trimdac
Xsl_de sep sen tr_de_p tr_de_n ckd dq_e dqb_e db_e dbb_e vdd vss rx_slicer
Xsl_re sep sen tr_re_p tr_re_n ckr rq_e rqb_e rb_e rbb_e vdd vss rx_slicer
Cw_dqe dq_e vss 15f $ wire across to the odd summer's tap-1 cells
Cw_dqbe dqb_e vss 15f $ wire
Cw_dbe db_e vss 10f $ wire to the deserialiser
Cw_dbbe dbb_e vss 10f $ wire stub
Cw_rbe rb_e vss 10f $ wire

* odd summer: main input at the common mode, tap 1 at +15, taps 2 and 3 at 0
Vvga vga 0 {vcm}
Rvgap vga vgap 50
Rvgan vga vgan 50
Vone one 0 {vdd}
Xsum_o vgap vgan sop son
+ vss one one one one one one one one one one one one one one one
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dq_e dqb_e t2o t2ob t3o t3ob ib_sum1 vdd vss rx_summer
Cw_sop sop vss 10f $ wire to data and error slicer
Cw_son son vss 10f $ wire
Cw_t2o t2o vss 15f $ wire from the deserialiser to the odd summer
Cw_t2ob t2ob vss 15f $ wire
Cw_t3o t3o vss 15f $ wire
Cw_t3ob t3ob vss 15f $ wire

* the odd summer's own data and error slicers on the complementary clocks
Xtrim_do code code code code code code code tr_do_p tr_do_n ib_dac1 vdd vss rx_trimdac
Xtrim_ro code code code code code code code tr_ro_p tr_ro_n ib_dac3 vdd vss rx_trimdac
Xsl_do sop son tr_do_p tr_do_n ckdb dq_o dqb_o db_o dbb_o vdd vss rx_slicer
Xsl_ro sop son tr_ro_p tr_ro_n ckrb rq_o rqb_o rb_o rbb_o vdd vss rx_slicer
Cw_dqo dq_o vss 15f $ wire across to the even summer
Cw_dqbo dqb_o vss 15f $ wire
Cw_dbo db_o vss 10f $ wire to the deserialiser
Cw_rbo rb_o vss 10f $ wire

* rest of the data clock's load: three deserialisers and the divider
* The edge deserialiser's slicers are not in this bench, so its inputs are tied low.
Xdes_d db_e db_o ckd ckdb ck4 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7
+ t2e t2eb t3e t3eb t2o t2ob t3o t3ob vdd vss rx_deser
Xdes_r rb_e rb_o ckd ckdb ck4 qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7
+ r_t2e r_t2eb r_t3e r_t3eb r_t2o r_t2ob r_t3o r_t3ob vdd vss rx_deser
Xdes_e vss vss ckd ckdb ck4 qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7
+ e_t2e e_t2eb e_t3e e_t3eb e_t2o e_t2ob e_t3o e_t3ob vdd vss rx_deser
Cw_t2e t2e vss 15f $ wire to the even summer
Cw_t2eb t2eb vss 15f $ wire
Cw_t3e t3e vss 15f $ wire
Cw_t3eb t3eb vss 15f $ wire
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

* sixteen decisions from the first clock edge after 3.525 ns, alternating in
* direction, the first eight at 10 mV and the rest at 20 mV
let nedge = 16
let t_clk = vector(16)
let t_latch = vector(16)
let t_sample = vector(16)
let t_settled = vector(16)
let v_final = vector(16)
let v_in = vector(16)

tran 2p 24.6n 0 10p
let vout = 1000 * (v(sop) - v(son))
let vin = 1000 * (v(sep) - v(sen))

* clock edge, latch outputs, the odd half's sampling edge and the final value
* The final value is read late in the cycle, after the kick of the odd
* slicers' own decision has died away.
let tfrom = 3.525e-9
let k = 0
while k < nedge
  let tc = -1
  meas tran tc when v(ckd)=$&half rise=1 from=$&tfrom
  let tq = -1
  let tqb = -1
  let ts = -1
  meas tran tq when v(dq_e)=$&half cross=1 from=$&tc
  meas tran tqb when v(dqb_e)=$&half cross=1 from=$&tc
  meas tran ts when v(ckdb)=$&half rise=1 from=$&tc
  let tfin0 = tc + 1.05e-9
  let tfin1 = tc + 1.15e-9
  meas tran fin avg vout from=$&tfin0 to=$&tfin1
  meas tran vsample find vin at=$&tc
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
let up_count = 0
let down_count = 0
let final_up = 0
let final_down = 0
let decision_errors = 0
let k = 0
while k < nedge
  if v_in[k] > 0
    let up_count = up_count + 1
    let final_up = final_up + v_final[k]
  else
    let down_count = down_count + 1
    let final_down = final_down + v_final[k]
  end
  if v_in[k] * v_final[k] >= 0
    let decision_errors = decision_errors + 1
  end
  if t_latch[k] <= t_clk[k]
    let decision_errors = decision_errors + 1
  end
  let k = k + 1
end
let lsb_mv = (final_down / down_count - final_up / up_count) / 30

* settled: the last time the output is a LSB from its final value before the
* odd half samples it. Where it is still outside at that edge, the search runs
* to the end of the cycle, so the figure stays above the sampling edge.
let k = 0
while k < nedge
  let tc = t_clk[k]
  let ts = t_sample[k]
  let tend = tc + 1.15e-9
  let err = abs(vout - v_final[k])
  meas tran err_at_sample find err at=$&ts
  let tset = -1
  if err_at_sample < lsb_mv
    meas tran tset when err=$&lsb_mv cross=last from=$&tc to=$&ts
  else
    meas tran tset when err=$&lsb_mv cross=last from=$&tc to=$&tend
  end
  let t_settled[k] = tset
  if tset <= t_latch[k]
    let decision_errors = decision_errors + 1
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
  if k >= 8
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
print slicer_ps
print summer_ps
print loop_20mv_ps
print slicer_20mv_ps
print summer_20mv_ps
print lsb_mv
print sample_ps
print up_count
print down_count
print decision_errors
.endc
.end
