* tap1: summer tap-1 range, steps and settling, with main-path gain and bandwidth

.param vcm = {vdd - 0.4}

* supplies; the summer has its own so that its current reads alone
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* bias from rx_bias; VREF from the bandgap's 1 kohm, unused outputs sit at vdd
Vref vref_s 0 0.6
Rref vref_s vref 1k
Xbias vref vdda ib vdda vdda vdda vdda vdda vdda vdda ibt0 ibt1 vdda vdda vdda vdda vdda vss rx_bias
Vss vss 0 0

* VGA output from 50 ohm
Vinp sinp 0 dc {vcm} ac 0.5
Vinn sinn 0 dc {vcm} ac -0.5
Rinp sinp inp 50
Rinn sinn inn 50

* tap-1 decision: static level plus a 40 ps (10-90) edge for the settling run
Vd1p d1p_s d1p_e dc {vdd}
Vd1p_e d1p_e 0 pulse(0 {-vdd} 1n 50p 50p 2.45n 10n)
Vd1n d1n_s d1n_e dc 0
Vd1n_e d1n_e 0 pulse(0 {vdd} 1n 50p 50p 2.45n 10n)
Rd1p d1p_s d1p 100
Rd1n d1n_s d1n 100

* taps 2 and 3 decisions
Vd2p d2p 0 {vdd}
Vd2n d2n 0 0
Vd3p d3p 0 {vdd}
Vd3n d3n 0 0

* code wires
Vt1s t1s 0 0
Vt1c0 t1c0 0 0
Vt1c1 t1c1 0 0
Vt1c2 t1c2 0 0
Vt1c3 t1c3 0 0
Vt1c4 t1c4 0 0
Vt1c5 t1c5 0 0
Vt1c6 t1c6 0 0
Vt1c7 t1c7 0 0
Vt1c8 t1c8 0 0
Vt1c9 t1c9 0 0
Vt1c10 t1c10 0 0
Vt1c11 t1c11 0 0
Vt1c12 t1c12 0 0
Vt1c13 t1c13 0 0
Vt1c14 t1c14 0 0
Vt2s t2s 0 0
Vt2c0 t2c0 0 0
Vt2c1 t2c1 0 0
Vt2c2 t2c2 0 0
Vt2c3 t2c3 0 0
Vt2c4 t2c4 0 0
Vt2c5 t2c5 0 0
Vt2c6 t2c6 0 0
Vt2c7 t2c7 0 0
Vt2c8 t2c8 0 0
Vt2c9 t2c9 0 0
Vt2c10 t2c10 0 0
Vt2c11 t2c11 0 0
Vt2c12 t2c12 0 0
Vt2c13 t2c13 0 0
Vt2c14 t2c14 0 0
Vt3s t3s 0 0
Vt3c0 t3c0 0 0
Vt3c1 t3c1 0 0
Vt3c2 t3c2 0 0
Vt3c3 t3c3 0 0
Vt3c4 t3c4 0 0
Vt3c5 t3c5 0 0
Vt3c6 t3c6 0 0
Vt3c7 t3c7 0 0
Vt3c8 t3c8 0 0
Vt3c9 t3c9 0 0
Vt3c10 t3c10 0 0
Vt3c11 t3c11 0 0
Vt3c12 t3c12 0 0
Vt3c13 t3c13 0 0
Vt3c14 t3c14 0 0

* device under test
Xsum inp inn outp outn
+ t1s t1c0 t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t1c8 t1c9 t1c10 t1c11 t1c12 t1c13 t1c14
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 t2c8 t2c9 t2c10 t2c11 t2c12 t2c13 t2c14
+ t3s t3c0 t3c1 t3c2 t3c3 t3c4 t3c5 t3c6 t3c7 t3c8 t3c9 t3c10 t3c11 t3c12 t3c13 t3c14
+ d1p d1n d2p d2n d3p d3n ib vdd vss rx_summer

* next stage: data and error slicers of this half in precharge, with their trim DACs at code 0
Cw_outp outp vss 10f $ wire to two slicers
Cw_outn outn vss 10f $ wire
Vclk clk 0 0
Vcode code 0 0
Xtrim_d code code code code code code code trdp trdn ibt0 vdda vss rx_trimdac
Xtrim_e code code code code code code code trep tren ibt1 vdda vss rx_trimdac
Xsl_d outp outn trdp trdn clk dq dqb dbuf dbufb vdda vss rx_slicer
Xsl_e outp outn trep tren clk eq eqb ebuf ebufb vdda vss rx_slicer
Cw_dq dq vss 15f $ wire across to the other summer
Cw_dqb dqb vss 15f $ wire
Cw_eq eq vss 15f $ wire
Cw_eqb eqb vss 15f $ wire
Cw_dbuf dbuf vss 10f $ wire
Cw_dbufb dbufb vss 10f $ wire
Cw_ebuf ebuf vss 10f $ wire
Cw_ebufb ebufb vss 10f $ wire

* Each op starts from scratch and the slicers' floating tails defeat the first
* Newton attempt, so go straight to gmin stepping.
.option klu noopiter

.control
* results live in the const plot, which outlasts each analysis
setplot const
let vddv = 0
let vcmv = 0
let cm_mv = 0
let supply_ua = 0
let out = 0
let cm = 0
let gain = 0
let bandwidth_ghz = 0
let out_hi = 0
let out_lo = 0
let gain_large = 0
op
let vddv = v(vdd)
let vcmv = v(sinp)

* operating point at zero codes
let cm_mv = 1000 * (v(outp) + v(outn)) / 2
let supply_ua = -1e6 * i(vdd)
destroy

* tap sweep, both decisions: every code from -15 to 15 for tap 1, and the
* ends and zero for taps 2 and 3. The output is negated for a decided one,
* so that the shift from code 0 rises with the code for either decision.
let shift1 = vector(62)
let shift2 = vector(62)
let shift3 = vector(62)
let cm_lo = 1e9
let cm_hi = -1e9
let tap = 1
while tap <= 3
  let kstep = 15
  if tap = 1
    let kstep = 1
  end
  let dec = 0
  while dec < 2
    if dec = 0
      alter vd{$&tap}p dc = vddv
      alter vd{$&tap}n dc = 0
    else
      alter vd{$&tap}p dc = 0
      alter vd{$&tap}n dc = vddv
    end
    let k = 0
    while k < 31
      let code = k - 15
      let mag = abs(code)
      if code < 0
        alter vt{$&tap}s dc = vddv
      else
        alter vt{$&tap}s dc = 0
      end
      let j = 0
      while j < 15
        if j < mag
          alter vt{$&tap}c$&j dc = vddv
        else
          alter vt{$&tap}c$&j dc = 0
        end
        let j = j + 1
      end
      op
      let out = 1000 * (v(outp) - v(outn))
      let cm = 1000 * (v(outp) + v(outn)) / 2
      destroy
      if cm < cm_lo
        let cm_lo = cm
      end
      if cm > cm_hi
        let cm_hi = cm
      end
      let idx = 31 * dec + k
      if dec = 0
        let out = -out
      end
      if tap = 1
        let shift1[idx] = out
      end
      if tap = 2
        let shift2[idx] = out
      end
      if tap = 3
        let shift3[idx] = out
      end
      let k = k + kstep
    end
    let dec = dec + 1
  end
  alter vd{$&tap}p dc = vddv
  alter vd{$&tap}n dc = 0
  alter vt{$&tap}s dc = 0
  let j = 0
  while j < 15
    alter vt{$&tap}c$&j dc = 0
    let j = j + 1
  end
  let tap = tap + 1
end

* range, steps and monotonicity, worst over both decisions
let range_mv = 1e9
let step_max_mv = 0
let step_min_mv = 1e9
let nonmonotonic_steps = 0
let tap2_step_mv = 0
let tap3_step_mv = 0
let dec = 0
while dec < 2
  let base = 31 * dec
  let zero = shift1[base + 15]
  let pos = shift1[base + 30] - zero
  let neg = zero - shift1[base]
  if pos < range_mv
    let range_mv = pos
  end
  if neg < range_mv
    let range_mv = neg
  end
  let k = 1
  while k < 31
    let step = shift1[base + k] - shift1[base + k - 1]
    if step > step_max_mv
      let step_max_mv = step
    end
    if step < step_min_mv
      let step_min_mv = step
    end
    if step <= 0
      let nonmonotonic_steps = nonmonotonic_steps + 1
    end
    let k = k + 1
  end
  let tap2_step_mv = tap2_step_mv + (shift2[base + 30] - shift2[base]) / 60
  let tap3_step_mv = tap3_step_mv + (shift3[base + 30] - shift3[base]) / 60
  let dec = dec + 1
end
let lsb_mv = range_mv / 15

* small-signal gain and bandwidth with typical codes: tap 1 at +10, tap 2 at +5, tap 3 at +3
let j = 0
while j < 10
  alter vt1c$&j dc = vddv
  let j = j + 1
end
let j = 0
while j < 5
  alter vt2c$&j dc = vddv
  let j = j + 1
end
let j = 0
while j < 3
  alter vt3c$&j dc = vddv
  let j = j + 1
end
ac dec 40 1e6 3e10
let gdiff = vdb(outp, outn)
meas ac gain_db find gdiff at=1e7
let gain = 10^(gain_db / 20)
let g3 = gain_db - 3
meas ac bandwidth_hz when gdiff = g3 fall = 1
let bandwidth_ghz = bandwidth_hz / 1e9
destroy

* large-signal gain at 500 mVppd input
alter vinp dc = vcmv + 0.125
alter vinn dc = vcmv - 0.125
op
let out_hi = v(outp) - v(outn)
destroy
alter vinp dc = vcmv - 0.125
alter vinn dc = vcmv + 0.125
op
let out_lo = v(outp) - v(outn)
destroy
let gain_large = (out_hi - out_lo) / 0.5
alter vinp dc = vcmv
alter vinn dc = vcmv

* tap-1 settling at full code after a decision edge
let j = 10
while j < 15
  alter vt1c$&j dc = vddv
  let j = j + 1
end
tran 5p 6n
let vout = 1000 * (v(outp) - v(outn))
meas tran final_up find vout at=3.4n
meas tran final_down find vout at=5.9n
let err_up = abs(vout - final_up)
let err_down = abs(vout - final_down)
meas tran t_up when err_up = lsb_mv cross = last from = 1.025n to = 3.45n
meas tran t_down when err_down = lsb_mv cross = last from = 3.525n to = 5.95n
let settle_up_ps = (t_up - 1.025n) * 1e12
let settle_down_ps = (t_down - 3.525n) * 1e12
let settle_ps = settle_up_ps
if settle_down_ps > settle_ps
  let settle_ps = settle_down_ps
end

print range_mv step_max_mv nonmonotonic_steps
print step_min_mv lsb_mv tap2_step_mv tap3_step_mv
print gain gain_large bandwidth_ghz
print cm_mv cm_lo cm_hi supply_ua
print settle_up_ps settle_down_ps settle_ps
.endc

.end
