clkdiv: word clock divider through power-on reset, running and a second reset

* bench inverter for the clock driver and the byte clock loads
.subckt bench_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inv

* supplies; the divider has its own so that its current reads alone
Vdd vdd 0 {vdd}
Vddv vddv 0 {vdd}
Vss vss 0 0

* 800 MHz data clock from 50 ohm through four inverters
Vck sck 0 pulse(0 {vdd} 1n 100p 100p 525p 1.25n)
Rck sck ck0 50
Xck1 ck0 ck1 vdd vss bench_inv wn=0.42 wp=0.84
Xck2 ck1 ck2 vdd vss bench_inv wn=1.2 wp=2.4
Xck3 ck2 ck3 vdd vss bench_inv wn=4 wp=8
Xck4 ck3 ck vdd vss bench_inv wn=12 wp=24
Cw_ck ck vss 20f $ wire to slicers, three deserialisers and the divider

* clock pins of the three deserialisers, 23 fF each (charge over one edge at tt)
Cpin_ck ck vss 69f

* power-on reset from 50 ohm: low until 5.3 ns and again from 49.3 to 55.3 ns,
* which asserts it while ck4 and ck8 are both high
Vpor spor 0 pwl(0 0 5.3n 0 5.35n {vdd} 49.3n {vdd} 49.35n 0 55.3n 0 55.35n {vdd})
Rpor spor por_n 50

* device under test
Xdut ck por_n ck4 ck8 vddv vss rx_clkdiv

* byte clock inputs of the three deserialisers, wire and the logic
Xld1 ck4 nc1 vdd vss bench_inv wn=0.84 wp=1.68
Xld2 ck4 nc2 vdd vss bench_inv wn=0.84 wp=1.68
Xld3 ck4 nc3 vdd vss bench_inv wn=0.84 wp=1.68
Cw_ck4 ck4 vss 15f $ wire to three deserialisers and the logic
Cw_ck8 ck8 vss 30f $ wire and the logic's clock root, estimate

.control
set num_threads=1
let vd = @vdd[dc]
let half = vd / 2
tran 20p 80n

* crossing times of a waveform, zero where none
define xup(y, t, th) (t[0,length(t)-2] + (th - y[0,length(y)-2]) / ((y[1,length(y)-1] - y[0,length(y)-2]) * ((y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)) + 1 - (y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)) * (t[1,length(t)-1] - t[0,length(t)-2])) * (y[0,length(y)-2] lt th) * (y[1,length(y)-1] ge th)
define xdn(y, t, th) xup(-y, t, -th)

* running: ck8 rising edges between 10 and 49 ns, and the periods
let r8 = xup(v(ck8), time, half)
let r4 = xup(v(ck4), time, half)
let ck8_edges = floor(length(r8) * mean((r8 gt 10n) * (r8 lt 49n)) + 0.5)
let p8a = vecmin(r8 + (r8 le 10n))
let p8b = vecmin(r8 + (r8 le p8a))
let ck8_period_ns = (p8b - p8a) / 1n
let p4a = vecmin(r4 + (r4 le 10n))
let p4b = vecmin(r4 + (r4 le p4a))
let ck4_period_ns = (p4b - p4a) / 1n
print ck8_edges ck8_period_ns ck4_period_ns

* every ck8 rising edge has a ck4 rising edge beside it
let ck8_skew_ps = abs(vecmin(r4 + (r4 le p8a - 200p)) - p8a) / 1p
print ck8_skew_ps

* ck4 from the rising edge of ck that launches it
let rck = xup(v(ck), time, half)
let ck4_delay_ps = (p4a - vecmax(rck * (rck lt p4a))) / 1p
print ck4_delay_ps

* while por_n is low both outputs stay low: highest level from 1 ns after
* each assertion to its release
let win1 = (time gt 1n) * (time lt 5.3n)
let win2 = (time gt 50.3n) * (time lt 55.3n)
let reset_high_mv = vecmax((v(ck4) + v(ck8)) * (win1 + win2)) / 1m
print reset_high_mv

* assertion: both outputs are high when por_n falls at 49.3 ns, and fall
* below 10 percent
let f4 = xdn(v(ck4), time, 0.1 * vd)
let f8 = xdn(v(ck8), time, 0.1 * vd)
let high4 = vecmax(v(ck4) * (time gt 49.28n) * (time lt 49.32n)) gt 0.9 * vd
let high8 = vecmax(v(ck8) * (time gt 49.28n) * (time lt 49.32n)) gt 0.9 * vd
let outputs_high_at_reset = high4 + high8
let reset_assert_ps = 0
let t4 = vecmin(f4 + (f4 le 49.3n))
let t8 = vecmin(f8 + (f8 le 49.3n))
if high4
  let reset_assert_ps = (t4 - 49.3n) / 1p
end
if high8
  if (t8 - 49.3n) / 1p gt reset_assert_ps
    let reset_assert_ps = (t8 - 49.3n) / 1p
  end
end
print outputs_high_at_reset reset_assert_ps

* release: ck rising edges from por_n rising to the first ck4 edge, both resets
let first1 = vecmin(r4 + (r4 le 5.3n))
let first2 = vecmin(r4 + (r4 le 55.3n))
let release_cycles = floor(length(r8) * mean((rck gt 5.3n) * (rck lt first1)) + 0.5)
let release_cycles_second = floor(length(r8) * mean((rck gt 55.3n) * (rck lt first2)) + 0.5)
let ck8_first_ok = abs(vecmin(r8 + (r8 le 55.3n)) - first2) lt 200p
print release_cycles release_cycles_second ck8_first_ok

* supply current while running
let n = length(time)
let isup = i(Vddv)
let win = (time[0,n-2] ge 10n) * (time[1,n-1] le 48n)
let charge = mean((time[1,n-1] - time[0,n-2]) * (isup[0,n-2] + isup[1,n-1]) / 2 * win) * (n - 1)
let clkdiv_ma = -charge / (vecmax(time * (time le 48n)) - vecmin(time + (time lt 10n))) / 1m
print clkdiv_ma
.endc

.end
