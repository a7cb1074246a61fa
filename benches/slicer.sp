* slicer: threshold before and after trim with either previous decision, its drift over supply and temperature, and the dip of the StrongARM outputs

.param vcm = {vdd - 0.4}
.param tper = 1.25n

Vdd vdd 0 {vdd}
Vss vss 0 0

* bias from rx_bias, VREF through the bandgap's 1 kohm; unused outputs at vdd
Vref vref_s 0 0.6
Rref vref_s vref 1k
Xbias vref vdd ibs vdd vdd vdd vdd vdd vdd vdd ib vdd vdd vdd vdd vdd vdd vss rx_bias

* summer output: the bench level behind the summer's own 560 ohm load resistor; the control section sets it
Vinp sinp 0 pwl(0 {vcm} 1n {vcm})
Vinn sinn 0 pwl(0 {vcm} 1n {vcm})
XRinp sinp inp vss sky130_fd_pr__res_high_po w=2.85 l=3.65
XRinn sinn inn vss sky130_fd_pr__res_high_po w=2.85 l=3.65
Cw_inp inp vss 10f $ wire from the summer
Cw_inn inn vss 10f $ wire

* 800 MHz clock: 50 ohm source, 100 ps edges, two inverters as the clock buffer's last stages
Vclk sclk 0 pulse(0 {vdd} 0.05n 100p 100p {tper/2 - 100p} {tper})
Rclk sclk clk0 50
XMc1n clk1 clk0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1p clk1 clk0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2n clk clk1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2p clk clk1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_clk clk vss 10f $ wire

* trim code wires, CMOS from the logic
Vc6 code6 0 0
Vc5 code5 0 0
Vc4 code4 0 0
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0

* device under test
Xtrim code6 code5 code4 code3 code2 code1 code0 trimp trimn ib vdd vss rx_trimdac
Xdut inp inn trimp trimn clk q qb qbuf qbufb vdd vss rx_slicer

* q and qb: the other half's tap-1 steering quad as drawn in the core's summer (rx_dfe_tap1), at tap-1 code +5
Cw_q q vss 15f $ wire across to the other summer
Cw_qb qb vss 15f $ wire
XRlp vdd sump vss sky130_fd_pr__res_high_po w=2.85 l=3.65
XRln vdd sumn vss sky130_fd_pr__res_high_po w=2.85 l=3.65
XMap sump q sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMan sumn qb sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMbp sumn q sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMbn sump qb sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMbias ibs ibs vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMsrc x ibs vss vss sky130_fd_pr__nfet_01v8 L=1 W=8.4 nf=5 ad=1.22 as=1.22 pd=10.78 ps=10.78
XMsa sa vdd x vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
XMsb sb vss x vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78

* copies of rx_slicer's set and reset inverters, for their DC trip points
Vtrip tin 0 0.9
XMtn tout tin vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp tout tin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.67 nf=1 ad=0.77 as=0.77 pd=5.92 ps=5.92
Vtrip2 tin2 0 0.9
XMun tout2 tin2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMup tout2 tin2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.67 nf=1 ad=0.77 as=0.77 pd=5.92 ps=5.92

* qbuf and qbufb: wire and about 10 fF of gate, more than the deserialiser input it drives
Cw_qbuf qbuf vss 10f $ wire to the deserialiser
Cw_qbufb qbufb vss 10f $ wire
XMl1n l1 qbuf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl1p l1 qbuf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2n l2 qbufb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2p l2 qbufb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
setplot const

* supply, temperature and common mode at this corner
* Values cross analyses as strings, because each analysis plot is destroyed
* and a vector lives in the plot where it was made.
op
let t1 = v(vdd)
let t2 = v(sinp)
set vdd_s = "$&t1"
set vcm_s = "$&t2"
destroy
setplot const
let vddv = $vdd_s
let vcmv = $vcm_s

* Every trial is one transient of two clock edges. The first evaluates +50 or
* -50 mV and so sets the latch's previous decision, and the input moves to the
* trial value during the precharge that follows. q is read after the second
* decision has been latched.
save q
let prev = 1
let code = 0

* Jobs 0 to 5 run at the corner's own supply and temperature: code 0, then the
* two codes that the offset loop dithers between, each with a previous one
* and a previous zero. Jobs 6 to 13 hold the trimmed code at the four
* extreme points of the supply and temperature grid.
let nj = 14
let th = vector(nj) * 0
let found = vector(nj) * 0 + 1
let grid_vdd = vector(4)
let grid_temp = vector(4)
let grid_vdd[0] = 1.71
let grid_vdd[1] = 1.71
let grid_vdd[2] = 1.89
let grid_vdd[3] = 1.89
let grid_temp[0] = -40
let grid_temp[1] = 125
let grid_temp[2] = -40
let grid_temp[3] = 125
let lsb_guess = 0.004
let clo_tried = 0
let chi_tried = 0
let trials = 0
let job = 0
while job < nj

* grid point for jobs 6 on
  if job ge 6
    if job - 2 * floor(job / 2) eq 0
      let g = (job - 6) / 2
      let vddv = grid_vdd[g]
      let vcmv = vddv - 0.4
      let tg = grid_temp[g]
      option temp=$&tg
      alter vdd dc = $&vddv
      let pv = vector(7) * 0
      let pv[1] = vddv
      let pv[2] = 0.05n
      let pv[3] = 100p
      let pv[4] = 100p
      let pv[5] = 525p
      let pv[6] = 1.25n
      alter @vclk[pulse] = pv
    end
  end

* Each threshold lies within centre +- span and is found to res. A search
* with a guess probes the guess first and then steps away from it, doubling
* the step, until the threshold is bracketed, and bisects from there. The
* steps are powers of two of res, so the result is as fine as a bisection of
* the whole span.
  let prev = 1 - 2 * (job - 2 * floor(job / 2))
  let res = 1/32 * 0.001
  let span = 0.008
  let gallop = 1
  let step = 0.000125
  if job lt 2
    let code = 0
    let centre = 0
    let guess = 0
    if job eq 0
      let span = 0.256
      let step = 0.008
    end
  end
  if job eq 2

* the two codes that the offset loop dithers between: with the input at zero
* after a previous one, q = 1 asks for a higher code. The search starts at the
* code that the untrimmed threshold and a nominal step predict.
    let clo = -64
    let chi = 64
    let cprobe = floor(-th[0] / 1000 / lsb_guess)
    if cprobe lt -63
      let cprobe = -63
    end
    if cprobe gt 63
      let cprobe = 63
    end
    let cstep = 1
    let cgallop = 1
    while chi - clo > 1
      if cgallop
        let cmid = cprobe
        if cmid le clo
          let cgallop = 0
        end
        if cmid ge chi
          let cgallop = 0
        end
      end
      if cgallop eq 0
        let cmid = floor((clo + chi) / 2)
      end
      let mag = abs(cmid)
      if cmid < 0
        alter vc6 dc = vddv
      else
        alter vc6 dc = 0
      end
      let b = 0
      while b < 6
        let bitv = floor(mag / 2^b) - 2 * floor(mag / 2^(b + 1))
        alter vc$&b dc = vddv * bitv
        let b = b + 1
      end
      let pp = vector(8) * 0
      let pp[1] = vcmv + 0.025
      let pp[2] = 0.85n
      let pp[3] = vcmv + 0.025
      let pp[4] = 0.9n
      let pp[5] = vcmv
      let pp[6] = 3n
      let pp[7] = vcmv
      let pn = 2 * vcmv - pp
      let pn[0] = 0
      let pn[2] = 0.85n
      let pn[4] = 0.9n
      let pn[6] = 3n
      alter @vinp[pwl] = pp
      alter @vinn[pwl] = pn
      tran 5p 2.1n 0 10p
      let nq = length(time)
      let qv = v(q)[nq - 1]
      set q_s = "$&qv"
      destroy
      setplot const
      let qv = $q_s
      let trials = trials + 1
      if qv > vddv / 2
        let clo = cmid
        let clo_tried = 1
        let cprobe = cmid + cstep
      else
        let chi = cmid
        let chi_tried = 1
        let cprobe = cmid - cstep
      end
      let cstep = 2 * cstep
    end
    if clo < -63
      let clo = -63
      let clo_tried = 0
    end
    if chi > 63
      let chi = 63
      let chi_tried = 0
    end
  end

* The code search saw each dither code at zero input after a previous one,
* so that half of the span is left out below. chi's threshold is guessed one
* trim step above clo's, the step taken from code 0 and clo.
  if job eq 2
    let code = clo
    let centre = 0
    let gallop = 0
  end
  if job eq 4
    let code = chi
    let centre = 0
    let step = 0.0005
    let guess = th[2] / 1000 + lsb_guess
    if clo ne 0
      let guess = th[2] / 1000 + (th[2] - th[0]) / 1000 / clo
    end
  end

* The second threshold of a code is searched from the first.
  if job - 2 * floor(job / 2) eq 1
    if job lt 6
      let centre = th[job - 1] / 1000
      let guess = centre
      let span = 0.004
    end
  end
  if job ge 6
    let code = trim_code
    let centre = th[trim_job + 1 - (1 + prev) / 2] / 1000
    let res = 1/16 * 0.001
    let step = 0.000125
    if prev eq 1
      let gallop = 0
    else
      let guess = th[job - 1] / 1000 + (th[trim_job + 1] - th[trim_job]) / 1000
    end
  end

* sign and magnitude wires
  let mag = abs(code)
  if code < 0
    alter vc6 dc = vddv
  else
    alter vc6 dc = 0
  end
  let b = 0
  while b < 6
    let bitv = floor(mag / 2^b) - 2 * floor(mag / 2^(b + 1))
    alter vc$&b dc = vddv * bitv
    let b = b + 1
  end

* threshold search on the input difference
  let lo = centre - span
  let hi = centre + span
  if job eq 2
    if clo_tried
      let hi = 0
    end
  end
  if job eq 4
    if chi_tried
      let lo = 0
    end
  end
  let probe = guess
  while hi - lo > 1.01 * res
    if gallop
      let mid = probe
      if mid le lo
        let gallop = 0
      end
      if mid ge hi
        let gallop = 0
      end
    end
    if gallop eq 0
      let mid = (lo + hi) / 2
    end
    let pp = vector(8) * 0
    let pp[1] = vcmv + 0.025 * prev
    let pp[2] = 0.85n
    let pp[3] = vcmv + 0.025 * prev
    let pp[4] = 0.9n
    let pp[5] = vcmv + mid / 2
    let pp[6] = 3n
    let pp[7] = vcmv + mid / 2
    let pn = 2 * vcmv - pp
    let pn[0] = 0
    let pn[2] = 0.85n
    let pn[4] = 0.9n
    let pn[6] = 3n
    alter @vinp[pwl] = pp
    alter @vinn[pwl] = pn
    tran 5p 2.1n 0 10p
    let nq = length(time)
    let qv = v(q)[nq - 1]
    set q_s = "$&qv"
    destroy
    setplot const
    let qv = $q_s
    let trials = trials + 1
    if qv > vddv / 2
      let hi = mid
      let probe = mid - step
    else
      let lo = mid
      let probe = mid + step
    end
    let step = 2 * step
  end
  let th[job] = 1000 * (lo + hi) / 2
  if abs(th[job] / 1000 - centre) gt span - 0.0002
    let found[job] = 0
  end

* after job 5: the trimmed code is the dither code whose larger threshold is nearer zero
  if job eq 5
    let worst_lo = abs(th[2])
    if abs(th[3]) gt worst_lo
      let worst_lo = abs(th[3])
    end
    let worst_hi = abs(th[4])
    if abs(th[5]) gt worst_hi
      let worst_hi = abs(th[5])
    end
    let trim_code = clo
    let trim_job = 2
    let offset_after_mv = worst_lo
    if worst_hi lt worst_lo
      let trim_code = chi
      let trim_job = 4
      let offset_after_mv = worst_hi
    end
    let mag = abs(trim_code)
    if trim_code < 0
      alter vc6 dc = vddv
    else
      alter vc6 dc = 0
    end
    let b = 0
    while b < 6
      let bitv = floor(mag / 2^b) - 2 * floor(mag / 2^(b + 1))
      alter vc$&b dc = vddv * bitv
      let b = b + 1
    end

* The dip: with the trimmed code, a one after a previous zero and the input
* 1 mV above that threshold, then a zero after a previous one 1 mV below its
* threshold. Both StrongARM outputs fall before the pair regenerates, and the
* one that ends high (on2 for a one) must stay above the trip point of the
* inverter it drives, or that inverter (r for a one) pulses the wrong side of
* the latch.
    let halfv = vddv / 2
    let dip_min = vector(2)
    let dip_glitch = vector(2)
    let dip_wrong = 0
    save v(q) v(xdut.on1) v(xdut.on2) v(xdut.s) v(xdut.r) v(tout) v(tout2)
    let side = 0
    while side < 2
      let sgn = 1 - 2 * side
      let tin_mv = th[trim_job + 1 - side] + sgn
      let pp = vector(8) * 0
      let pp[1] = vcmv - 0.025 * sgn
      let pp[2] = 0.85n
      let pp[3] = vcmv - 0.025 * sgn
      let pp[4] = 0.9n
      let pp[5] = vcmv + tin_mv / 2000
      let pp[6] = 3n
      let pp[7] = vcmv + tin_mv / 2000
      let pn = 2 * vcmv - pp
      let pn[0] = 0
      let pn[2] = 0.85n
      let pn[4] = 0.9n
      let pn[6] = 3n
      alter @vinp[pwl] = pp
      alter @vinn[pwl] = pn
      tran 5p 2.1n 0 10p
      let high_side = (1 - side) * v(xdut.on2) + side * v(xdut.on1)
      let other_inv = (1 - side) * v(xdut.r) + side * v(xdut.s)
      meas tran dmin min high_side from=1.3n to=2.0n
      meas tran dglitch max other_inv from=1.3n to=2.0n
      let nq = length(time)
      let qv = v(q)[nq - 1]
      let r1 = dmin
      let r2 = dglitch
      set dmin_s = "$&r1"
      set dglitch_s = "$&r2"
      set q_s = "$&qv"
      destroy
      setplot const
      let dip_min[side] = $dmin_s
      let dip_glitch[side] = $dglitch_s
      let qv = $q_s
      let want = 1 - side
      let got = qv gt halfv
      if got ne want
        let dip_wrong = dip_wrong + 1
      end
      let side = side + 1
    end

* static trip points of the two copies, by bisection on the operating point
    let slo = 0.3
    let shi = 1.3
    let rlo = 0.3
    let rhi = 1.3
    while shi - slo > 0.0001
      let smid = (slo + shi) / 2
      let rmid = (rlo + rhi) / 2
      alter vtrip dc = $&smid
      alter vtrip2 dc = $&rmid
      op
      let o1 = v(tout)
      let o2 = v(tout2)
      set o1_s = "$&o1"
      set o2_s = "$&o2"
      destroy
      setplot const
      let o1 = $o1_s
      let o2 = $o2_s
      if o1 > halfv
        let slo = smid
      else
        let shi = smid
      end
      if o2 > halfv
        let rlo = rmid
      else
        let rhi = rmid
      end
    end
    let trip_set_v = (slo + shi) / 2
    let trip_reset_v = (rlo + rhi) / 2
  end
  let job = job + 1
end
print th found trials

* A threshold that ends at the edge of its span was not found, so the figures
* that use it are left out and their rows fail.
let offset_before_mv = abs(th[0])
if abs(th[1]) gt offset_before_mv
  let offset_before_mv = abs(th[1])
end
if found[0] & found[1]
  echo "offset_before_mv = $&offset_before_mv"
else
  echo "offset before trim is outside the search span"
end
if found[2] & found[3] & found[4] & found[5]
  echo "offset_after_mv = $&offset_after_mv"
  echo "trim_code = $&trim_code"
else
  echo "offset after trim is outside the search span"
end

* change of the threshold with the previous decision, worst of the three codes
let hysteresis_mv = abs(th[0] - th[1])
if abs(th[2] - th[3]) gt hysteresis_mv
  let hysteresis_mv = abs(th[2] - th[3])
end
if abs(th[4] - th[5]) gt hysteresis_mv
  let hysteresis_mv = abs(th[4] - th[5])
end
if found[0] & found[1] & found[2] & found[3] & found[4] & found[5]
  echo "hysteresis_mv = $&hysteresis_mv"
end

* drift of the trimmed threshold over the grid, either previous decision
let drift_mv = 0
let grid_found = 1
let j = 6
while j < nj
  let ref = th[trim_job + 1 - (1 + 1 - 2 * (j - 2 * floor(j / 2))) / 2]
  if abs(th[j] - ref) gt drift_mv
    let drift_mv = abs(th[j] - ref)
  end
  if found[j] eq 0
    let grid_found = 0
  end
  let j = j + 1
end
if grid_found & found[2] & found[3] & found[4] & found[5]
  echo "drift_mv = $&drift_mv"
else
  echo "drift of the trimmed threshold is outside the search span"
end

* the dip against the trip point of the inverter on the high side, worse of the two decisions
if dip_wrong eq 0
  let dip_one_min_v = dip_min[0]
  let dip_zero_min_v = dip_min[1]
  let dip_one_margin_mv = 1000 * (dip_min[0] - trip_reset_v)
  let dip_zero_margin_mv = 1000 * (dip_min[1] - trip_set_v)
  let dip_margin_mv = dip_one_margin_mv
  if dip_zero_margin_mv lt dip_margin_mv
    let dip_margin_mv = dip_zero_margin_mv
  end
  let dip_glitch_v = dip_glitch[0]
  if dip_glitch[1] gt dip_glitch_v
    let dip_glitch_v = dip_glitch[1]
  end
  print dip_one_min_v dip_zero_min_v trip_reset_v trip_set_v dip_one_margin_mv dip_zero_margin_mv
  print dip_margin_mv dip_glitch_v
else
  echo "the dip transients did not decide as their inputs ask"
end
.endc

.end
