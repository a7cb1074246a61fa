retime: slow slicer decisions at 1 mV into the first rank of the deserialisers, and the error path's window

.param vcm = {vdd - 0.4}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias; unused outputs sit at vdd
Vref vref 0 0.6
Xbias vref vdd vdd vdd vdd vdd vdd ibd ibe ibr ibt vdd vdd vdd vdd vdd vdd vss rx_bias

* 800 MHz clocks from 50 ohm, 1.0 to 1.5 V, 100 ps edges, into the clock buffers.
* The edge buffer gets the quadrature phase, 312.5 ps later (data + 16 codes),
* and the error buffer the data phase.
Vip sip 0 pwl(0 1.25 50p 1.5 575p 1.5 675p 1.0 1200p 1.0 1300p 1.5) r=50p
Vin sin 0 pwl(0 1.25 50p 1.0 575p 1.0 675p 1.5 1200p 1.5 1300p 1.0) r=50p
Vqp sqp 0 pwl(0 1.25 262.5p 1.25 362.5p 1.5 887.5p 1.5 987.5p 1.0 1512.5p 1.0 1612.5p 1.5) r=362.5p
Vqn sqn 0 pwl(0 1.25 262.5p 1.25 362.5p 1.0 887.5p 1.0 987.5p 1.5 1512.5p 1.5 1612.5p 1.0) r=362.5p
Vrp srp 0 pwl(0 1.25 50p 1.5 575p 1.5 675p 1.0 1200p 1.0 1300p 1.5) r=50p
Vrn srn 0 pwl(0 1.25 50p 1.0 575p 1.0 675p 1.5 1200p 1.5 1300p 1.0) r=50p
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50
Rrp srp rp 50
Rrn srn rn 50
Xcbd ip in ckd ckdb ibd vdd vss rx_clkbuf
Xcbe qp qn cke ckeb ibe vdd vss rx_clkbuf
Xcbr rp rn ckr ckrb ibr vdd vss rx_clkbuf
Cw_ckd ckd vss 20f $ wire to two slicers, three deserialisers and the divider
Cw_ckdb ckdb vss 20f $ wire
Cw_cke cke vss 10f $ wire
Cw_ckeb ckeb vss 10f $ wire
Cw_ckr ckr vss 10f $ wire
Cw_ckrb ckrb vss 10f $ wire
Xld_e cke ckeb vss rx_ckload
Xld_r ckr ckrb vss rx_ckload

* slicer input from 50 ohm, +-0.5 mV a side around the summer's common mode; pattern set below
Vinp sinp 0 pwl(0 {vcm} 1n {vcm})
Vinn sinn 0 pwl(0 {vcm} 1n {vcm})
Rinp sinp inp 50
Rinn sinn inn 50

* trim DAC at code zero, shared by the six slicers as a static threshold
Xtrim vss vss vss vss vss vss vss trimp trimn ibt vdd vss rx_trimdac

* data, error and edge slicers, even and odd
Xsl_de inp inn trimp trimn ckd dq_e dqb_e db_e dbb_e vdd vss rx_slicer
Xsl_do inp inn trimp trimn ckdb dq_o dqb_o db_o dbb_o vdd vss rx_slicer
Xsl_re inp inn trimp trimn ckr rq_e rqb_e rb_e rbb_e vdd vss rx_slicer
Xsl_ro inp inn trimp trimn ckrb rq_o rqb_o rb_o rbb_o vdd vss rx_slicer
Xsl_ee inp inn trimp trimn cke eq_e eqb_e eb_e ebb_e vdd vss rx_slicer
Xsl_eo inp inn trimp trimn ckeb eq_o eqb_o eb_o ebb_o vdd vss rx_slicer
Cw_dbe db_e vss 10f $ wire to the deserialiser
Cw_dbo db_o vss 10f $ wire
Cw_rbe rqb_e vss 10f $ wire to the scan mux
Cw_rbo rqb_o vss 10f $ wire

* error retiming swap; the control section drives rswap
Vrswap rswap 0 pwl(0 0 1n 0)
Xmux rqb_e rqb_o rswap rm_e rm_o vdd vss rx_scanmux
Cw_rme rm_e vss 3f $ wire
Cw_rmo rm_o vss 3f $ wire
Cw_ebe eb_e vss 10f $ wire
Cw_ebo eb_o vss 10f $ wire

* data slicers' q and qb: the other half's tap-1 steering pair and wire
Vst vst 0 0.8
XMt1 vst dq_e vst vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 vst dqb_e vst vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3 vst dq_o vst vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4 vst dqb_o vst vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_dqe dq_e vss 15f $ wire across to the odd summer
Cw_dqbe dqb_e vss 15f $ wire
Cw_dqo dq_o vss 15f $ wire across to the even summer
Cw_dqbo dqb_o vss 15f $ wire

* deserialisers on the data clock; the edge one takes the odd edge slicer on de
Xdes_d db_e db_o ckd ckdb ck4 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7
+ t2e t2eb t3e t3eb t2o t2ob t3o t3ob vdd vss rx_deser
Xdes_r rm_e rm_o ckd ckdb ck4 qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7
+ r_t2e r_t2eb r_t3e r_t3eb r_t2o r_t2ob r_t3o r_t3ob vdd vss rx_deser
Xdes_e eb_o eb_e ckd ckdb ck4 qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7
+ e_t2e e_t2eb e_t3e e_t3eb e_t2o e_t2ob e_t3o e_t3ob vdd vss rx_deser
Cw_t2e t2e vss 15f $ wire to the even summer
Cw_t2eb t2eb vss 15f $ wire
Cw_t3e t3e vss 15f $ wire
Cw_t3eb t3eb vss 15f $ wire
Cw_t2o t2o vss 15f $ wire to the odd summer
Cw_t2ob t2ob vss 15f $ wire
Cw_t3o t3o vss 15f $ wire
Cw_t3ob t3ob vss 15f $ wire
Vsd sd 0 1.0
Vss_sw ssw 0 0.3
XMl1 sd t2e ssw vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2 sd t2eb ssw vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl3 sd t3e ssw vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl4 sd t3eb ssw vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl5 sd t2o ssw vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl6 sd t2ob ssw vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl7 sd t3o ssw vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl8 sd t3ob ssw vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider
Vpor spor 0 pwl(0 0 2n 0 2.05n {vdd})
Rpor spor por_n 50
Xdiv ckd por_n ck4 ck8 vdd vss rx_clkdiv
Cw_ck4 ck4 vss 15f $ wire to three deserialisers and the logic
Cw_ck8 ck8 vss 30f $ wire and the logic's clock root, estimate

.option klu

.control
set num_threads=1

* Only the waveforms that the checks read are kept. Every let in ngspice
* searches the current plot, so with every node saved the bit checks below
* took about 25 s of CPU.
save v(ckd) v(ckdb) v(ckr) v(ckrb) v(cke) v(ckeb)
save v(db_e) v(db_o) v(rm_e) v(rm_o) v(eb_e) v(eb_o) v(rb_e) v(rb_o)
save v(t2e) v(t2o) v(r_t2e) v(r_t2o) v(e_t2e) v(e_t2o)
let vd = @vdd[dc]
let half = vd / 2
let vc = vd - 0.4

* crossing times of a waveform, zero where none
define xup(y, t, th) (t[0,length(t)-2] + (th - y[0,length(y)-2]) / ((y[1,length(y)-1] - y[0,length(y)-2]) * ((y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)) + 1 - (y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)) * (t[1,length(t)-1] - t[0,length(t)-2])) * (y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)
define xdn(y, t, th) xup(-y, t, -th)

* first pass: where the data clock reaches the slicers, its first rising edge
* after 3.75 ns. By then its edges lie within 1 ps of whole periods.
tran 20p 5.25n
let r = xup(v(ckd), time, half)
let tr = vecmin(r + (r le 3.75n))
set tref_text = "$&tr"
setplot const
let tref = $tref_text

* Input pattern, two values a UI: the data and error instant, then the edge
* instant 312.5 ps later. Signs alternate for the first 64 instants and then
* follow PRBS7 (x^7 + x^6 + 1). Each value is centred on its instant, 30 ps
* after the clock crossing to allow for the slicer's tail turn-on.
let ninst = 128
let sgn = vector(ninst)
let reg = vector(7) * 0 + 1
let i = 0
while i < ninst
  if i < 64
    let sgn[i] = 1 - 2 * (i - 2 * floor(i / 2))
  else
    let sgn[i] = 2 * reg[6] - 1
    let fb = reg[6] + reg[5] - 2 * reg[6] * reg[5]
    let j = 6
    while j > 0
      let reg[j] = reg[j - 1]
      let j = j - 1
    end
    let reg[0] = fb
  end
  let i = i + 1
end
let tstart = tref + 1.25n + 30p - 156.25p
let pp = vector(4 * ninst + 2)
let pn = vector(4 * ninst + 2)
let pp[0] = 0
let pp[1] = vc
let pn[0] = 0
let pn[1] = vc
let i = 0
while i < ninst
  let t0 = tstart + i * 312.5p
  let pp[4 * i + 2] = t0 + 25p
  let pp[4 * i + 3] = vc + 0.5m * sgn[i]
  let pp[4 * i + 4] = t0 + 312.5p - 25p
  let pp[4 * i + 5] = vc + 0.5m * sgn[i]
  let pn[4 * i + 2] = t0 + 25p
  let pn[4 * i + 3] = vc - 0.5m * sgn[i]
  let pn[4 * i + 4] = t0 + 312.5p - 25p
  let pn[4 * i + 5] = vc - 0.5m * sgn[i]
  let i = i + 1
end
alter @vinp[pwl] = pp
alter @vinn[pwl] = pn
let tend = tstart + ninst * 312.5p
* The checks below read nothing after tend.
let tstop = tend + 0.1n
tran 20p $&tstop

* For every capture edge T of a first-rank flip-flop, the slicer's decision is
* its qbuf settled just before the slicer's next clock edge, and the retimed
* bit is the flip-flop's output just before its own next capture. A decision
* not yet on qbuf at T counts as a late decision and as a mismatch.
let rckd = xup(v(ckd), time, half)
let rckdb = xup(v(ckdb), time, half)
let mismatched_bits = 0
let late_decisions = 0
let bits_checked = 0
let ones_decided = 0
let data_slack_ps = 1e6
let error_slack_ps = 1e6
let edge_slack_ps = 1e6
let ncase = 0
while ncase < 6
  if ncase eq 0
    let qv = v(db_e)
    let sv = rckd
    let tv = rckdb
    let rv = v(t2e)
  end
  if ncase eq 1
    let qv = v(db_o)
    let sv = rckdb
    let tv = rckd
    let rv = v(t2o)
  end
  if ncase eq 2
    let qv = v(rm_e)
    let sv = xup(v(ckr), time, half)
    let tv = rckdb
    let rv = v(r_t2e)
  end
  if ncase eq 3
    let qv = v(rm_o)
    let sv = xup(v(ckrb), time, half)
    let tv = rckd
    let rv = v(r_t2o)
  end
  if ncase eq 4
    let qv = v(eb_o)
    let sv = xup(v(ckeb), time, half)
    let tv = rckdb
    let rv = v(e_t2e)
  end
  if ncase eq 5
    let qv = v(eb_e)
    let sv = xup(v(cke), time, half)
    let tv = rckd
    let rv = v(e_t2o)
  end
  let xq = xup(qv, time, half) + xdn(qv, time, half)
  let slack = 1e6
  let t = tstart + 1.25n
  while t < tend
    let tc = vecmin(tv + (tv le t))
    if tc + 1.25n ge tend
      break
    end
    let sn = vecmin(sv + (sv le tc))
    let sp = vecmax(sv * (sv lt tc))
    let dec = mean(qv * (time ge sn - 35p) * (time le sn - 5p)) / mean((time ge sn - 35p) * (time le sn - 5p)) gt half
    let early = mean(qv * (time ge tc - 35p) * (time le tc - 5p)) / mean((time ge tc - 35p) * (time le tc - 5p)) gt half
    let ret = mean(rv * (time ge tc + 1.215n) * (time le tc + 1.245n)) / mean((time ge tc + 1.215n) * (time le tc + 1.245n)) gt half
    let mismatched_bits = mismatched_bits + abs(ret - dec)
    let late_decisions = late_decisions + abs(early - dec)
    let bits_checked = bits_checked + 1
    let ones_decided = ones_decided + dec
    let last = vecmax(xq * (xq lt tc))
    if last gt sp
      if (tc - last) / 1p lt slack
        let slack = (tc - last) / 1p
      end
    end
    let t = tc
  end
  if ncase lt 2
    if slack lt data_slack_ps
      let data_slack_ps = slack
    end
  end
  if ncase ge 2
    if ncase lt 4
      if slack lt error_slack_ps
        let error_slack_ps = slack
      end
    end
  end
  if ncase ge 4
    if slack lt edge_slack_ps
      let edge_slack_ps = slack
    end
  end
  let ncase = ncase + 1
end
print mismatched_bits late_decisions bits_checked ones_decided
print data_slack_ps error_slack_ps edge_slack_ps

* Error-path window. The error clock steps through offsets against the data
* clock, one period a point, first with rswap low and then high, and every even
* and odd error sample is checked against the slicer's own decision. The
* first sweep is in steps of four interpolator codes, from -20 to +24 codes
* without rswap and from -24 to +20 with it, so each reaches past half a UI
* from the data sample on its far side. The second fills in the codes between the
* last good and the first bad point at the two ends where the settings hand
* over (the upper end without rswap and the lower end with it).
setplot const
let code = 625p / 32
let dd = tref - 1.25n * floor(tref / 1.25n)
let nsettle = 3
let ngap = 2
let ncoarse = 12
let nofs_lo = 0
let nofs_hi = 0
let nofs_lofail = 1e3
let nofs_hifail = 1e3
let sw_lo = 0
let sw_hi = 0
let sw_lofail = 1e3
let sw_hifail = 1e3
let window_points = 0
let window_wrong_decisions = 0
let window_noswap_min_ps = 0
let window_noswap_max_ps = 0
let window_swap_min_ps = 0
let window_swap_max_ps = 0
let window_found = 1
let stage = 0
while stage < 2
  setplot const

* schedule: offset in codes, rswap and whether the period is a point. The
* discarded periods between the settings move the offset in two steps, because
* the clock's edges must stay in order, and three periods at the end give the
* last points their next decision and capture.
  if stage eq 0
    let n0 = ncoarse
    let n1 = ncoarse
    let c0 = vector(ncoarse) * 4 - 20
    let c1 = vector(ncoarse) * 4 - 24
  else
    let n0 = 0
    let n1 = 0
    if nofs_hifail lt 1e3
      let n0 = nofs_hifail - nofs_hi - 1
    end
    if sw_lofail lt 1e3
      let n1 = sw_lo - sw_lofail - 1
    end
    if n0 + n1 eq 0
      break
    end
    let c0 = vector(n0 + 2) + nofs_hi + 1
    let c1 = sw_lo - 1 - vector(n1 + 2)
  end
  let np = 1 + nsettle + n0 + ngap + n1 + 3
  let cs = vector(np) * 0
  let sws = vector(np) * 0
  let point = vector(np) * 0
  let k = 1
  while k lt np
    if k le nsettle
      let cs[k] = c0[0]
    end
    if k gt nsettle
      if k le nsettle + n0
        let cs[k] = c0[k - nsettle - 1]
        let point[k] = 1
      end
    end
    if k gt nsettle + n0
      let sws[k] = 1
      if k le nsettle + n0 + ngap
        let cs[k] = cs[nsettle + n0] + (c1[0] - cs[nsettle + n0]) * (k - nsettle - n0) / ngap
      end
      if k gt nsettle + n0 + ngap
        if k le nsettle + n0 + ngap + n1
          let cs[k] = c1[k - nsettle - n0 - ngap - 1]
          let point[k] = 1
        else
          let cs[k] = cs[k - 1]
        end
      end
    end
    let k = k + 1
  end

* error clock: period k rises at k * 1.25 ns plus its offset
  let rp = vector(8 * np + 2)
  let rn = vector(8 * np + 2)
  let rp[0] = 0
  let rp[1] = 1.0
  let rn[0] = 0
  let rn[1] = 1.5
  let k = 1
  while k lt np
    let tk = k * 1.25n + cs[k] * code
    let rp[8 * k - 6] = tk - 50p
    let rp[8 * k - 5] = 1.0
    let rp[8 * k - 4] = tk + 50p
    let rp[8 * k - 3] = 1.5
    let rp[8 * k - 2] = tk + 575p
    let rp[8 * k - 1] = 1.5
    let rp[8 * k] = tk + 675p
    let rp[8 * k + 1] = 1.0
    let rn[8 * k - 6] = tk - 50p
    let rn[8 * k - 5] = 1.5
    let rn[8 * k - 4] = tk + 50p
    let rn[8 * k - 3] = 1.0
    let rn[8 * k - 2] = tk + 575p
    let rn[8 * k - 1] = 1.0
    let rn[8 * k] = tk + 675p
    let rn[8 * k + 1] = 1.5
    let k = k + 1
  end
  let tstopw = np * 1.25n + 1n
  let rp[8 * np - 6] = tstopw + 1n
  let rp[8 * np - 5] = 1.0
  let rp[8 * np - 4] = tstopw + 2n
  let rp[8 * np - 3] = 1.0
  let rp[8 * np - 2] = tstopw + 3n
  let rp[8 * np - 1] = 1.0
  let rp[8 * np] = tstopw + 4n
  let rp[8 * np + 1] = 1.0
  let rn[8 * np - 6] = tstopw + 1n
  let rn[8 * np - 5] = 1.5
  let rn[8 * np - 4] = tstopw + 2n
  let rn[8 * np - 3] = 1.5
  let rn[8 * np - 2] = tstopw + 3n
  let rn[8 * np - 1] = 1.5
  let rn[8 * np] = tstopw + 4n
  let rn[8 * np + 1] = 1.5
  alter @vrp[pwl] = rp
  alter @vrn[pwl] = rn

* rswap, switched in the first discarded period of the second setting
  let tsw = (nsettle + n0 + 1) * 1.25n
  let swp = vector(6)
  let swp[0] = 0
  let swp[1] = 0
  let swp[2] = tsw
  let swp[3] = 0
  let swp[4] = tsw + 100p
  let swp[5] = vd
  alter @vrswap[pwl] = swp

* input: +-0.5 mV held across each error sample, the even sample alternating
* from period to period and the odd one its opposite
  let ns = 2 * np
  let si = vector(ns)
  let sv = vector(ns)
  let k = 0
  while k lt np
    let tk = k * 1.25n + cs[k] * code + dd + 30p
    let si[2 * k] = tk
    let si[2 * k + 1] = tk + 625p
    let sv[2 * k] = 1 - 2 * (k - 2 * floor(k / 2))
    let sv[2 * k + 1] = -sv[2 * k]
    let k = k + 1
  end
  let pp = vector(4 * ns)
  let pn = vector(4 * ns)
  let i = 0
  while i lt ns
    if i eq 0
      let ta = 0
    else
      let ta = (si[i - 1] + si[i]) / 2 + 25p
    end
    if i eq ns - 1
      let tb = tstopw + 1n
    else
      let tb = (si[i] + si[i + 1]) / 2 - 25p
    end
    let pp[4 * i] = ta
    let pp[4 * i + 1] = vc + 0.5m * sv[i]
    let pp[4 * i + 2] = tb
    let pp[4 * i + 3] = vc + 0.5m * sv[i]
    let pn[4 * i] = ta
    let pn[4 * i + 1] = vc - 0.5m * sv[i]
    let pn[4 * i + 2] = tb
    let pn[4 * i + 3] = vc - 0.5m * sv[i]
    let i = i + 1
  end
  alter @vinp[pwl] = pp
  alter @vinn[pwl] = pn
  tran 20p $&tstopw

* each point: the error sample's clock edge te, the data sample td whose bit it
* stands for, the capture edge tc, the slicer's decision and the retimed bit
  let rckd = xup(v(ckd), time, half)
  let rckdb = xup(v(ckdb), time, half)
  let rckr = xup(v(ckr), time, half)
  let rckrb = xup(v(ckrb), time, half)
  let xo = vector(np) * 0
  let ok = vector(np) * 0
  let k = 1
  while k lt np
    if point[k] eq 1
      let okk = 1
      let xsum = 0
      let h = 0
      while h lt 2
        let tn = k * 1.25n + cs[k] * code + h * 625p + dd
        if h eq 0
          let ev = rckr
          let dv = rckd
          let qv = v(rb_e)
        else
          let ev = rckrb
          let dv = rckdb
          let qv = v(rb_o)
        end
        let te = vecmin(ev + (ev le tn - 300p))
        let td = vecmin(dv + (dv le te - cs[k] * code - 300p))
        let tnext = vecmin(ev + (ev le te + 300p))
        if sws[k] eq 0
          let lat = 300p
        else
          let lat = 925p
        end
        if h + sws[k] eq 1
          let tc = vecmin(rckd + (rckd le td + lat))
          let rv = v(r_t2o)
        else
          let tc = vecmin(rckdb + (rckdb le td + lat))
          let rv = v(r_t2e)
        end
        let dec = mean(qv * (time ge tnext - 35p) * (time le tnext - 5p)) / mean((time ge tnext - 35p) * (time le tnext - 5p)) gt half
        let ret = mean(rv * (time ge tc + 1.215n) * (time le tc + 1.245n)) / mean((time ge tc + 1.215n) * (time le tc + 1.245n)) gt half
        if abs(ret - dec) gt 0
          let okk = 0
        end
        if dec ne (sv[2 * k + h] gt 0)
          let window_wrong_decisions = window_wrong_decisions + 1
        end
        let xsum = xsum + te - td
        let window_points = window_points + 1
        let h = h + 1
      end
      let xo[k] = xsum / 2
      let ok[k] = okk
    end
    let k = k + 1
  end

  let xo_ps = xo / 1p
  print cs sws point xo_ps ok

* longest run of good points for each setting, in codes and seconds
  let setting = 0
  while setting lt 2
    if setting eq 0
      let kfirst = nsettle + 1
      let nset = n0
    else
      let kfirst = nsettle + n0 + ngap + 1
      let nset = n1
    end
    if stage eq 0
      let best = 0
      let streak = 0
      let j = 0
      while j lt nset
        if ok[kfirst + j] eq 1
          let streak = streak + 1
          if streak gt best
            let best = streak
            let jend = j
          end
        else
          let streak = 0
        end
        let j = j + 1
      end
      if best eq 0
        echo "retime: no offset retimes every error bit"
        let window_found = 0
        let jend = 0
      end
      let jbeg = jend - best + 1
      let clo = cs[kfirst + jbeg]
      let chi = cs[kfirst + jend]
      let xlo = xo[kfirst + jbeg]
      let xhi = xo[kfirst + jend]
      let clofail = 1e3
      let chifail = 1e3
      if jbeg gt 0
        let clofail = cs[kfirst + jbeg - 1]
      end
      if jend lt nset - 1
        let chifail = cs[kfirst + jend + 1]
      end
      if setting eq 0
        let nofs_lo = clo
        let nofs_hi = chi
        let nofs_lofail = clofail
        let nofs_hifail = chifail
        let window_noswap_min_ps = xlo / 1p
        let window_noswap_max_ps = xhi / 1p
      else
        let sw_lo = clo
        let sw_hi = chi
        let sw_lofail = clofail
        let sw_hifail = chifail
        let window_swap_min_ps = xlo / 1p
        let window_swap_max_ps = xhi / 1p
      end
    else

* the second sweep moves away from the good end one code at a time
      let j = 0
      let going = 1
      while j lt nset
        if going eq 1
          if ok[kfirst + j] eq 1
            if setting eq 0
              let window_noswap_max_ps = xo[kfirst + j] / 1p
            else
              let window_swap_min_ps = xo[kfirst + j] / 1p
            end
          else
            let going = 0
          end
        end
        let j = j + 1
      end
    end
    let setting = setting + 1
  end

  let stage = stage + 1
end
let window_noswap_min_ui = window_noswap_min_ps / 625
let window_noswap_max_ui = window_noswap_max_ps / 625
let window_swap_min_ui = window_swap_min_ps / 625
let window_swap_max_ui = window_swap_max_ps / 625
let window_sweep_noswap_min_ui = -20 / 32
let window_sweep_swap_max_ui = 20 / 32
print window_sweep_noswap_min_ui window_sweep_swap_max_ui window_points window_wrong_decisions
if window_found
  print window_noswap_min_ps window_noswap_max_ps window_swap_min_ps window_swap_max_ps
  print window_noswap_min_ui window_noswap_max_ui window_swap_min_ui window_swap_max_ui
end
.endc

.end
