* rx_frontend: termination, pad capacitance and return loss, with and without the VGA behind it

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vref vref_src 0 0.6
Rref vref_src vref 1k $ bandgap output impedance
Xbias vref ib_vga ib_sum0 ib_sum1 ib_pi0 ib_pi1 ib_pi2 ib_cb0 ib_cb1 ib_cb2
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_dac5 vdd 0 rx_bias

* driver, 50 ohm a side at 1.2 V, differential AC of 1 V
Vsp srcp 0 dc 1.2 ac 0.5
Vsn srcn 0 dc 1.2 ac -0.5
Rsp srcp mp 50
Rsn srcn mn 50
Vmp mp padp 0
Vmn mn padn 0

* frontend with the VGA at full gain, and the VGA's own load, behind it
Xfront padp padn inp inn cm vdd 0 rx_frontend
Xvga inp inn cm outp outn hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo ib_vga vdd 0 rx_vga
Xdfe outp outn sep sen sop son db_e dbb_e db_o dbb_o
+ hi lo hi lo hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ trim trim trim trim lo lo ib_sum0 ib_sum1 vdd 0 rx_dfe

* the core's tap-1 latches held at a decision, which an operating point leaves balanced
Rhold_qe xdfe.dq_e hi 100
Rhold_qbe xdfe.dqb_e lo 100
Rhold_qo xdfe.dq_o hi 100
Rhold_qbo xdfe.dqb_o lo 100
Xedge0 outp outn trim trim hi e0q e0qb e0qbuf e0qbufb vdd 0 rx_slicer
Xedge1 outp outn trim trim hi e1q e1qb e1qbuf e1qbufb vdd 0 rx_slicer
Vtrim trim 0 1.4
Cwp outp 0 20f $ wire
Cwn outn 0 20f $ wire

* frontend alone
Vsp2 srcp2 0 dc 1.2 ac 0.5
Vsn2 srcn2 0 dc 1.2 ac -0.5
Rsp2 srcp2 mp2 50
Rsn2 srcn2 mn2 50
Vmp2 mp2 padp2 0
Vmn2 mn2 padn2 0
Xfront2 padp2 padn2 inp2 inn2 cm2 vdd 0 rx_frontend

.control
* termination at 1 MHz
ac lin 1 1e6 1e6
let zfe = (v(padp2)-v(padn2))/i(vmp2)
let term_diff_ohm = real(zfe)
let term_error_pct = 100*(term_diff_ohm-100)/100
print term_diff_ohm term_error_pct

* pad capacitance a side at 800 MHz, twice the differential value
ac lin 1 8e8 8e8
let w = 2*pi*8e8
let zin = (v(padp)-v(padn))/i(vmp)
let zfe = (v(padp2)-v(padn2))/i(vmp2)
let pad_cap_ff = 2*imag(1/zfe)/w*1e15
let input_cap_ff = 2*imag(1/zin)/w*1e15
print pad_cap_ff input_cap_ff

* differential return loss at 800 MHz against 100 ohm, VGA attached
let gam = (zin-100)/(zin+100)
let return_loss_db = -db(gam)
print return_loss_db
.endc
.end
