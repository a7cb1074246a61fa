* Nipe receive lane, top-level wiring
* Each group of blocks has a supply pin of its own, so that the lane bench can
* book the energy by block; the bench ties them to one supply.

.subckt rx_lane padp padn vref por_n ckip ckin ckqp ckqn mute rswap
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14
+ t1s t1c0 t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t1c8 t1c9 t1c10 t1c11 t1c12 t1c13 t1c14
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 t2c8 t2c9 t2c10 t2c11 t2c12 t2c13 t2c14
+ t3s t3c0 t3c1 t3c2 t3c3 t3c4 t3c5 t3c6 t3c7 t3c8 t3c9 t3c10 t3c11 t3c12 t3c13 t3c14
+ ode6 ode5 ode4 ode3 ode2 ode1 ode0
+ odo6 odo5 odo4 odo3 odo2 odo1 odo0
+ ore6 ore5 ore4 ore3 ore2 ore1 ore0
+ oro6 oro5 oro4 oro3 oro2 oro1 oro0
+ oee6 oee5 oee4 oee3 oee2 oee1 oee0
+ oeo6 oeo5 oeo4 oeo3 oeo2 oeo1 oeo0
+ pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdc9 pdc10 pdc11 pdc12 pdc13 pdc14 pdc15 pdsi pdsq
+ pec0 pec1 pec2 pec3 pec4 pec5 pec6 pec7 pec8 pec9 pec10 pec11 pec12 pec13 pec14 pec15 pesi pesq
+ prc0 prc1 prc2 prc3 prc4 prc5 prc6 prc7 prc8 prc9 prc10 prc11 prc12 prc13 prc14 prc15 prsi prsq
+ ck4 ck8
+ qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7
+ qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7
+ vdd_bias vdd_front vdd_vga vdd_dfe vdd_slicer vdd_trim vdd_pi vdd_clock vdd_deser vdd_div vss

* bias
Xbias vref ib_vga ib_sum0 ib_sum1 ib_pi0 ib_pi1 ib_pi2 ib_cb0 ib_cb1 ib_cb2
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_dac5 vdd_bias vss rx_bias

* termination and VGA
Xfront padp padn inp inn cm vdd_front vss rx_frontend
Xvga inp inn cm vgap vgan g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 mute ib_vga vdd_vga vss rx_vga
Cw_vgap vgap vss 15f $ wire to the core's edge and to two edge slicers
Cw_vgan vgan vss 15f $ wire

* DFE core: both summers and both data slicers, with the tap-1 wires inside
Xdfe vgap vgan sep sen sop son db_e dbb_e db_o dbb_o
+ t2e t2eb t3e t3eb t2o t2ob t3o t3ob
+ t1s t1c0 t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t1c8 t1c9 t1c10 t1c11 t1c12 t1c13 t1c14
+ t2s t2c0 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7 t2c8 t2c9 t2c10 t2c11 t2c12 t2c13 t2c14
+ t3s t3c0 t3c1 t3c2 t3c3 t3c4 t3c5 t3c6 t3c7 t3c8 t3c9 t3c10 t3c11 t3c12 t3c13 t3c14
+ tr_de_p tr_de_n tr_do_p tr_do_n ckd ckdb ib_sum0 ib_sum1 vdd_dfe vss rx_dfe
Cw_sep sep vss 5f $ wire from the core's edge to the even error slicer
Cw_sen sen vss 5f $ wire
Cw_sop sop vss 5f $ wire from the core's edge to the odd error slicer
Cw_son son vss 5f $ wire
Cw_t2e t2e vss 15f $ wire from the deserialiser to the core
Cw_t2eb t2eb vss 15f $ wire
Cw_t3e t3e vss 15f $ wire
Cw_t3eb t3eb vss 15f $ wire
Cw_t2o t2o vss 15f $ wire
Cw_t2ob t2ob vss 15f $ wire
Cw_t3o t3o vss 15f $ wire
Cw_t3ob t3ob vss 15f $ wire

* trim DACs
Xtrim_de ode6 ode5 ode4 ode3 ode2 ode1 ode0 tr_de_p tr_de_n ib_dac0 vdd_trim vss rx_trimdac
Xtrim_do odo6 odo5 odo4 odo3 odo2 odo1 odo0 tr_do_p tr_do_n ib_dac1 vdd_trim vss rx_trimdac
Xtrim_re ore6 ore5 ore4 ore3 ore2 ore1 ore0 tr_re_p tr_re_n ib_dac2 vdd_trim vss rx_trimdac
Xtrim_ro oro6 oro5 oro4 oro3 oro2 oro1 oro0 tr_ro_p tr_ro_n ib_dac3 vdd_trim vss rx_trimdac
Xtrim_ee oee6 oee5 oee4 oee3 oee2 oee1 oee0 tr_ee_p tr_ee_n ib_dac4 vdd_trim vss rx_trimdac
Xtrim_eo oeo6 oeo5 oeo4 oeo3 oeo2 oeo1 oeo0 tr_eo_p tr_eo_n ib_dac5 vdd_trim vss rx_trimdac

* slicers: error on the summers, edge on the VGA
Xsl_re sep sen tr_re_p tr_re_n ckr rq_e rqb_e rb_e rbb_e vdd_slicer vss rx_slicer
Xsl_ro sop son tr_ro_p tr_ro_n ckrb rq_o rqb_o rb_o rbb_o vdd_slicer vss rx_slicer
Xsl_ee vgap vgan tr_ee_p tr_ee_n cke eq_e eqb_e eb_e ebb_e vdd_slicer vss rx_slicer
Xsl_eo vgap vgan tr_eo_p tr_eo_n ckeb eq_o eqb_o eb_o ebb_o vdd_slicer vss rx_slicer
Cw_dbe db_e vss 10f $ wire from the core to the deserialiser
Cw_dbo db_o vss 10f $ wire
Cw_rbe rqb_e vss 10f $ wire to the scan mux
Cw_rbo rqb_o vss 10f $ wire
Cw_ebe eb_e vss 10f $ wire
Cw_ebo eb_o vss 10f $ wire

* interpolators and clock buffers: data, edge, error
Xpi_d ckip ckin ckqp ckqn pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdc9 pdc10 pdc11 pdc12 pdc13 pdc14 pdc15
+ pdsi pdsq pid_p pid_n ib_pi0 vdd_pi vss rx_pi
Xpi_e ckip ckin ckqp ckqn pec0 pec1 pec2 pec3 pec4 pec5 pec6 pec7 pec8 pec9 pec10 pec11 pec12 pec13 pec14 pec15
+ pesi pesq pie_p pie_n ib_pi1 vdd_pi vss rx_pi
Xpi_r ckip ckin ckqp ckqn prc0 prc1 prc2 prc3 prc4 prc5 prc6 prc7 prc8 prc9 prc10 prc11 prc12 prc13 prc14 prc15
+ prsi prsq pir_p pir_n ib_pi2 vdd_pi vss rx_pi
Xcb_d pid_p pid_n ckd ckdb ib_cb0 vdd_clock vss rx_clkbuf
Xcb_e pie_p pie_n cke ckeb ib_cb1 vdd_clock vss rx_clkbuf
Xcb_r pir_p pir_n ckr ckrb ib_cb2 vdd_clock vss rx_clkbuf
Cw_ckd ckd vss 20f $ wire to two slicers, three deserialisers and the divider
Cw_ckdb ckdb vss 20f $ wire
Cw_cke cke vss 10f $ wire
Cw_ckeb ckeb vss 10f $ wire
Cw_ckr ckr vss 10f $ wire
Cw_ckrb ckrb vss 10f $ wire

* dummy loads, so the edge and error clock buffers see the data clock's load
Xld_e cke ckeb vss rx_ckload
Xld_r ckr ckrb vss rx_ckload

* error retiming swap, set by the eye scanner
* The error slicers' latch outputs drive no tap, so the mux takes qb itself and
* stands in the place of the fan-out buffer, adding no stage to the error path.
Xmux rqb_e rqb_o rswap rm_e rm_o vdd_deser vss rx_scanmux
Cw_rme rm_e vss 3f $ wire, the mux sits at the deserialiser
Cw_rmo rm_o vss 3f $ wire

* deserialisers; the edge one takes the odd edge slicer on de
Xdes_d db_e db_o ckd ckdb ck4 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7
+ t2e t2eb t3e t3eb t2o t2ob t3o t3ob vdd_deser vss rx_deser
Xdes_r rm_e rm_o ckd ckdb ck4 qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7
+ nc_r_t2e nc_r_t2eb nc_r_t3e nc_r_t3eb nc_r_t2o nc_r_t2ob nc_r_t3o nc_r_t3ob vdd_deser vss rx_deser
Xdes_e eb_o eb_e ckd ckdb ck4 qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7
+ nc_e_t2e nc_e_t2eb nc_e_t3e nc_e_t3eb nc_e_t2o nc_e_t2ob nc_e_t3o nc_e_t3ob vdd_deser vss rx_deser
Cw_ck4 ck4 vss 15f $ wire to three deserialisers and the pin

* word clock
Xdiv ckd por_n ck4 ck8 vdd_div vss rx_clkdiv

.ends rx_lane
