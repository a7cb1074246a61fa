* slicer: input-referred offset before and after trim, slicer with its trim DAC and real loads

.param vcm = {vdd - 0.4}
.param tper = 1.25n

Vdd vdd 0 {vdd}
Vss vss 0 0

* bias from rx_bias, VREF through the bandgap's 1 kohm, unused outputs at vdd
Vref vref_s 0 0.6
Rref vref_s vref 1k
Xbias vref vdd vdd vdd vdd vdd vdd vdd vdd vdd ib vdd vdd vdd vdd vdd vdd vss rx_bias

* summer output from 50 ohm; the control section sets the difference
Vinp sinp 0 {vcm}
Vinn sinn 0 {vcm}
Rinp sinp inp 50
Rinn sinn inn 50

* 800 MHz clock: 50 ohm source, 100 ps edges, two inverters as the clock buffer's last stages
Vclk sclk 0 pulse(0 {vdd} 0.2n 100p 100p {tper/2 - 100p} {tper})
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

* q and qb: the other half's tap-1 steering pair (as drawn in rx_summer), held at its bias
Cw_q q vss 15f $ wire across to the other summer
Cw_qb qb vss 15f $ wire
XMdp vst q vst vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn vst qb vst vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vst vst 0 0.8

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

* supply and common mode at this corner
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

* Each trial is one clock edge from the settled DAC, with q read after the
* decision has been latched. A fresh start keeps every trial free of the
* previous one's decision.
save q
let offs = vector(3)
let codes = vector(3)
let spans = vector(3)
let spans[0] = 0.256
let spans[1] = 0.032
let spans[2] = 0.032
let job = 0
while job < 3

* job 0 is code 0
  if job = 0
    let code = 0
  end

* job 1 finds the two codes that the offset loop dithers between: with the
* input at zero, q = 1 asks for a higher code
  if job = 1
    alter vinp dc = vcmv
    alter vinn dc = vcmv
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
      tran 5p 1n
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
    let code = clo
    if code < -63
      let code = -63
    end
  end
  if job = 2
    let code = clo + 1
    if code > 63
      let code = 63
    end
  end
  let codes[job] = code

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

* threshold by bisection on the input difference, to 0.1 mV
  let lo = -spans[job]
  let hi = spans[job]
  while hi - lo > 0.0001
    let mid = (lo + hi) / 2
    alter vinp dc = vcmv + mid / 2
    alter vinn dc = vcmv - mid / 2
    tran 5p 1n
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
  let offs[job] = 1000 * (lo + hi) / 2
  let job = job + 1
end
print codes offs

* A threshold that ends at the edge of its span was not found, so its figure
* is left out and the row fails.
let in0 = abs(offs[0]) lt 1000 * spans[0] - 0.2
let in1 = abs(offs[1]) lt 1000 * spans[1] - 0.2
let in2 = abs(offs[2]) lt 1000 * spans[2] - 0.2

let offset_before_mv = abs(offs[0])
if in0
  echo "offset_before_mv = $&offset_before_mv"
else
  echo "offset before trim is outside the search span"
end

* the nearer of the two dither codes
let offset_after_mv = abs(offs[1])
if abs(offs[2]) < offset_after_mv
  let offset_after_mv = abs(offs[2])
end
if in1 & in2
  echo "offset_after_mv = $&offset_after_mv"
else
  echo "offset after trim is outside the search span"
end
.endc

.end
