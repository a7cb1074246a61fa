pi_step: interpolator, clock buffer and divider while the code steps across each quadrant and the wrap

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddp vddp 0 {vdd}
Vddc vddc 0 {vdd}

* bias from rx_bias; unused outputs sit at vdd
Vref vref 0 0.6
Xbias vref vdd vdd vdd ibp vdd vdd ibc vdd vdd vdd vdd vdd vdd vdd vdd vdd vss rx_bias
Vmp ibp ibp1 0
Vmc ibc ibc1 0

* quadrature 800 MHz clocks, 1.0 to 1.5 V, 100 ps edges, 50 ohm
* Every line starts at its 1.25 V midpoint so that the operating point is the
* balanced one and the clock buffer's coupling needs no long settling.
* The lines are B sources that fold time into one period. Each PWL corner is
* a breakpoint where ngspice cuts the step and then doubles it back, and with
* eight corners a period that cost about a fifth of the run's iterations.
Bip sip 0 V = pwl((time < 50p) ? time - 50p : time - 50p - 1.25n * floor((time - 50p) / 1.25n),
+ -50p, 1.25, 0, 1.5, 525p, 1.5, 625p, 1.0, 1150p, 1.0, 1250p, 1.5)
Bin sin 0 V = pwl((time < 50p) ? time - 50p : time - 50p - 1.25n * floor((time - 50p) / 1.25n),
+ -50p, 1.25, 0, 1.0, 525p, 1.0, 625p, 1.5, 1150p, 1.5, 1250p, 1.0)
Bqp sqp 0 V = pwl((time < 362.5p) ? time - 362.5p : time - 362.5p - 1.25n * floor((time - 362.5p) / 1.25n),
+ -362.5p, 1.25, -100p, 1.25, 0, 1.5, 525p, 1.5, 625p, 1.0, 1150p, 1.0, 1250p, 1.5)
Bqn sqn 0 V = pwl((time < 362.5p) ? time - 362.5p : time - 362.5p - 1.25n * floor((time - 362.5p) / 1.25n),
+ -362.5p, 1.25, -100p, 1.25, 0, 1.0, 525p, 1.0, 625p, 1.5, 1150p, 1.5, 1250p, 1.0)
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50

* code wires from the logic, 1 k and 50 ps edges; c0, c15, si and sq are the
* only wires that change at a quadrant boundary, so they are pulse sources that
* the control section sets to toggle or to hold
Vc0 sc0 0 pulse(0 0 0 50p 50p 1n 2n)
Vc15 sc15 0 pulse(0 0 0 50p 50p 1n 2n)
Vsi ssi 0 pulse(0 0 0 50p 50p 1n 2n)
Vsq ssq 0 pulse(0 0 0 50p 50p 1n 2n)
Vmid smid 0 0
Rc0 sc0 c0 1k
Rc15 sc15 c15 1k
Rsi ssi si 1k
Rsq ssq sq 1k
Rmid smid mid 1k
Cw_c0 c0 vss 5f $ wire
Cw_c15 c15 vss 5f $ wire
Cw_si si vss 5f $ wire
Cw_sq sq vss 5f $ wire
Cw_mid mid vss 70f $ wire, fourteen code wires

* device under test
Xpi ip in qp qn c0 mid mid mid mid mid mid mid mid mid mid mid mid mid mid c15 si sq
+ pip pin ibp1 vddp vss rx_pi
Cw_pip pip vss 10f $ wire to the clock buffer
Cw_pin pin vss 10f $ wire
Xcb pip pin ck ckb ibc1 vddc vss rx_clkbuf

* data clock load: two data slicers, the divider, wire, and the clock inputs of
* three deserialisers. Each deserialiser's clock input is its pair of local clock
* inverters (sizes as in rx_deser) with ten flip-flops and wire behind them; the
* whole blocks are in the clkbuf bench, and would triple this bench's run time.
Vsl slp 0 1.41
Vsn sln 0 1.40
Vtr trm 0 0.9
Xsle slp sln trm trm ck qe qeb qbe qbeb vdd vss rx_slicer
Xslo slp sln trm trm ckb qo qob qbo qbob vdd vss rx_slicer
Cw_qe qe vss 15f $ wire
Cw_qeb qeb vss 15f $ wire
Cw_qo qo vss 15f $ wire
Cw_qob qob vss 15f $ wire
Xd1 ck ckb d1l d1lb vdd vss deser_clock
Xd2 ck ckb d2l d2lb vdd vss deser_clock
Xd3 ck ckb d3l d3lb vdd vss deser_clock
Vpor spor 0 pwl(0 0 2n 0 2.1n {vdd})
Rpor spor por_n 50
Xdiv ck por_n ck4 ck8 vdd vss rx_clkdiv
Cw_ck ck vss 20f $ wire to two slicers, three deserialisers and the divider
Cw_ckb ckb vss 20f $ wire
Cw_ck4 ck4 vss 15f $ wire
Cw_ck8 ck8 vss 30f $ wire and the logic's clock root, estimate

.subckt deser_clock ck ckb ckl ckbl vdd vss
XMckn ckl ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMckp ckl ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcbn ckbl ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcbp ckbl ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cg_ckl ckl vss 40f $ ten flip-flops' clock gates, estimate
Cg_ckbl ckbl vss 40f $ ten flip-flops' clock gates, estimate
Cw_ckl ckl vss 6f $ wire
Cw_ckbl ckbl vss 6f $ wire
.ends deser_clock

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

* Each run holds the old code, then toggles between the old and the new code
* every 3 1/16 clocks, so the toggles walk across the output edge in steps of
* 1/16 clock, eight moments for each direction. The sign wire moves skew
* after the cell wire (negative: before it).
let ntog = 16
let tfirst = 6n
let hold = 3.0625 * tp
let tstop = tfirst + ntog * hold + 0.2n
let skews = vector(3)
let skews[0] = -150p
let skews[1] = 0
let skews[2] = 150p

let edge_move_max_ps = 0
let code_step_min_ps = 1000
let code_step_max_ps = 0
let divider_miscounts = 0
let runs = 0

let tr = 0
while tr < 4
  let sk = 0
  while sk < 3
    let tcell = tfirst
    let tsign = tfirst + skews[sk]
    let pw = hold - 50p
    let per = 2 * hold

* levels: c1 to c14, then start and end of c0, c15, si and sq
    let lmid = vddv
    let a0 = vddv
    let b0 = vddv
    let a15 = 0
    let b15 = vddv
    let ai = 0
    let bi = vddv
    let aq = 0
    let bq = 0
    if tr = 1
      let lmid = 0
      let a0 = vddv
      let b0 = 0
      let a15 = 0
      let b15 = 0
      let ai = vddv
      let bi = vddv
      let aq = 0
      let bq = vddv
    end
    if tr = 2
      let lmid = vddv
      let a0 = vddv
      let b0 = vddv
      let a15 = 0
      let b15 = vddv
      let ai = vddv
      let bi = 0
      let aq = vddv
      let bq = vddv
    end
    if tr = 3
      let lmid = 0
      let a0 = vddv
      let b0 = 0
      let a15 = 0
      let b15 = 0
      let ai = 0
      let bi = 0
      let aq = vddv
      let bq = 0
    end
    let tc0 = tcell
    let tc15 = tcell
    let tsi = tsign
    let tsq = tsign
    alter vmid dc = $&lmid
    alter @vc0[pulse] = [ $&a0 $&b0 $&tc0 50p 50p $&pw $&per ]
    alter @vc15[pulse] = [ $&a15 $&b15 $&tc15 50p 50p $&pw $&per ]
    alter @vsi[pulse] = [ $&ai $&bi $&tsi 50p 50p $&pw $&per ]
    alter @vsq[pulse] = [ $&aq $&bq $&tsq 50p 50p $&pw $&per ]
    tran 20p $&tstop 0

* edges around each toggle: the last one before it is the old code's, the
* third after that is the new code's, and the two between must lie on one of them
    let k = 0
    while k < ntog
      let tk = tfirst + k * hold
      let tw = tk - 1.5 * tp
      meas tran e0a when v(ck)=$&half rise=1 from=$&tw
      meas tran e0b when v(ck)=$&half rise=2 from=$&tw
      let e0 = e0a
      if e0b < tk
        let e0 = e0b
      end
      let tw = e0 + tp / 2
      meas tran e1 when v(ck)=$&half rise=1 from=$&tw
      meas tran e2 when v(ck)=$&half rise=2 from=$&tw
      meas tran e3 when v(ck)=$&half rise=3 from=$&tw
      let m = 1
      while m < 3
        let em = e1
        if m = 2
          let em = e2
        end
        let dold = abs(em - e0 - m * tp)
        let dnew = abs(em - e3 + (3 - m) * tp)
        let dmin = dold
        if dnew < dold
          let dmin = dnew
        end
        if dmin * 1e12 > edge_move_max_ps
          let edge_move_max_ps = dmin * 1e12
        end
        let m = m + 1
      end
      let cs = abs(e3 - e0 - 3 * tp)
      if cs < code_step_min_ps * 1e-12
        let code_step_min_ps = cs * 1e12
      end
      if cs > code_step_max_ps * 1e-12
        let code_step_max_ps = cs * 1e12
      end
      let k = k + 1
    end

* word clock: every ck8 period must be eight data clocks
    let nw = floor((tstop - 4n) / (8 * tp))
    let w = 1
    meas tran wprev when v(ck8)=$&half rise=1 from=4n
    while w < nw
      let wn = w + 1
      meas tran wnext when v(ck8)=$&half rise=$&wn from=4n
      if abs(wnext - wprev - 8 * tp) > tp / 2
        let divider_miscounts = divider_miscounts + 1
      end
      let wprev = wnext
      let w = w + 1
    end

    let runs = runs + 1
    destroy
    setplot const
    let sk = sk + 1
  end
  let tr = tr + 1
end

print edge_move_max_ps
print divider_miscounts
print code_step_min_ps
print code_step_max_ps
print runs
.endc
.end
