* tap1: tap-1 range, steps and settling of the DFE core's summers, with main-path gain and bandwidth

.param vcm = {vdd - 0.4}
.csparam vddv = {vdd}
.csparam vcmv = {vcm}

* The mismatch row reads only the largest tap-1 step. It sets sweep_only = 1,
* and its runs then stop after the tap-1 sweeps and print the tap-1 figures.
.param sweep_only = 0
.csparam sweep_only = {sweep_only}

* supplies; the core has its own so that its current reads alone
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0

* bias from rx_bias; VREF from the bandgap's 1 kohm, unused outputs sit at vdd
Vref vref_s 0 0.6
Rref vref_s vref 1k
Xbias vref vdda ib0 ib1 vdda vdda vdda vdda vdda vdda ibt0 ibt1 ibt2 ibt3 vdda vdda vdda vss rx_bias

* The DC values are those of the AC run. The control section writes every
* waveform below over its placeholder.

* VGA output from 50 ohm, shared by both summers
Vinp sinp 0 dc {vcm} ac 0.5 pwl(0 0 1 0)
Vinn sinn 0 dc {vcm} ac -0.5 pwl(0 0 1 0)
Rinp sinp vgap 50
Rinn sinn vgan 50

* data clocks
Vckd ckd 0 dc 0 pwl(0 0 1 0)
Vckdb ckdb 0 dc 0 pwl(0 0 1 0)

* taps 2 and 3 decisions of each half, decided one in the AC run
Vt2e t2e 0 dc {vdd} pwl(0 0 1 0)
Vt2eb t2eb 0 dc 0 pwl(0 0 1 0)
Vt3e t3e 0 dc {vdd} pwl(0 0 1 0)
Vt3eb t3eb 0 dc 0 pwl(0 0 1 0)
Vt2o t2o 0 dc {vdd} pwl(0 0 1 0)
Vt2ob t2ob 0 dc 0 pwl(0 0 1 0)
Vt3o t3o 0 dc {vdd} pwl(0 0 1 0)
Vt3ob t3ob 0 dc 0 pwl(0 0 1 0)

* code wires, shared by both summers; tap 1 at +10, tap 2 at +5 and tap 3 at +3 in the AC run
Vt1s t1s 0 dc 0 pwl(0 0 1 0)
Vt1c0 t1c0 0 dc {vdd} pwl(0 0 1 0)
Vt1c1 t1c1 0 dc {vdd} pwl(0 0 1 0)
Vt1c2 t1c2 0 dc {vdd} pwl(0 0 1 0)
Vt1c3 t1c3 0 dc {vdd} pwl(0 0 1 0)
Vt1c4 t1c4 0 dc {vdd} pwl(0 0 1 0)
Vt1c5 t1c5 0 dc {vdd} pwl(0 0 1 0)
Vt1c6 t1c6 0 dc {vdd} pwl(0 0 1 0)
Vt1c7 t1c7 0 dc {vdd} pwl(0 0 1 0)
Vt1c8 t1c8 0 dc {vdd} pwl(0 0 1 0)
Vt1c9 t1c9 0 dc {vdd} pwl(0 0 1 0)
Vt1c10 t1c10 0 dc 0 pwl(0 0 1 0)
Vt1c11 t1c11 0 dc 0 pwl(0 0 1 0)
Vt1c12 t1c12 0 dc 0 pwl(0 0 1 0)
Vt1c13 t1c13 0 dc 0 pwl(0 0 1 0)
Vt1c14 t1c14 0 dc 0 pwl(0 0 1 0)
Vt2s t2s 0 dc 0 pwl(0 0 1 0)
Vt2c0 t2c0 0 dc {vdd} pwl(0 0 1 0)
Vt2c1 t2c1 0 dc {vdd} pwl(0 0 1 0)
Vt2c2 t2c2 0 dc {vdd} pwl(0 0 1 0)
Vt2c3 t2c3 0 dc {vdd} pwl(0 0 1 0)
Vt2c4 t2c4 0 dc {vdd} pwl(0 0 1 0)
Vt2c5 t2c5 0 dc 0 pwl(0 0 1 0)
Vt2c6 t2c6 0 dc 0 pwl(0 0 1 0)
Vt2c7 t2c7 0 dc 0 pwl(0 0 1 0)
Vt2c8 t2c8 0 dc 0 pwl(0 0 1 0)
Vt2c9 t2c9 0 dc 0 pwl(0 0 1 0)
Vt2c10 t2c10 0 dc 0 pwl(0 0 1 0)
Vt2c11 t2c11 0 dc 0 pwl(0 0 1 0)
Vt2c12 t2c12 0 dc 0 pwl(0 0 1 0)
Vt2c13 t2c13 0 dc 0 pwl(0 0 1 0)
Vt2c14 t2c14 0 dc 0 pwl(0 0 1 0)
Vt3s t3s 0 dc 0 pwl(0 0 1 0)
Vt3c0 t3c0 0 dc {vdd} pwl(0 0 1 0)
Vt3c1 t3c1 0 dc {vdd} pwl(0 0 1 0)
Vt3c2 t3c2 0 dc {vdd} pwl(0 0 1 0)
Vt3c3 t3c3 0 dc 0 pwl(0 0 1 0)
Vt3c4 t3c4 0 dc 0 pwl(0 0 1 0)
Vt3c5 t3c5 0 dc 0 pwl(0 0 1 0)
Vt3c6 t3c6 0 dc 0 pwl(0 0 1 0)
Vt3c7 t3c7 0 dc 0 pwl(0 0 1 0)
Vt3c8 t3c8 0 dc 0 pwl(0 0 1 0)
Vt3c9 t3c9 0 dc 0 pwl(0 0 1 0)
Vt3c10 t3c10 0 dc 0 pwl(0 0 1 0)
Vt3c11 t3c11 0 dc 0 pwl(0 0 1 0)
Vt3c12 t3c12 0 dc 0 pwl(0 0 1 0)
Vt3c13 t3c13 0 dc 0 pwl(0 0 1 0)
Vt3c14 t3c14 0 dc 0 pwl(0 0 1 0)
* time grid: its corners hold the time step near 5 ps where the settling is timed
Vgrid grid 0 dc 0 pwl(0 0 1 0)
Rgrid grid 0 1k

* device under test
Xdfe vgap vgan sep sen sop son db_e dbb_e db_o dbb_o
+ t2e t2eb t3e t3eb t2o t2ob t3o t3ob
+ t1s t1c0 t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t1c8 t1c9 t1c10 t1c11 t1c12 t1c13 t1c14
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 t2c8 t2c9 t2c10 t2c11 t2c12 t2c13 t2c14
+ t3s t3c0 t3c1 t3c2 t3c3 t3c4 t3c5 t3c6 t3c7 t3c8 t3c9 t3c10 t3c11 t3c12 t3c13 t3c14
+ tr_de_p tr_de_n tr_do_p tr_do_n ckd ckdb ib0 ib1 vdd vss rx_dfe

* For the AC run alone, the tap-1 decision wires inside the core are held
* through 100 ohm: in an operating point a latch has no decision of its own
* and lands at mid-rail (R19), where the steering devices feed the output back
* into it and the gain reads 3 % low. The transient opens the holds.
Vhold_one hold_one 0 {vdd}
Vhold_zero hold_zero 0 0
Rhold_qe xdfe.dq_e hold_one 100
Rhold_qbe xdfe.dqb_e hold_zero 100
Rhold_qo xdfe.dq_o hold_one 100
Rhold_qbo xdfe.dqb_o hold_zero 100

* trim DACs at code 0
Vtrim trim 0 0
Xtrim_de trim trim trim trim trim trim trim tr_de_p tr_de_n ibt0 vdda vss rx_trimdac
Xtrim_do trim trim trim trim trim trim trim tr_do_p tr_do_n ibt1 vdda vss rx_trimdac
Xtrim_re trim trim trim trim trim trim trim tr_re_p tr_re_n ibt2 vdda vss rx_trimdac
Xtrim_ro trim trim trim trim trim trim trim tr_ro_p tr_ro_n ibt3 vdda vss rx_trimdac

* the lane outside the core: error slicers in precharge and the wires
Vckr ckr 0 0
Xsl_re sep sen tr_re_p tr_re_n ckr rq_e rqb_e rb_e rbb_e vdda vss rx_slicer
Xsl_ro sop son tr_ro_p tr_ro_n ckr rq_o rqb_o rb_o rbb_o vdda vss rx_slicer
Cw_sep sep vss 5f $ wire from the core's edge to the error slicer
Cw_sen sen vss 5f $ wire
Cw_sop sop vss 5f $ wire
Cw_son son vss 5f $ wire
Cw_rbe rqb_e vss 10f $ wire to the scan mux
Cw_rbo rqb_o vss 10f $ wire
Cw_dbe db_e vss 10f $ wire to the deserialiser
Cw_dbo db_o vss 10f $ wire

* The slicers' floating tails defeat the first Newton attempt, so go straight
* to gmin stepping.
.option klu noopiter

.control
* results live in the const plot, which outlasts each analysis
setplot const
let half = vddv / 2
let decision_errors = 0
let range_mv = 1e9
let step_max_mv = 0
let step_min_mv = 1e9
let nonmonotonic_steps = 0
let lsb_mv = 0
let tap2_step_mv = 0
let tap3_step_mv = 0
let gain = 1e9
let gain_large = 1e9
let bandwidth_ghz = 1e9
let cm_mv = 1e9
let cm_lo = 1e9
let cm_hi = -1e9
let supply_ua = 0
let settle_up_ps = 0
let settle_down_ps = 0
let settle_ps = 0

* small-signal gain and bandwidth at the typical codes, both halves decided one
if sweep_only = 0
  ac dec 40 1e6 3e10
  let side = 0
  while side < 2
    if side = 0
      let gdiff = vdb(sep, sen)
    else
      let gdiff = vdb(sop, son)
    end
    meas ac gain_db find gdiff at=1e7
    let g3 = gain_db - 3
    meas ac bandwidth_hz when gdiff = g3 fall = 1
    if 10^(gain_db / 20) < gain
      let gain = 10^(gain_db / 20)
    end
    if bandwidth_hz / 1e9 < bandwidth_ghz
      let bandwidth_ghz = bandwidth_hz / 1e9
    end
    let side = side + 1
  end
  destroy
end
alter rhold_qe = 1e15
alter rhold_qbe = 1e15
alter rhold_qo = 1e15
alter rhold_qbo = 1e15

* One transient holds each state for 200 ns and reads the summers at its end,
* where gear integration has taken them to their DC value. Operating points
* cannot serve: a latch has no decision of its own in one and lands at
* mid-rail (R19), and after a code step the output keeps moving for tens of
* nanoseconds, so a few nanoseconds a code read the steps up to 0.1 mV off.
* At 200 ns every reading is within 0.002 mV of the one at 1 us.
* The tap-1 decisions are set by clocking the data slicers once with the codes
* at zero and held with the clocks low (R19).
*   window 0       codes 0, -100 mV a side, both clocks pulse: both decisions zero
*   windows 1-31   tap 1 from -15 to +15
*   window 32      codes 0, +100 mV a side, both clocks pulse: both decisions one
*   windows 33-63  tap 1 from -15 to +15
*   windows 64-75  tap 2, then tap 3, at -15, 0 and +15, decided one and then zero
*   windows 76-77  tap 1 at +10, tap 2 at +5, tap 3 at +3, +125 and -125 mV a side
*   window 78      tap 1 at +15, +100 mV a side, taps 2 and 3 decided zero while
*                  both clocks pulse, then one: both tap-1 decisions one
*   window 79      the odd clock rises: its decision falls, the even summer rises
*   window 80      -100 mV a side while the even clock pulses: its decision zero;
*                  then the odd half's taps 2 and 3 decided zero
*   window 81      the odd clock rises: its decision rises, the even summer falls
* The sets use 100 mV a side, not 10: the untrimmed slicer offset reaches
* 29 mV in 20 samples, the drawn slicer adds about 16 mV of its own, and at
* full code the input must also outweigh taps 2 and 3 (about 58 mV).
let tw = 200e-9
let tedge = 1e-9
let nseg = 81
let code1 = vector(nseg) * 0
let code2 = vector(nseg) * 0
let code3 = vector(nseg) * 0
let dece = vector(nseg) * 0 + 1
let k = 0
while k < 31
  let idx = k + 1
  let code1[idx] = k - 15
  let idx = k + 33
  let code1[idx] = k - 15
  let k = k + 1
end
let k = 0
while k < 6
  let code = 15 * (k - 3 * floor(k / 3)) - 15
  let idx = 64 + k
  let code2[idx] = code
  let dece[idx] = k lt 3
  let idx = 70 + k
  let code3[idx] = code
  let dece[idx] = k lt 3
  let k = k + 1
end
let k = 76
while k < nseg
  let code1[k] = 10
  let code2[k] = 5
  let code3[k] = 3
  let k = k + 1
end
let code1[78] = 15
let code1[79] = 15
let code1[80] = 15
let dece[78] = 0
let deco = dece
let deco[80] = 0

* The code and decision wires change at the start of windows 0 to 78, 3 ns
* into window 78 and 1.5 ns into window 80.
let tstart = vector(nseg) * tw
let tstart[79] = 78 * tw + 3e-9
let tstart[80] = 80 * tw + 1.5e-9

* code and decision wires, four PWL points a window: its start, the level
* before, the end of the edge and its own level; each window's codes are
* first spread onto the second and fourth of its points
let npt = 4 * nseg
let times = vector(npt) * 0
let spread1 = vector(npt) * 0
let spread2 = vector(npt) * 0
let spread3 = vector(npt) * 0
let spreade = vector(npt) * 0
let spreado = vector(npt) * 0
let i = 0
while i < nseg
  let before = i - 1
  if i = 0
    let before = 0
  end
  let idx = 4 * i
  let times[idx] = tstart[i]
  let idx = idx + 1
  let spread1[idx] = code1[before]
  let spread2[idx] = code2[before]
  let spread3[idx] = code3[before]
  let spreade[idx] = dece[before]
  let spreado[idx] = deco[before]
  let idx = idx + 1
  let times[idx] = tstart[i] + tedge
  let idx = idx + 1
  let spread1[idx] = code1[i]
  let spread2[idx] = code2[i]
  let spread3[idx] = code3[i]
  let spreade[idx] = dece[i]
  let spreado[idx] = deco[i]
  let i = i + 1
end
let odd = vector(npt) - 2 * floor(vector(npt) / 2)
let wire = 0
while wire < 52
  let tap = 1 + floor(wire / 16)
  let j = wire - 16 * (tap - 1) - 1
  if tap = 1
    let wirecode = spread1
  end
  if tap = 2
    let wirecode = spread2
  end
  if tap = 3
    let wirecode = spread3
  end
  if j < 0
    let level = vddv * (wirecode lt 0)
  else
    let level = vddv * (abs(wirecode) gt j)
  end
  if wire = 48
    let level = vddv * spreade
  end
  if wire = 49
    let level = vddv * (1 - spreade)
  end
  if wire = 50
    let level = vddv * spreado
  end
  if wire = 51
    let level = vddv * (1 - spreado)
  end
  let pts = times + odd * level
  let start = level[1]
  if wire < 48
    if j < 0
      alter @vt{$&tap}s[pwl] = pts
      alter vt{$&tap}s dc = start
    else
      alter @vt{$&tap}c{$&j}[pwl] = pts
      alter vt{$&tap}c{$&j} dc = start
    end
  end
  if wire = 48
    alter @vt2e[pwl] = pts
    alter @vt3e[pwl] = pts
    alter vt2e dc = start
    alter vt3e dc = start
  end
  if wire = 49
    alter @vt2eb[pwl] = pts
    alter @vt3eb[pwl] = pts
    alter vt2eb dc = start
    alter vt3eb dc = start
  end
  if wire = 50
    alter @vt2o[pwl] = pts
    alter @vt3o[pwl] = pts
    alter vt2o dc = start
    alter vt3o dc = start
  end
  if wire = 51
    alter @vt2ob[pwl] = pts
    alter @vt3ob[pwl] = pts
    alter vt2ob dc = start
    alter vt3ob dc = start
  end
  let wire = wire + 1
end

* input: the changes of each side from the common mode, 50 ps edges
compose tchange values 0 0 32 32 76 77 78 78 80 80
let tchange = tchange * tw
let tchange[1] = tchange[1] + 1.5e-9
let tchange[3] = tchange[3] + 1.5e-9
let tchange[7] = tchange[7] + 3e-9
let tchange[9] = tchange[9] + 1.5e-9
let side = vector(10) * 0
let side[0] = -0.1
let side[2] = 0.1
let side[4] = 0.125
let side[5] = -0.125
let side[6] = 0.1
let side[8] = -0.1
let nchange = 10
let wave = vector(4 * nchange)
let i = 0
while i < nchange
  let before = i - 1
  if i = 0
    let before = 0
  end
  let idx = 4 * i
  let wave[idx] = tchange[i]
  let idx = idx + 1
  let wave[idx] = side[before]
  let idx = idx + 1
  let wave[idx] = tchange[i] + 50e-12
  let idx = idx + 1
  let wave[idx] = side[i]
  let i = i + 1
end
let wave = wave + vcmv * (vector(4 * nchange) - 2 * floor(vector(4 * nchange) / 2))
alter @vinp[pwl] = wave
let start = wave[1]
alter vinp dc = start
let wave = wave - 2 * (wave - vcmv) * (vector(4 * nchange) - 2 * floor(vector(4 * nchange) / 2))
alter @vinn[pwl] = wave
let start = wave[1]
alter vinn dc = start

* clocks: each pulse's rise and fall, 50 ps edges
let run = 0
while run < 2
  if run = 0
    compose rise values 0.5e-9 0.5e-9 2e-9 0.5e-9
    compose fall values 0.9e-9 0.9e-9 2.4e-9 0.9e-9
    compose offset values 0 32 78 80
  else
    compose rise values 0.5e-9 0.5e-9 2e-9 0 0
    compose fall values 0.9e-9 0.9e-9 2.4e-9 0 0
    let fall[3] = tw
    let fall[4] = tw
    compose offset values 0 32 78 79 81
  end
  let rise = rise + offset * tw
  let fall = fall + offset * tw
  let npulse = length(rise)
  let wave = vector(8 * npulse) * 0
  let i = 0
  while i < npulse
    let idx = 8 * i
    let wave[idx] = rise[i]
    let idx = idx + 2
    let wave[idx] = rise[i] + 50e-12
    let idx = idx + 1
    let wave[idx] = vddv
    let idx = idx + 1
    let wave[idx] = fall[i]
    let idx = idx + 1
    let wave[idx] = vddv
    let idx = idx + 1
    let wave[idx] = fall[i] + 50e-12
    let i = i + 1
  end
  if run = 0
    alter @vckd[pwl] = wave
  else
    alter @vckdb[pwl] = wave
  end
  let run = run + 1
end

* 20 ps corners for 500 ps after each odd clock edge that is timed; the
* summer is within a LSB of its final value about 300 ps after the edge at
* ss_cold and 250 ps at ff_hot
let wave = vector(100) * 0
let i = 0
while i < 50
  let idx = 2 * i
  let wave[idx] = (79 + 2 * (i ge 25)) * tw + 20e-12 * (i - 25 * (i ge 25))
  let idx = idx + 1
  let wave[idx] = 1e-3 * (i - 2 * floor(i / 2))
  let i = i + 1
end
alter @vgrid[pwl] = wave

let nrun = nseg + 1
let nchecked = 9
if sweep_only
  let nrun = 64
  let nchecked = 4
end
let tstop = nrun * tw
option method=gear
tran $&tw $&tstop 0 $&tw
set transient = $curplot
linearize v(sep) v(sen) v(sop) v(son) v(db_e) v(db_o) i(vdd)

* the decisions after each set and each edge
compose checked values 1 32 33 64 78 79 80 81 82
compose want_e values 0 0 1 1 1 1 1 0 0
compose want_o values 0 0 1 1 1 1 0 0 1
let i = 0
while i < nchecked
  let idx = checked[i]
  if (v(db_e)[idx] gt half) ne want_e[i]
    let decision_errors = decision_errors + 1
  end
  if (v(db_o)[idx] gt half) ne want_o[i]
    let decision_errors = decision_errors + 1
  end
  let i = i + 1
end

* zero codes; the current is one summer's, the slicers being static
let supply_ua = -0.5e6 * i(vdd)[1]

* Window i ends at grid point i + 1. The output is negated for a decided one,
* so that the shift from code 0 rises with the code for either decision. Each
* figure is the worse of the two halves.
let side = 0
while side < 2
  if side = 0
    let out = 1000 * (v(sep) - v(sen))
    let cm = 500 * (v(sep) + v(sen))
  else
    let out = 1000 * (v(sop) - v(son))
    let cm = 500 * (v(sop) + v(son))
  end

  * tap-1 range, steps and monotonicity over both decisions
  let count = 0
  let dec = 0
  while dec < 2
    let base = 34 - 32 * dec
    let sign = 2 * dec - 1
    let zero = sign * out[base + 15]
    let pos = sign * out[base + 30] - zero
    let neg = zero - sign * out[base]
    if pos < range_mv
      let range_mv = pos
    end
    if neg < range_mv
      let range_mv = neg
    end
    let k = 1
    while k < 31
      let step = sign * (out[base + k] - out[base + k - 1])
      if step > step_max_mv
        let step_max_mv = step
      end
      if step < step_min_mv
        let step_min_mv = step
      end
      if step <= 0
        let count = count + 1
      end
      let k = k + 1
    end
    let dec = dec + 1
  end
  if count > nonmonotonic_steps
    let nonmonotonic_steps = count
  end

  if sweep_only = 0
    * taps 2 and 3: the ends, 30 codes apart, with either decision
    let step2 = (out[65] - out[67] + out[70] - out[68]) / 60
    let step3 = (out[71] - out[73] + out[76] - out[74]) / 60
    if step2 > tap2_step_mv
      let tap2_step_mv = step2
    end
    if step3 > tap3_step_mv
      let tap3_step_mv = step3
    end

    * common mode at zero codes and over the tap sweeps
    if cm[1] < cm_mv
      let cm_mv = cm[1]
    end
    let swept = cm[2,32]
    if vecmin(swept) < cm_lo
      let cm_lo = vecmin(swept)
    end
    if vecmax(swept) > cm_hi
      let cm_hi = vecmax(swept)
    end
    let swept = cm[34,76]
    if vecmin(swept) < cm_lo
      let cm_lo = vecmin(swept)
    end
    if vecmax(swept) > cm_hi
      let cm_hi = vecmax(swept)
    end

    * large-signal gain at 500 mVppd
    if (out[77] - out[78]) / 500 < gain_large
      let gain_large = (out[77] - out[78]) / 500
    end
  end
  let side = side + 1
end
let lsb_mv = range_mv / 15

* A wrong decision leaves the tap rows without a figure rather than with a wrong one.
print decision_errors
if decision_errors = 0
  print range_mv step_max_mv nonmonotonic_steps
end
print step_min_mv lsb_mv

if sweep_only = 0
  setplot $transient

  * tap-1 settling of the even summer at full code, from the first of the odd
  * latch's outputs to cross mid-rail to the last time the output is a LSB from
  * its final value; the odd clock stays high meanwhile, so that its precharge
  * does not kick the latch
  let up_start = 79 * tw
  let up_end = 80 * tw - 1e-9
  let down_start = 81 * tw
  let down_end = 82 * tw - 1e-9
  let vout = 1000 * (v(sep) - v(sen))
  meas tran final_up find vout at=$&up_end
  meas tran final_down find vout at=$&down_end
  let err_up = abs(vout - final_up) * (time gt up_start) * (time lt up_end)
  let err_down = abs(vout - final_down) * (time gt down_start) * (time lt down_end)
  meas tran up_q trig v(xdfe.dq_o) val=$&half td=$&up_start cross=1 targ err_up val=$&lsb_mv cross=last
  meas tran up_qb trig v(xdfe.dqb_o) val=$&half td=$&up_start cross=1 targ err_up val=$&lsb_mv cross=last
  meas tran down_q trig v(xdfe.dq_o) val=$&half td=$&down_start cross=1 targ err_down val=$&lsb_mv cross=last
  meas tran down_qb trig v(xdfe.dqb_o) val=$&half td=$&down_start cross=1 targ err_down val=$&lsb_mv cross=last
  let settle_up_ps = 1e12 * up_q
  if up_qb > up_q
    let settle_up_ps = 1e12 * up_qb
  end
  let settle_down_ps = 1e12 * down_q
  if down_qb > down_q
    let settle_down_ps = 1e12 * down_qb
  end
  let settle_ps = settle_up_ps
  if settle_down_ps > settle_ps
    let settle_ps = settle_down_ps
  end

  setplot const
  print tap2_step_mv tap3_step_mv
  print gain gain_large bandwidth_ghz
  print cm_mv cm_lo cm_hi supply_ua
  print settle_up_ps settle_down_ps settle_ps
end
.endc

.end
