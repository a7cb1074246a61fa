deser: byte format and timing of one deserialiser clocked by the divider

* bench inverter for clock and data drivers
.subckt bench_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inv

* supplies; the deserialiser has its own so that its current reads alone
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* 800 MHz data clock from 50 ohm through four inverters, as a clock buffer would drive it
Vck sck 0 pulse(0 {vdd} 1n 100p 100p 525p 1.25n)
Vckb sckb 0 pulse({vdd} 0 1n 100p 100p 525p 1.25n)
Rck sck ck0 50
Rckb sckb ckb0 50
Xck1 ck0 ck1 vdd vss bench_inv wn=0.42 wp=0.84
Xck2 ck1 ck2 vdd vss bench_inv wn=1.2 wp=2.4
Xck3 ck2 ck3 vdd vss bench_inv wn=4 wp=8
Xck4 ck3 ck vdd vss bench_inv wn=12 wp=24
Xcb1 ckb0 cb1 vdd vss bench_inv wn=0.42 wp=0.84
Xcb2 cb1 cb2 vdd vss bench_inv wn=1.2 wp=2.4
Xcb3 cb2 cb3 vdd vss bench_inv wn=4 wp=8
Xcb4 cb3 ckb vdd vss bench_inv wn=12 wp=24
Cw_ck ck vss 20f $ wire to slicers, three deserialisers and the divider
Cw_ckb ckb vss 20f $ wire

* clock pins of the other two deserialisers, 23 fF each (charge over one edge at tt)
Cpin_ck ck vss 46f
Cpin_ckb ckb vss 46f

* power-on reset, released at 4 ns
Vpor spor 0 pwl(0 0 4n 0 4.1n {vdd})
Rpor spor por_n 50

* slicer stand-ins: 50 ohm sources through an inverter, pattern set below
Vde sde 0 pwl(0 0 1n 0)
Vdo sdo 0 pwl(0 0 1n 0)
Rde sde de0 50
Rdo sdo do0 50
Xde de0 de vdd vss bench_inv wn=0.84 wp=1.68
Xdo do0 do vdd vss bench_inv wn=0.84 wp=1.68
Cw_de de vss 10f $ wire from the slicer
Cw_do do vss 10f $ wire

* device under test
Xdut de do ck ckb ck4 q0 q1 q2 q3 q4 q5 q6 q7 t2e t2eb t3e t3eb t2o t2ob t3o t3ob vddd vss rx_deser
Xdiv ck por_n ck4 ck8 vdd vss rx_clkdiv

* byte clock inputs of the other two deserialisers
Xld2 ck4 nc1 vdd vss bench_inv wn=0.84 wp=1.68
Xld3 ck4 nc2 vdd vss bench_inv wn=0.84 wp=1.68
Cw_ck4 ck4 vss 15f $ wire to three deserialisers and the logic
Cw_ck8 ck8 vss 30f $ wire and the logic's clock root, estimate

* logic inputs, a flip-flop's D pin and wire each
Cq0 q0 vss 5f
Cq1 q1 vss 5f
Cq2 q2 vss 5f
Cq3 q3 vss 5f
Cq4 q4 vss 5f
Cq5 q5 vss 5f
Cq6 q6 vss 5f
Cq7 q7 vss 5f

* tap loads: a summer steering transistor and the lane's wire on each output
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
Cw_t2e t2e vss 15f $ wire to the summer
Cw_t2eb t2eb vss 15f $ wire
Cw_t3e t3e vss 15f $ wire
Cw_t3eb t3eb vss 15f $ wire
Cw_t2o t2o vss 15f $ wire
Cw_t2ob t2ob vss 15f $ wire
Cw_t3o t3o vss 15f $ wire
Cw_t3ob t3ob vss 15f $ wire

.control
set num_threads=1
let vd = @vdd[dc]
let half = vd / 2

* PRBS7 (x^7 + x^6 + 1) from the all-ones state
let nbits = 112
let bits = vector(nbits)
let reg = vector(7) * 0 + 1
let i = 0
while i < nbits
  let bits[i] = reg[6]
  let fb = reg[6] + reg[5] - 2 * reg[6] * reg[5]
  let j = 6
  while j > 0
    let reg[j] = reg[j - 1]
    let j = j - 1
  end
  let reg[0] = fb
  let i = i + 1
end

* Bit b is sampled at 1.05 ns + b * 625 ps. Its slicer output is launched
* 580 ps later at the source, even bits on de and odd bits on do, inverted
* because the bench inverter follows.
let launch = 1.63n
let ui = 625p
let half_pairs = nbits / 2
let pde = vector(4 * half_pairs)
let pdo = vector(4 * half_pairs)
let k = 0
while k < half_pairs
  let t0 = launch + 2 * k * ui
  let pde[4 * k] = t0 + 25p
  let pde[4 * k + 1] = (1 - bits[2 * k]) * vd
  let pde[4 * k + 2] = t0 + 2 * ui - 25p
  let pde[4 * k + 3] = (1 - bits[2 * k]) * vd
  let pdo[4 * k] = t0 + ui + 25p
  let pdo[4 * k + 1] = (1 - bits[2 * k + 1]) * vd
  let pdo[4 * k + 2] = t0 + 3 * ui - 25p
  let pdo[4 * k + 3] = (1 - bits[2 * k + 1]) * vd
  let k = k + 1
end
alter @vde[pwl] = pde
alter @vdo[pwl] = pdo

let tstop = launch + nbits * ui
tran 20p $&tstop

* crossing times of a waveform: up, down or both, zero where none
define xup(y, t, th) (t[0,length(t)-2] + (th - y[0,length(y)-2]) / ((y[1,length(y)-1] - y[0,length(y)-2]) * ((y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)) + 1 - (y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)) * (t[1,length(t)-1] - t[0,length(t)-2])) * (y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)
define xdn(y, t, th) xup(-y, t, -th)
define xany(y, t, th) xup(y, t, th) + xdn(y, t, th)

* ck4 rising edges, skipping the first two after reset
let r4 = xup(v(ck4), time, half)
let edges = vector(64)
let nedges = 0
let t = 0
while nedges < 64
  let tn = vecmin(r4 + (r4 le t))
  if tn ge 1
    break
  end
  let edges[nedges] = tn
  let nedges = nedges + 1
  let t = tn
end

* sample every byte at ck4 rising
let first = 2
let nbytes = nedges - first
let bytes = vector(8 * nbytes)
let e = 0
while e < nbytes
  let te = edges[first + e]
  let win = (time le te) * (time ge te - 40p)
  let bytes[8 * e] = vecmax(v(q0) * win) gt half
  let bytes[8 * e + 1] = vecmax(v(q1) * win) gt half
  let bytes[8 * e + 2] = vecmax(v(q2) * win) gt half
  let bytes[8 * e + 3] = vecmax(v(q3) * win) gt half
  let bytes[8 * e + 4] = vecmax(v(q4) * win) gt half
  let bytes[8 * e + 5] = vecmax(v(q5) * win) gt half
  let bytes[8 * e + 6] = vecmax(v(q6) * win) gt half
  let bytes[8 * e + 7] = vecmax(v(q7) * win) gt half
  let e = e + 1
end

* The byte boundary after reset is free, so we take the bit index m that
* fits best and count every differing bit of every byte that the pattern covers.
let best = 8 * nbytes + 1
let bestm = -1
let used = 0
let m = 0
while m < nbits - 8
  let errs = 0
  let cnt = 0
  let e = 0
  while e < nbytes
    if m + 8 * e + 7 < nbits
      let b = 0
      while b < 8
        let errs = errs + abs(bytes[8 * e + b] - bits[m + 8 * e + b])
        let b = b + 1
      end
      let cnt = cnt + 1
    end
    let e = e + 1
  end
  if cnt ge 6
    if errs < best
      let best = errs
      let bestm = m
      let used = cnt
    end
  end
  let m = m + 1
end
let byte_errors = best
let bytes_checked = used
let first_bit = bestm
print byte_errors bytes_checked first_bit

* q window around ck4 rising, over the checked bytes
let tlo = edges[first]
let thi = edges[nedges - 1]
let q_setup_ns = 1e6
let q_hold_ns = 1e6
foreach node q0 q1 q2 q3 q4 q5 q6 q7
  let xq = xany(v($node), time, half)
  let e = first
  while e < nedges
    let te = edges[e]
    let before = vecmax(xq * (xq lt te))
    let after = vecmin(xq + (xq le te))
    if before > 0
      if te - before < q_setup_ns * 1n
        let q_setup_ns = (te - before) / 1n
      end
    end
    if after < 1
      if after - te < q_hold_ns * 1n
        let q_hold_ns = (after - te) / 1n
      end
    end
    let e = e + 1
  end
end
print q_setup_ns q_hold_ns

* byte register load against the shift register: the latches open as ldp
* rises and close as it falls, and no latch input may move in between
let ld = xup(v(xdut.ldp), time, half)
let ldf = xdn(v(xdut.ldp), time, half)
let load_setup_ps = 1e6
let load_hold_ps = 1e6
foreach node t3ob xdut.qe2 xdut.qe3 xdut.qe4 t2ob xdut.qo2 xdut.qo3 xdut.qo4
  let xs = xany(v($node), time, half)
  let e = first
  while e < nedges
    let tl = vecmin(ld + (ld le edges[e]))
    let tf = vecmin(ldf + (ldf le tl))
    let before = vecmax(xs * (xs lt tl))
    let after = vecmin(xs + (xs le tl))
    if before > 0
      if tl - before < load_setup_ps * 1p
        let load_setup_ps = (tl - before) / 1p
      end
    end
    if after < 1
      if after - tf < load_hold_ps * 1p
        let load_hold_ps = (after - tf) / 1p
      end
    end
    let e = e + 1
  end
end
print load_setup_ps load_hold_ps

* first rank: data arrival before the capture edge
let rckb = xup(v(ckb), time, half)
let rck = xup(v(ck), time, half)
let xde = xany(v(de), time, half)
let xdo = xany(v(do), time, half)
let de_to_ckb_ps = 1e6
let do_to_ck_ps = 1e6
let t = edges[first]
while t < tstop - 1.25n
  let tc = vecmin(rckb + (rckb le t))
  let before = vecmax(xde * (xde lt tc))
  if before > 0
    if tc - before < de_to_ckb_ps * 1p
      let de_to_ckb_ps = (tc - before) / 1p
    end
  end
  let tc = vecmin(rck + (rck le t))
  let before = vecmax(xdo * (xdo lt tc))
  if before > 0
    if tc - before < do_to_ck_ps * 1p
      let do_to_ck_ps = (tc - before) / 1p
    end
  end
  let t = t + 1.25n
end
print de_to_ckb_ps do_to_ck_ps

* tap outputs settled to 10 or 90 percent after their own clock edge
let tap_settle_ps = 0
foreach node t2e t2eb t3e t3eb
  let xs = xup(v($node), time, 0.9 * vd) + xdn(v($node), time, 0.1 * vd)
  let t = edges[first]
  while t < thi
    let ts = vecmin(xs + (xs le t))
    if ts ge 1
      break
    end
    let tc = vecmax(rckb * (rckb lt ts))
    if ts - tc > tap_settle_ps * 1p
      let tap_settle_ps = (ts - tc) / 1p
    end
    let t = ts
  end
end
foreach node t2o t2ob t3o t3ob
  let xs = xup(v($node), time, 0.9 * vd) + xdn(v($node), time, 0.1 * vd)
  let t = edges[first]
  while t < thi
    let ts = vecmin(xs + (xs le t))
    if ts ge 1
      break
    end
    let tc = vecmax(rck * (rck lt ts))
    if ts - tc > tap_settle_ps * 1p
      let tap_settle_ps = (ts - tc) / 1p
    end
    let t = ts
  end
end
print tap_settle_ps

* supply current of the deserialiser
let n = length(time)
let isup = i(Vddd)
let win = (time[0,n-2] ge tlo) * (time[1,n-1] le thi)
let charge = mean((time[1,n-1] - time[0,n-2]) * (isup[0,n-2] + isup[1,n-1]) / 2 * win) * (n - 1)
let deser_ma = -charge / (vecmax(time * (time le thi)) - vecmin(time + (time lt tlo))) / 1m
print deser_ma
.endc

.end
