* rx_vga: gain per code, bandwidth, output common mode, compression, mute isolation

* supplies, VGA apart so its current can be read
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* bias from the real block
Vref vref_src 0 0.6
Rref vref_src vref 1k $ bandgap output impedance
Xbias vref ib_vga ib_sum0 ib_sum1 ib_pi0 ib_pi1 ib_pi2 ib_cb0 ib_cb1 ib_cb2
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_dac5 vddb 0 rx_bias

* the other bias outputs into diode loads
XMrest ib_pi0 ib_pi0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest1 ib_pi1 ib_pi1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest2 ib_pi2 ib_pi2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest3 ib_cb0 ib_cb0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest4 ib_cb1 ib_cb1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest5 ib_cb2 ib_cb2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest6 ib_dac0 ib_dac0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest7 ib_dac1 ib_dac1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest8 ib_dac2 ib_dac2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest9 ib_dac3 ib_dac3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest10 ib_dac4 ib_dac4 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrest11 ib_dac5 ib_dac5 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* far-end driver, 50 ohm and 200 fF a side, 1.2 V common mode
Vsp srcp 0 dc 1.2 ac 0.5 sin(1.2 0 400meg)
Vsn srcn 0 dc 1.2 ac -0.5 sin(1.2 0 400meg)
Rsp srcp padp 50
Rsn srcn padn 50
Cdp padp 0 200f $ far-end pad, no channel between
Cdn padn 0 200f

* device under test
Xfront padp padn inp inn cm vddb 0 rx_frontend
Xvga inp inn cm outp outn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 mute ib_vga vdd 0 rx_vga

* gain code, thermometer from g0, set by the control section
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Vg6 g6 0 0
Vg7 g7 0 0
Vg8 g8 0 0
Vg9 g9 0 0
Vg10 g10 0 0
Vg11 g11 0 0
Vg12 g12 0 0
Vg13 g13 0 0
Vg14 g14 0 0
Vmute mute 0 0

* next stage: the DFE core and both edge slicers, taps at zero
* Edge slicers are held in evaluation, where their input pairs load the VGA most.
Xdfe outp outn sep sen sop son db_e dbb_e db_o dbb_o
+ hi lo hi lo hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ trim trim trim trim lo lo ib_sum0 ib_sum1 vddb 0 rx_dfe

* An operating point leaves the core's tap-1 latches balanced at mid-rail, so
* they are held at a decision through 100 ohm by their names inside the core.
Rhold_qe xdfe.dq_e hi 100
Rhold_qbe xdfe.dqb_e lo 100
Rhold_qo xdfe.dq_o hi 100
Rhold_qbo xdfe.dqb_o lo 100
Xedge0 outp outn trim trim hi e0q e0qb e0qbuf e0qbufb vddb 0 rx_slicer
Xedge1 outp outn trim trim hi e1q e1qb e1qbuf e1qbufb vddb 0 rx_slicer
Vhi hi 0 {vdd}
Vlo lo 0 0
Vtrim trim 0 1.4
Cwp outp 0 20f $ wire
Cwn outn 0 20f $ wire

.control
* operating point at G = 0
op
let out_cm_v = (v(outp)+v(outn))/2
let supply_ma = -i(vdd)*1e3
let tail_v = v(xvga.sa)
print out_cm_v supply_ma tail_v
let vsupply = v(vdd)
set vdd_value = "$&vsupply"

* output common mode against supply, both supplies 50 mV up
let vstep = vsupply+0.05
set vstep_value = "$&vstep"
alter vdd dc = $vstep_value
alter vddb dc = $vstep_value
op
let cm_step = (v(outp)+v(outn))/2
set cm_step_value = "$&cm_step"
alter vdd dc = $vdd_value
alter vddb dc = $vdd_value
op
let cm_now = (v(outp)+v(outn))/2
let out_cm_per_vdd = ( $cm_step_value - cm_now )/0.05
print out_cm_per_vdd

* gain at 400 MHz for every code, pads to output; bandwidth and peaking at both ends
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach wire 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $wire < $code
      alter vg$wire dc = $vdd_value
    else
      alter vg$wire dc = 0
    end
  end
  if $code = 0 or $code = 15
    ac dec 10 1e7 2e10
    let h = db((v(outp)-v(outn))/(v(padp)-v(padn)))
    meas ac gmid find h at=4e8
    meas ac glow find h at=1e7
    meas ac fbw when h=glow-3 fall=last
    meas ac hpk max h
    let gain_db_g$code = gmid
    let bw_ghz_g$code = fbw/1e9
    let peak_db_g$code = hpk-gmid
    print gain_db_g$code bw_ghz_g$code peak_db_g$code
  else
    ac lin 1 4e8 4e8
    let gain_db_g$code = db((v(outp)-v(outn))/(v(padp)-v(padn)))
    print gain_db_g$code
  end
end

* compression at 500 mVppd out (by the small-signal gain), at both ends of the code
foreach code 15 0
  foreach wire 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $wire < $code
      alter vg$wire dc = $vdd_value
    else
      alter vg$wire dc = 0
    end
  end
  ac lin 1 4e8 4e8
  let a_pad = mag((v(outp)-v(outn))/(v(padp)-v(padn)))
  let half_amp = 0.125/mag(v(outp)-v(outn))
  set apad_value = "$&a_pad"
  set amp_value = "$&half_amp"
  alter @vsp[sin] = [ 1.2 $amp_value 400meg ]
  alter @vsn[sin] = [ 1.2 -$amp_value 400meg ]
  tran 10p 15n 0 10p
  let vout = v(outp)-v(outn)
  let vpad = v(padp)-v(padn)
  meas tran opk max vout from=10n to=15n
  meas tran otr min vout from=10n to=15n
  meas tran ppk max vpad from=10n to=15n
  meas tran ptr min vpad from=10n to=15n
  let out_pp_mv_g$code = (opk-otr)*1e3
  let compression_db_g$code = db($apad_value*(ppk-ptr)/(opk-otr))
  print out_pp_mv_g$code compression_db_g$code
  alter @vsp[sin] = [ 1.2 0 400meg ]
  alter @vsn[sin] = [ 1.2 0 400meg ]
end

* mute at G = 15, worst pads-to-output gain up to 3.2 GHz
foreach wire 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vg$wire dc = $vdd_value
end
alter vmute dc = $vdd_value
ac dec 10 1e7 3.2e9
let hm = db((v(outp)-v(outn))/(v(padp)-v(padn)))
meas ac hmax max hm
let mute_isolation_db = -hmax
print mute_isolation_db
.endc
.end
