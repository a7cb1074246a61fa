* slicer: threshold before and after trim with either previous decision, its drift over supply and temperature, and the dip of the StrongARM outputs

.param vcm = {vdd - 0.4}
.param tper = 1.25n

Vdd vdd 0 {vdd}
Vss vss 0 0

* bias from rx_bias, VREF through the bandgap's 1 kohm; unused outputs at vdd
Vref vref_s 0 0.6
Rref vref_s vref 1k
Xbias vref vdd ibs vdd vdd vdd vdd vdd vdd vdd ib vdd vdd vdd vdd vdd vdd vss rx_bias

* summer output: the bench level behind the summer's own 840 ohm load resistor; the control section sets it
Vinp sinp 0 pwl(0 {vcm} 1n {vcm})
Vinn sinn 0 pwl(0 {vcm} 1n {vcm})
XRinp sinp inp vss sky130_fd_pr__res_high_po w=2.85 l=6.1
XRinn sinn inn vss sky130_fd_pr__res_high_po w=2.85 l=6.1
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

* q and qb: the other half's tap-1 steering quad as drawn in rx_summer, at tap-1 code +5
Cw_q q vss 15f $ wire across to the other summer
Cw_qb qb vss 15f $ wire
XRlp vdd sump vss sky130_fd_pr__res_high_po w=2.85 l=6.1
XRln vdd sumn vss sky130_fd_pr__res_high_po w=2.85 l=6.1
XMap sump q sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMan sumn qb sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMbp sumn q sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMbn sump qb sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMbias ibs ibs vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMsrc x ibs vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=5 ad=0.81 as=0.81 pd=7.42 ps=7.42
XMsa sa vdd x vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
XMsb sb vss x vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78

* a copy of rx_slicer's set inverter (XMsn, XMsp), for its DC trip point
Vtrip tin 0 0.9
XMtn tout tin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp tout tin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58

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

* code, previous decision and search span
  let prev = 1 - 2 * (job - 2 * floor(job / 2))
  if job lt 2
    let code = 0
    let centre = 0
    let span = 0.256
  end
  if job eq 2

* the two codes that the offset loop dithers between: with the input at zero
* after a previous one, q = 1 asks for a higher code
    let clo = -64
    let chi = 64
    while chi - clo > 1
      let cmid = floor((clo + chi) / 2)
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
      tran 5p 2.1n 0 20p
      let nq = length(time)
      let qv = v(q)[nq - 1]
      set q_s = "$&qv"
      destroy
      setplot const
      let qv = $q_s
      if qv > vddv / 2
        let clo = cmid
      else
        let chi = cmid
      end
    end
    if clo < -63
      let clo = -63
    end
    if chi > 63
      let chi = 63
    end
  end
  if job ge 2
    if job lt 4
      let code = clo
    end
  end
  if job ge 4
    if job lt 6
      let code = chi
    end
  end
  if job ge 2
    if job lt 6
      let centre = 0
      let span = 0.008
    end
  end
  if job ge 6
    let code = trim_code
    let centre = th[trim_job + 1 - (1 + prev) / 2] / 1000
    let span = 0.008
  end

* The second threshold of a code is searched close to the first.
  if job - 2 * floor(job / 2) eq 1
    if job lt 6
      let centre = th[job - 1] / 1000
      let span = 0.004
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

* threshold by bisection on the input difference, to 0.05 mV, or 0.1 mV on the grid
  let lo = centre - span
  let hi = centre + span
  let res = 0.00005
  if job ge 6
    let res = 0.0001
  end
  while hi - lo > res
    let mid = (lo + hi) / 2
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
    tran 5p 2.1n 0 20p
    let nq = length(time)
    let qv = v(q)[nq - 1]
    set q_s = "$&qv"
    destroy
    setplot const
    let qv = $q_s
    if qv > vddv / 2
      let hi = mid
    else
      let lo = mid
    end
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

* The dip: one transient with the trimmed code, a previous zero and the
* input 1 mV above the threshold. The StrongARM output that ends high (on2
* for a one) dips with the other before the pair regenerates. The set and
* reset inverters trip where on1's inverter output crosses mid-rail.
    let pp = vector(8) * 0
    let pp[1] = vcmv - 0.025
    let pp[2] = 0.85n
    let pp[3] = vcmv - 0.025
    let pp[4] = 0.9n
    let pp[5] = vcmv + (th[trim_job + 1] + 1) / 2000
    let pp[6] = 3n
    let pp[7] = vcmv + (th[trim_job + 1] + 1) / 2000
    let pn = 2 * vcmv - pp
    let pn[0] = 0
    let pn[2] = 0.85n
    let pn[4] = 0.9n
    let pn[6] = 3n
    alter @vinp[pwl] = pp
    alter @vinn[pwl] = pn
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
    let halfv = vddv / 2
    save v(q) v(xdut.on1) v(xdut.on2) v(xdut.s) v(xdut.r) v(tout)
    tran 2p 2.1n
    meas tran dip_min_v min v(xdut.on2) from=1.3n to=2.0n
    meas tran dip_glitch_v max v(xdut.r) from=1.3n to=2.0n
    let nq = length(time)
    let qv = v(q)[nq - 1]
    let r1 = dip_min_v
    let r3 = dip_glitch_v
    set dip_s = "$&r1"
    set glitch_s = "$&r3"
    set q_s = "$&qv"
    destroy
    setplot const
    let dip_min_v = $dip_s
    let dip_glitch_v = $glitch_s
    let dip_q = $q_s

* static trip point of the set inverter's copy
    dc vtrip 0.3 1.3 0.002
    meas dc trip_v when v(tout)=$&halfv fall=1
    let tv = trip_v
    set trip_s = "$&tv"
    destroy
    setplot const
    let trip_v = $trip_s
  end
  let job = job + 1
end
print th found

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

* the dip against the set and reset inverters' trip point
if dip_q > vddv / 2
  let dip_margin_mv = 1000 * (dip_min_v - trip_v)
  print dip_min_v trip_v dip_glitch_v dip_margin_mv
else
  echo "the dip transient did not decide a one"
end
.endc

.end
