pi: interpolator phase over all 64 codes through the data clock buffer and its load

.param tper = 1.25n

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddp vddp 0 {vdd}
Vddc vddc 0 {vdd}

* bias from rx_bias; unused outputs sit at vdd
Vref vref 0 0.6
Xbias vref vdd vdd vdd ibp vdd vdd ibc vdd vdd vdd vdd vdd vdd vdd vdd vdd vss rx_bias
Vmp ibp ibp1 0
Vmc ibc ibc1 0

* quadrature 800 MHz clocks, 1.0 to 1.5 V, 100 ps edges, 50 ohm
* Every line starts at its 1.25 V midpoint so that the operating point is the
* balanced one and the clock buffer's coupling needs no long settling.
Vip sip 0 pwl(0 1.25 50p 1.5 575p 1.5 675p 1.0 1200p 1.0 1300p 1.5) r=50p
Vin sin 0 pwl(0 1.25 50p 1.0 575p 1.0 675p 1.5 1200p 1.5 1300p 1.0) r=50p
Vqp sqp 0 pwl(0 1.25 262.5p 1.25 362.5p 1.5 887.5p 1.5 987.5p 1.0 1512.5p 1.0 1612.5p 1.5) r=362.5p
Vqn sqn 0 pwl(0 1.25 262.5p 1.25 362.5p 1.0 887.5p 1.0 987.5p 1.5 1512.5p 1.5 1612.5p 1.0) r=362.5p
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50

* code wires, set by the control section
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Vc7 c7 0 0
Vc8 c8 0 0
Vc9 c9 0 0
Vc10 c10 0 0
Vc11 c11 0 0
Vc12 c12 0 0
Vc13 c13 0 0
Vc14 c14 0 0
Vc15 c15 0 0
Vsi si 0 0
Vsq sq 0 0

* device under test
Xpi ip in qp qn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 si sq
+ pip pin ibp1 vddp vss rx_pi
Cw_pip pip vss 10f $ wire to the clock buffer
Cw_pin pin vss 10f $ wire
Xcb pip pin ck ckb ibc1 vddc vss rx_clkbuf

* data clock load: two data slicers, wire, and the clock inputs of three
* deserialisers and the divider. Those clock inputs are the blocks' own local
* clock inverters (sizes as in rx_deser and rx_clkdiv) with an estimate of the
* flip-flops behind them; the whole blocks are in the clkbuf bench, and here
* they would more than double the run time.
Vsl slp 0 1.41
Vsn sln 0 1.40
Vtr trm 0 0.9
Xsle slp sln trm trm ck qe qeb qbe qbeb vdd vss rx_slicer
Xslo slp sln trm trm ckb qo qob qbo qbob vdd vss rx_slicer
Cw_qe qe vss 15f $ wire
Cw_qeb qeb vss 15f $ wire
Cw_qo qo vss 15f $ wire
Cw_qob qob vss 15f $ wire
Xd1 ck ckb d1l d1lb vdd vss deser_clock
Xd2 ck ckb d2l d2lb vdd vss deser_clock
Xd3 ck ckb d3l d3lb vdd vss deser_clock
Xdv ck dvl vdd vss divider_clock
Cw_ck ck vss 20f $ wire to two slicers, three deserialisers and the divider
Cw_ckb ckb vss 20f $ wire

.subckt deser_clock ck ckb ckl ckbl vdd vss
XMckn ckl ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMckp ckl ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcbn ckbl ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcbp ckbl ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cg_ckl ckl vss 40f $ ten flip-flops' clock gates, estimate
Cg_ckbl ckbl vss 40f $ ten flip-flops' clock gates, estimate
Cw_ckl ckl vss 6f $ wire
Cw_ckbl ckbl vss 6f $ wire
.ends deser_clock

.subckt divider_clock ck ckf vdd vss
XMfn ckf ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMfp ckf ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
Cg_ckf ckf vss 25f $ five flip-flops' clock gates and an inverter, estimate
.ends divider_clock

.control
set num_threads=1

* supply at this corner
op
let v0 = v(vdd)
set vdd_s = "$&v0"
destroy
setplot const
let vddv = $vdd_s
let half = vddv / 2
let tp = 1.25e-9
let delay = vector(64) * 0
let pi_current_ma = 0

* one short run a code from the balanced operating point; the fourth ck edge is taken
let n = 0
while n < 64
  let quad = floor(n / 16)
  let k = n - 16 * quad
  let onq = k
  if quad = 1
    let onq = 16 - k
  end
  if quad = 3
    let onq = 16 - k
  end
  let j = 0
  while j < 16
    let level = 0
    if j < onq
      let level = vddv
    end
    alter vc$&j dc = $&level
    let j = j + 1
  end
  let level = 0
  if quad = 1
    let level = vddv
  end
  if quad = 2
    let level = vddv
  end
  alter vsi dc = $&level
  let level = 0
  if quad > 1
    let level = vddv
  end
  alter vsq dc = $&level
  tran 20p 5.6n 0
  meas tran tref when v(sip)=1.25 rise=1 from=3.65n
  meas tran tck when v(ck)=$&half rise=1 from=3.75n
  let d = tck - tref
  let delay[n] = d - tp * floor(d / tp)
  if n = 0
    meas tran ipi avg i(vddp) from=4.3n to=5.55n
    meas tran ipb avg i(vmp) from=4.3n to=5.55n
    let pi_current_ma = 1000 * (ipb - ipi)
  end
  destroy
  setplot const
  let n = n + 1
end

* steps wrapped to half a period either side
let step = vector(64) * 0
let nonmonotonic_steps = 0
let total = 0
let n = 0
while n < 64
  let m = n + 1
  if m = 64
    let m = 0
  end
  let s = delay[m] - delay[n]
  let s = s - tp * floor(s / tp + 0.5)
  let step[n] = s
  let total = total + s
  if s <= 0
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  let n = n + 1
end
let wraps = floor(total / tp + 0.5)
let codes = 0
if wraps = 1
  let codes = 64 - nonmonotonic_steps
end

* INL against a straight line of 5.625 degrees a code, offset by least squares
let phase = vector(64) * 0
let n = 1
while n < 64
  let phase[n] = phase[n - 1] + step[n - 1] * 360 / tp
  let n = n + 1
end
let err = phase - 5.625 * vector(64)
let err = err - mean(err)
let inl_deg = vecmax(abs(err))
let dnl_lsb = vecmax(abs(step * 360 / tp / 5.625 - 1))
let delay_code0_ps = delay[0] * 1e12
let step_min_ps = vecmin(step) * 1e12
let step_max_ps = vecmax(step) * 1e12

print codes
print nonmonotonic_steps
print inl_deg
print dnl_lsb
print step_min_ps
print step_max_ps
print delay_code0_ps
print pi_current_ma
.endc
.end
