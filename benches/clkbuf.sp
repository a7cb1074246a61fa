clkbuf: delay, duty cycle, skew and current of the clock buffer at the data load and at a two-slicer load

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddc vddc 0 {vdd}

* bias from rx_bias; unused outputs sit at vdd
Vref vref 0 0.6
Xbias vref vdd vdd vdd ibp0 ibp1 vdd ibc0 ibc1 vdd vdd vdd vdd vdd vdd vdd vdd vss rx_bias
Vmc ibc0 ibc2 0

* quadrature 800 MHz clocks, 1.0 to 1.5 V, 100 ps edges, 50 ohm, from the balanced midpoint
Vip sip 0 pwl(0 1.25 50p 1.5 575p 1.5 675p 1.0 1200p 1.0 1300p 1.5) r=50p
Vin sin 0 pwl(0 1.25 50p 1.0 575p 1.0 675p 1.5 1200p 1.5 1300p 1.0) r=50p
Vqp sqp 0 pwl(0 1.25 262.5p 1.25 362.5p 1.5 887.5p 1.5 987.5p 1.0 1512.5p 1.0 1612.5p 1.5) r=362.5p
Vqn sqn 0 pwl(0 1.25 262.5p 1.25 362.5p 1.0 887.5p 1.0 987.5p 1.5 1512.5p 1.5 1612.5p 1.0) r=362.5p
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50

* two interpolators at code 0, one for each buffer
Xpd ip in qp qn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pdp pdn ibp0 vdd vss rx_pi
Xpe ip in qp qn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pep pen ibp1 vdd vss rx_pi
Cw_pdp pdp vss 10f $ wire
Cw_pdn pdn vss 10f $ wire
Cw_pep pep vss 10f $ wire
Cw_pen pen vss 10f $ wire

* devices under test: data clock buffer on its own supply, edge clock buffer
Xcbd pdp pdn ck ckb ibc2 vddc vss rx_clkbuf
Xcbe pep pen cke ckeb ibc1 vdd vss rx_clkbuf

* data clock load: two data slicers, three deserialisers, the running divider and wire
Vsl slp 0 1.41
Vsn sln 0 1.40
Vtr trm 0 0.9
Xsle slp sln trm trm ck qe qeb qbe qbeb vdd vss rx_slicer
Xslo slp sln trm trm ckb qo qob qbo qbob vdd vss rx_slicer
Cw_qe qe vss 15f $ wire
Cw_qeb qeb vss 15f $ wire
Cw_qo qo vss 15f $ wire
Cw_qob qob vss 15f $ wire
Cw_qbe qbe vss 10f $ wire
Cw_qbo qbo vss 10f $ wire
Xd1 qbe qbo ck ckb ck4 d1q0 d1q1 d1q2 d1q3 d1q4 d1q5 d1q6 d1q7
+ d1t2e d1t2eb d1t3e d1t3eb d1t2o d1t2ob d1t3o d1t3ob vdd vss rx_deser
Xd2 qbe qbo ck ckb ck4 d2q0 d2q1 d2q2 d2q3 d2q4 d2q5 d2q6 d2q7
+ d2t2e d2t2eb d2t3e d2t3eb d2t2o d2t2ob d2t3o d2t3ob vdd vss rx_deser
Xd3 qbe qbo ck ckb ck4 d3q0 d3q1 d3q2 d3q3 d3q4 d3q5 d3q6 d3q7
+ d3t2e d3t2eb d3t3e d3t3eb d3t2o d3t2ob d3t3o d3t3ob vdd vss rx_deser
Vpor spor 0 pwl(0 0 2n 0 2.1n {vdd})
Rpor spor por_n 50
Xdiv ck por_n ck4 ck8 vdd vss rx_clkdiv
Cw_ck ck vss 20f $ wire to two slicers, three deserialisers and the divider
Cw_ckb ckb vss 20f $ wire
Cw_ck4 ck4 vss 15f $ wire

* two-slicer load of the edge and error clocks
Xsee slp sln trm trm cke eqe eqeb eqbe eqbeb vdd vss rx_slicer
Xseo slp sln trm trm ckeb eqo eqob eqbo eqbob vdd vss rx_slicer
Cw_cke cke vss 10f $ wire
Cw_ckeb ckeb vss 10f $ wire

.control
set num_threads=1
op
let v0 = v(vdd)
set vdd_s = "$&v0"
destroy
setplot const
let vddv = $vdd_s
let half = vddv / 2
let tp = 1.25e-9
let v20 = 0.2 * vddv
let v80 = 0.8 * vddv

tran 10p 10.2n 0
let vpd = v(pdp) - v(pdn)
let vpe = v(pep) - v(pen)

* one period after the coupling has settled
meas tran tin when vpd=0 rise=1 from=7.5n
meas tran tinb when vpe=0 rise=1 from=7.5n
meas tran tr when v(ck)=$&half rise=1 from=7.5n
meas tran tf when v(ck)=$&half fall=1 from=7.5n
meas tran tbf when v(ckb)=$&half fall=1 from=7.5n
meas tran tbr when v(ckb)=$&half rise=1 from=7.5n
meas tran tre when v(cke)=$&half rise=1 from=7.5n
meas tran tfe when v(cke)=$&half fall=1 from=7.5n
meas tran tbfe when v(ckeb)=$&half fall=1 from=7.5n
meas tran tbre when v(ckeb)=$&half rise=1 from=7.5n
meas tran tr2 when v(ck)=$&half rise=2 from=7.5n
meas tran t20 when v(ck)=$&v20 rise=1 from=7.5n
meas tran t80 when v(ck)=$&v80 rise=1 from=7.5n
meas tran icb avg i(vddc) from=7.5n to=8.75n
meas tran ibc avg i(vmc) from=7.5n to=8.75n

let d = tr - tin
let delay_ps = 1e12 * (d - tp * floor(d / tp))
let d = tre - tinb
let delay_two_slicer_ps = 1e12 * (d - tp * floor(d / tp))
let delay_difference_ps = delay_ps - delay_two_slicer_ps
let d = tf - tr
let duty_pct = 100 * (d - tp * floor(d / tp)) / tp
let period_ps = 1e12 * (tr2 - tr)
let d1 = tbf - tr
let d1 = d1 - tp * floor(d1 / tp + 0.5)
let d2 = tbr - tf
let d2 = d2 - tp * floor(d2 / tp + 0.5)
let skew_ps = 1e12 * abs(d1)
if abs(d2) > abs(d1)
  let skew_ps = 1e12 * abs(d2)
end
let d = tfe - tre
let duty_two_slicer_pct = 100 * (d - tp * floor(d / tp)) / tp
let d1 = tbfe - tre
let d1 = d1 - tp * floor(d1 / tp + 0.5)
let d2 = tbre - tfe
let d2 = d2 - tp * floor(d2 / tp + 0.5)
let skew_two_slicer_ps = 1e12 * abs(d1)
if abs(d2) > abs(d1)
  let skew_two_slicer_ps = 1e12 * abs(d2)
end
let rise_20_80_ps = 1e12 * (t80 - t20)
let current_ma = 1000 * (ibc - icb)

print delay_ps
print duty_pct
print skew_ps
print rise_20_80_ps
print period_ps
print current_ma
print delay_two_slicer_ps
print duty_two_slicer_pct
print skew_two_slicer_ps
print delay_difference_ps
.endc
.end
