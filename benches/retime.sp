retime: slow slicer decisions at 1 mV into the first rank of the deserialisers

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
Cw_rbe rb_e vss 10f $ wire
Cw_rbo rb_o vss 10f $ wire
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
Xdes_r rb_e rb_o ckd ckdb ck4 qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7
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

.control
set num_threads=1
let vd = @vdd[dc]
let half = vd / 2
let vc = vd - 0.4

* crossing times of a waveform, zero where none
define xup(y, t, th) (t[0,length(t)-2] + (th - y[0,length(y)-2]) / ((y[1,length(y)-1] - y[0,length(y)-2]) * ((y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)) + 1 - (y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)) * (t[1,length(t)-1] - t[0,length(t)-2])) * (y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)
define xdn(y, t, th) xup(-y, t, -th)

* first pass: where the data clock reaches the slicers
tran 20p 8n
let r = xup(v(ckd), time, half)
let tr = vecmin(r + (r le 5n))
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
let tstop = tend + 2n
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
    let qv = v(rb_e)
    let sv = xup(v(ckr), time, half)
    let tv = rckdb
    let rv = v(r_t2e)
  end
  if ncase eq 3
    let qv = v(rb_o)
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
.endc

.end
