* rx_bias: output currents into diode loads, compliance and start-up

Vdd vdd 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 1k $ bandgap output impedance

* each output sinks into a diode-connected nfet
.subckt diode_load in vss
XMd in in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends diode_load

* currents
Xbias vref o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 vdd 0 rx_bias
Vm0 o0 d0 0
Vm1 o1 d1 0
Vm2 o2 d2 0
Vm3 o3 d3 0
Vm4 o4 d4 0
Vm5 o5 d5 0
Vm6 o6 d6 0
Vm7 o7 d7 0
Vm8 o8 d8 0
Vm9 o9 d9 0
Vm10 o10 d10 0
Vm11 o11 d11 0
Vm12 o12 d12 0
Vm13 o13 d13 0
Vm14 o14 d14 0
Xd0 d0 0 diode_load
Xd1 d1 0 diode_load
Xd2 d2 0 diode_load
Xd3 d3 0 diode_load
Xd4 d4 0 diode_load
Xd5 d5 0 diode_load
Xd6 d6 0 diode_load
Xd7 d7 0 diode_load
Xd8 d8 0 diode_load
Xd9 d9 0 diode_load
Xd10 d10 0 diode_load
Xd11 d11 0 diode_load
Xd12 d12 0 diode_load
Xd13 d13 0 diode_load
Xd14 d14 0 diode_load

* compliance, every output held at one voltage
Vdd_c vdd_c 0 {vdd}
Vc oc 0 0.7
Xbias_c vref oc oc oc oc oc oc oc oc oc oc oc oc oc oc oc vdd_c 0 rx_bias

* start-up, supply ramped from zero
Vdd_s vdd_s 0 pwl(0 0 2u {vdd})
Xbias_s vref os os os os os os os os os os os os os os os vdd_s 0 rx_bias
Vms os ods 0
XMds ods ods 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=90 nf=15 ad=13.05 as=15.66 pd=106.74 ps=118.32 $ fifteen diode loads in one

.control
op
let ib_vga_ua = i(vm0)*1e6
let ib_sum0_ua = i(vm1)*1e6
let ib_sum1_ua = i(vm2)*1e6
let ib_pi0_ua = i(vm3)*1e6
let ib_pi1_ua = i(vm4)*1e6
let ib_pi2_ua = i(vm5)*1e6
let ib_cb0_ua = i(vm6)*1e6
let ib_cb1_ua = i(vm7)*1e6
let ib_cb2_ua = i(vm8)*1e6
let ib_dac0_ua = i(vm9)*1e6
let ib_dac1_ua = i(vm10)*1e6
let ib_dac2_ua = i(vm11)*1e6
let ib_dac3_ua = i(vm12)*1e6
let ib_dac4_ua = i(vm13)*1e6
let ib_dac5_ua = i(vm14)*1e6
print ib_vga_ua ib_sum0_ua ib_sum1_ua ib_pi0_ua ib_pi1_ua ib_pi2_ua ib_cb0_ua ib_cb1_ua
print ib_cb2_ua ib_dac0_ua ib_dac1_ua ib_dac2_ua ib_dac3_ua ib_dac4_ua ib_dac5_ua
let diode_v = v(d0)
let supply_ma = -i(vdd)*1e3
print diode_v supply_ma

* output current at 0.5 V against 0.9 V
dc vc 0.5 0.9 0.4
let iout = -i(vc)/15
let compliance_pct = 100*(iout[0]-iout[1])/iout[0]
print compliance_pct

* start-up
tran 10n 20u
meas tran start_current_a find i(vms) at=20u
let startup_ua = start_current_a*1e6/15
print startup_ua
.endc
.end
