"""Deck text for the lane bench: code wires, bench sources and the block measurement decks."""

import os
from dataclasses import dataclass, field

UI_PS = 625.0
CLOCK_PERIOD_PS = 2 * UI_PS
SLICERS = ("de", "do", "re", "ro", "ee", "eo")

# largest internal step of the lane transient; the truncation-error control takes smaller ones at edges
TRAN_STEP_PS = 10

# The lane's supply net must not be called vdd: on an instance line of more than about a hundred
# nodes, ngspice takes a node named like a parameter (vdd is one) for that parameter.
LANE_SUPPLY = "avdd"


@dataclass
class Codes:
    """Every code that the logic sets, as integers."""
    gain: int = 8
    taps: tuple = (0, 0, 0)
    offsets: dict = field(default_factory=lambda: {name: 0 for name in SLICERS})
    pi_data: int = 0
    pi_edge: int = 16
    pi_error: int = 0
    mute: int = 0
    rswap: int = 0


# code wires

def tap_pins(tap):
    """A tap's sign pin then its 15 unit-cell pins, as rx_summer and rx_lane order them."""
    return [f"t{tap}s"] + [f"t{tap}c{i}" for i in range(15)]


def gain_wires(code):
    if not 0 <= code <= 15:
        raise ValueError(f"gain code {code} outside 0..15")
    return [int(i < code) for i in range(15)]


def tap_wires(code):
    """Sign wire then 15 unit cells."""
    if not -15 <= code <= 15:
        raise ValueError(f"tap code {code} outside -15..15")
    return [int(code < 0)] + [int(i < abs(code)) for i in range(15)]


def offset_wires(code):
    """code6 (sign) down to code0."""
    if not -63 <= code <= 63:
        raise ValueError(f"offset code {code} outside -63..63")
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]


def pi_wires(code):
    """Cells c0..c15 then si, sq; cells on Q fill from c0."""
    code %= 64
    quadrant, step = divmod(code, 16)
    on_q = step if quadrant % 2 == 0 else 16 - step
    cells = [int(j < on_q) for j in range(16)]
    return cells + [int(quadrant in (1, 2)), int(quadrant in (2, 3))]


def lane_pins():
    """rx_lane's ports in order, named as the bench names its nets."""
    pins = "padp padn vref por_n ckip ckin ckqp ckqn mute rswap".split()
    pins += [f"g{i}" for i in range(15)]
    for tap in (1, 2, 3):
        pins += tap_pins(tap)
    for name in SLICERS:
        pins += [f"o{name}{bit}" for bit in range(6, -1, -1)]
    for pi in ("pd", "pe", "pr"):
        pins += [f"{pi}c{j}" for j in range(16)] + [f"{pi}si", f"{pi}sq"]
    pins += ["ck4", "ck8"]
    for byte in ("qd", "qe", "qr"):
        pins += [f"{byte}{k}" for k in range(8)]
    return pins + [LANE_SUPPLY, "0"]


def code_levels(codes):
    """Net name to logic level for every digital pin of the lane."""
    levels = {"mute": codes.mute, "rswap": codes.rswap}
    levels.update({f"g{i}": w for i, w in enumerate(gain_wires(codes.gain))})
    for tap, code in zip((1, 2, 3), codes.taps):
        levels.update(zip(tap_pins(tap), tap_wires(code)))
    for name in SLICERS:
        wires = offset_wires(codes.offsets[name])
        levels.update({f"o{name}{6 - i}": w for i, w in enumerate(wires)})
    for pi, code in (("pd", codes.pi_data), ("pe", codes.pi_edge), ("pr", codes.pi_error)):
        wires = pi_wires(code)
        levels.update({f"{pi}c{j}": w for j, w in enumerate(wires[:16])})
        levels[f"{pi}si"], levels[f"{pi}sq"] = wires[16], wires[17]
    return levels


def pin_sources(levels):
    """Bench levels at the IP's digital pins; the name keeps the net so alter can reach it."""
    return "\n".join(f"Vpin_{net} {net} 0 dc {{{'vdd' if level else '0'}}}"
                     for net, level in sorted(levels.items()))


def lane_instance():
    return "Xlane " + " ".join(lane_pins()) + " rx_lane"


def supplies(por_release_ps=None, node="vdd"):
    """Supply, reference and the power-on pin, held low until por_release_ps when given."""
    lines = [f"Vdd {node} 0 dc {{vdd}}", "Vref vref 0 dc 0.6"]
    if por_release_ps is None:
        lines.append("Vpor por_n 0 dc {vdd}")
    else:
        start = por_release_ps * 1e-12
        lines.append(f"Vpor por_n 0 pwl(0 0 {start:.4e} 0 {start + 100e-12:.4e} {{vdd}})")
    return "\n".join(lines)


# measurement decks

SUMMER_CODE_PINS = tap_pins(1) + tap_pins(2) + tap_pins(3)


def summer_instance(name, inputs, outputs, decisions, ibias):
    """rx_summer with its taps wired to the bench's code pins t1s, t1c0 and so on."""
    pins = [*inputs, *outputs, *SUMMER_CODE_PINS, *decisions, ibias, "vdd", "0"]
    return f"X{name} " + " ".join(pins) + " rx_summer"


def ac_deck(codes, vdd, out_file):
    """The analog path (termination, VGA, both summers, six slicers as load) with the clocks low and the
    tap decisions held; pads driven differentially through 50 ohm a side; one AC run a gain code.

    The clocked blocks stay out of this deck: their latches and flip-flops give the whole lane no
    unique operating point to linearise about.
    """
    levels = code_levels(codes)
    levels = {net: level for net, level in levels.items() if net[0] in "gmt"}
    alters = []
    for gain in range(16):
        wires = gain_wires(gain)
        step = [f"alter Vpin_g{i} dc = {vdd if w else 0}" for i, w in enumerate(wires)]
        alters.append("\n".join(step) + f"\nac dec 25 1e7 3e10\nwrdata {out_file}.g{gain} "
                      "v(padp) v(padn) v(srcp) v(srcn) v(vgap) v(vgan) v(sep) v(sen) v(sop) v(son)")
    slicers = [("de", "sep", "sen"), ("re", "sep", "sen"), ("do", "sop", "son"), ("ro", "sop", "son"),
               ("ee", "vgap", "vgan"), ("eo", "vgap", "vgan")]
    lines = [
        bias_instance({"ib_vga": "ib_vga", "ib_sum0": "ib_sum0", "ib_sum1": "ib_sum1"}
                      | {f"ib_dac{i}": f"ib_dac{i}" for i in range(6)}),
        "Xfront padp padn inp inn cm vdd 0 rx_frontend",
        "Xvga inp inn cm vgap vgan " + " ".join(f"g{i}" for i in range(15)) + " mute ib_vga vdd 0 rx_vga",
        summer_instance("sum_e", ["vgap", "vgan"], ["sep", "sen"], ["d1p", "d1n", "d2p", "d2n", "d3p", "d3n"],
                        "ib_sum0"),
        summer_instance("sum_o", ["vgap", "vgan"], ["sop", "son"], ["d1p", "d1n", "d2p", "d2n", "d3p", "d3n"],
                        "ib_sum1"),
    ]
    for index, (name, p, n) in enumerate(slicers):
        lines.append(f"Xtrim_{name} 0 0 0 0 0 0 0 tr_{name}_p tr_{name}_n ib_dac{index} vdd 0 rx_trimdac")
        lines.append(f"Xsl_{name} {p} {n} tr_{name}_p tr_{name}_n 0 q_{name} qb_{name} b_{name} bb_{name} "
                     "vdd 0 rx_slicer")
    lines += [
        "Cw_vgap vgap 0 25f", "Cw_vgan vgan 0 25f",
        "Cw_sep sep 0 10f", "Cw_sen sen 0 10f", "Cw_sop sop 0 10f", "Cw_son son 0 10f",
        supplies(), pin_sources(levels),
        "Vpin_d1p d1p 0 dc {vdd}", "Vpin_d1n d1n 0 dc 0", "Vpin_d2p d2p 0 dc {vdd}",
        "Vpin_d2n d2n 0 dc 0", "Vpin_d3p d3p 0 dc {vdd}", "Vpin_d3n d3n 0 dc 0",
        "Vsp srcp_dc 0 dc 1.2 ac 0.5", "Vsn srcn_dc 0 dc 1.2 ac -0.5",
        "Rsp srcp_dc srcp 0.001", "Rsn srcn_dc srcn 0.001",
        "Rdp srcp padp 50", "Rdn srcn padn 50",
    ]
    return "\n".join(lines) + "\n.control\n" + "\n".join(alters) + "\n.endc\n"


def tap_dc_deck(vdd):
    """One summer with its two slicers as load; every tap code with the decision at 1 and at 0."""
    decisions = ["d1p", "d1n", "d2p", "d2n", "d3p", "d3n"]
    sources = [f"Vpin_{p} {p} 0 dc 0" for p in SUMMER_CODE_PINS + decisions]
    body = [
        bias_instance({"ib_sum0": "ib"}),
        summer_instance("sum", ["vinp", "vinn"], ["sp", "sn"], decisions, "ib"),
        "Xload1 sp sn 0 0 0 q1 qb1 b1 bb1 vdd 0 rx_slicer",
        "Xload2 sp sn 0 0 0 q2 qb2 b2 bb2 vdd 0 rx_slicer",
        supplies(), "\n".join(sources),
        "Vinp vinp 0 dc 1.4", "Vinn vinn 0 dc 1.4",
    ]
    control = []
    for tap in (1, 2, 3):
        for code in range(-15, 16):
            for name, w in zip(tap_pins(tap), tap_wires(code)):
                control.append(f"alter Vpin_{name} dc = {vdd if w else 0}")
            for level in (1, 0):
                control.append(f"alter Vpin_d{tap}p dc = {vdd if level else 0}")
                control.append(f"alter Vpin_d{tap}n dc = {0 if level else vdd}")
                control.append("op")
                control.append("let delta = v(sp) - v(sn)")
                control.append('echo "tapdc $&delta"')
        for name in tap_pins(tap):
            control.append(f"alter Vpin_{name} dc = 0")
        control.append(f"alter Vpin_d{tap}p dc = 0")
        control.append(f"alter Vpin_d{tap}n dc = 0")
    return "\n".join(body) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def bias_instance(taps):
    """rx_bias with the named outputs wired and the rest left to their own diode loads."""
    names = ["ib_vga", "ib_sum0", "ib_sum1", "ib_pi0", "ib_pi1", "ib_pi2", "ib_cb0", "ib_cb1", "ib_cb2"]
    names += [f"ib_dac{i}" for i in range(6)]
    nets = [taps.get(name, f"nc_{name}") for name in names]
    return "Xbias vref " + " ".join(nets) + " vdd 0 rx_bias"


def pi_deck(clock_text, vdd, out_prefix):
    """One interpolator and clock buffer with two slicers and the estimated deserialiser load; a short run a code."""
    code_pins = [f"c{j}" for j in range(16)] + ["si", "sq"]
    lines = [
        bias_instance({"ib_pi0": "ib_pi", "ib_cb0": "ib_cb"}),
        "Xpi ckip ckin ckqp ckqn " + " ".join(code_pins) + " pp pn ib_pi vdd 0 rx_pi",
        "Xcb pp pn ck ckb ib_cb vdd 0 rx_clkbuf",
        "Xload_e sl_p sl_n 0 0 ck q1 qb1 b1 bb1 vdd 0 rx_slicer",
        "Xload_o sl_p sl_n 0 0 ckb q2 qb2 b2 bb2 vdd 0 rx_slicer",
        "Vsl_p sl_p 0 dc 1.4", "Vsl_n sl_n 0 dc 1.4",
        "Cdes_ck ck 0 80f $ three deserialisers, the divider and wire, estimated",
        "Cdes_ckb ckb 0 80f $ estimated as above",
        supplies(), clock_text,
    ] + [f"Vpin_{p} {p} 0 dc 0" for p in code_pins]
    control = []
    for code in range(64):
        for pin, w in zip(code_pins, pi_wires(code)):
            control.append(f"alter Vpin_{pin} dc = {vdd if w else 0}")
        control.append(f"tran {TRAN_STEP_PS}p 3.2n")
        control.append(f"wrdata {out_prefix}{code} v(ck)")
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def aperture_deck(clock_text, vdd, step_ps, out_file):
    """One slicer behind its clock buffer; the input steps from -20 to +20 mV at tstep, moved by alterparam."""
    lines = [
        bias_instance({"ib_cb0": "ib_cb", "ib_dac0": "ib_dac"}),
        "Xcb ckip ckin ck ckb ib_cb vdd 0 rx_clkbuf",
        "Xtrim 0 0 0 0 0 0 0 trp trn ib_dac vdd 0 rx_trimdac",
        "Xsl inp inn trp trn ck q qb b bb vdd 0 rx_slicer",
        "Xdummy inp inn trp trn ckb q2 qb2 b2 bb2 vdd 0 rx_slicer",
        f".param tstep={step_ps[0]}p",
        "Vinp inp_s 0 pwl(0 1.39 {tstep} 1.39 {tstep+5p} 1.41)",
        "Vinn inn_s 0 pwl(0 1.41 {tstep} 1.41 {tstep+5p} 1.39)",
        "Rinp inp_s inp 50", "Rinn inn_s inn 50",
        supplies(), clock_text,
    ]
    control = []
    for index, step in enumerate(step_ps):
        control += [f"alterparam tstep={step}p", "reset", "tran 5p 5n",
                    f"wrdata {out_file}{index} v(ck) v(q)"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def tap_step_deck(clock_text, vdd, flips, out_file):
    """Both data slicers, the data deserialiser and the odd summer; one slicer input flips once, one tap enabled.

    flips gives (slicer, time_ps, tap) for each run: the slicer whose input changes sign and the tap that is
    enabled at code 15 on the odd summer, so the odd summer's output steps once.
    """
    lines = [
        bias_instance({"ib_sum1": "ib_sum", "ib_cb0": "ib_cb", "ib_dac0": "ib_dac0", "ib_dac1": "ib_dac1"}),
        "Xcb ckip ckin ck ckb ib_cb vdd 0 rx_clkbuf",
        "Xtrim_e 0 0 0 0 0 0 0 tep ten ib_dac0 vdd 0 rx_trimdac",
        "Xtrim_o 0 0 0 0 0 0 0 top ton ib_dac1 vdd 0 rx_trimdac",
        "Xsl_e ep en tep ten ck dq_e dqb_e db_e dbb_e vdd 0 rx_slicer",
        "Xsl_o op on top ton ckb dq_o dqb_o db_o dbb_o vdd 0 rx_slicer",
        "Xdes db_e db_o ck ckb ck4 q0 q1 q2 q3 q4 q5 q6 q7 t2e t2eb t3e t3eb t2o t2ob t3o t3ob vdd 0 rx_deser",
        "Xdiv ck vdd ck4 ck8 vdd 0 rx_clkdiv",
        summer_instance("sum", ["vinp", "vinn"], ["sp", "sn"], ["dq_e", "dqb_e", "t2o", "t2ob", "t3o", "t3ob"],
                        "ib_sum"),
        "Xload1 sp sn 0 0 0 l1 lb1 lbb1 lbbb1 vdd 0 rx_slicer",
        "Xload2 sp sn 0 0 0 l2 lb2 lbb2 lbbb2 vdd 0 rx_slicer",
        "Vinp vinp 0 dc 1.4", "Vinn vinn 0 dc 1.4",
        ".param te=1u to=1u",
        "Vep ep 0 pwl(0 1.38 {te} 1.38 {te+20p} 1.42)",
        "Ven en 0 pwl(0 1.42 {te} 1.42 {te+20p} 1.38)",
        "Vop op 0 pwl(0 1.38 {to} 1.38 {to+20p} 1.42)",
        "Von on 0 pwl(0 1.42 {to} 1.42 {to+20p} 1.38)",
        supplies(), clock_text,
    ] + [f"Vpin_{p} {p} 0 dc 0" for p in SUMMER_CODE_PINS]
    control = []
    for index, (slicer, time_ps, tap) in enumerate(flips):
        # reset reloads the netlist, so the code wires are altered after it
        control += [f"alterparam te={time_ps if slicer == 'e' else 1e6}p",
                    f"alterparam to={time_ps if slicer == 'o' else 1e6}p", "reset"]
        for pin in SUMMER_CODE_PINS:
            on = pin.startswith(f"t{tap}c")
            control.append(f"alter Vpin_{pin} dc = {vdd if on else 0}")
        control += [f"tran 5p {(time_ps + 2500) * 1e-3:.3f}n",
                    f"wrdata {out_file}{index} v(ck) v(ckb) v(sp) v(sn)"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def calibration_deck(codes, clock_text, out_file):
    """The whole lane with the data still and every clock running: clock delays at the slicers."""
    return f"""
{lane_instance()}
{supplies(node=LANE_SUPPLY)}
{pin_sources(code_levels(codes))}
{clock_text}
Vtxp txp 0 dc 1.2
Vtxn txn 0 dc 1.2
Rtxp txp padp 50
Rtxn txn padn 50
.control
tran {TRAN_STEP_PS}p 6n
wrdata {out_file} v(xlane.ckd) v(xlane.ckdb) v(xlane.cke) v(xlane.ckeb) v(xlane.ckr) v(xlane.ckrb)
.endc
"""


LANE_ANALOG = ["xlane.sep", "xlane.sen", "xlane.sop", "xlane.son", "xlane.vgap", "xlane.vgan",
               "xlane.ckd", "xlane.ckdb", "xlane.cke", "xlane.ckeb", "xlane.ckr", "xlane.ckrb"]
LANE_DIGITAL = (["ck4", "ck8"] + [f"qd{k}" for k in range(8)] + [f"qe{k}" for k in range(8)]
                + [f"qr{k}" for k in range(8)]
                + [f"xlane.{q}" for q in ("dq_e", "dq_o", "rq_e", "rq_o", "eq_e", "eq_o")])


def lane_deck(codes, driver_text, clock_text, root, por_release_ps, stop_ps, out_file):
    """Bench driver, channel, pads and the whole lane from power-on; PRBS through to the bytes."""
    saves = " ".join(f"v({n})" for n in LANE_ANALOG + LANE_DIGITAL)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("lane deck: PDK_ROOT is not set, so the logic's clock buffers have no netlist")

    # The logic's clock roots: route, first clock buffer and the next level of its tree, estimated.
    # The buffers have their own supply, so the IP's energy leaves them out.
    clock_roots = ["Vlogic vlogic 0 dc {vdd}"]
    for pin, buffer, tree_ff in (("ck8", "clkbuf_16", 150), ("ck4", "clkbuf_8", 60)):
        clock_roots += [f"Cw_{pin} {pin} 0 25f",
                        f"X{pin}_root {pin} 0 0 vlogic vlogic {pin}_tree sky130_fd_sc_hd__{buffer}",
                        f"C{pin}_tree {pin}_tree 0 {tree_ff}f"]
    clock_roots = "\n".join(clock_roots)
    return f"""
.include {root}/channel/backplane.param
.include {root}/channel/backplane.spice
.include {kit}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
{driver_text}
Xchp txp padp backplane
Xchn txn padn backplane
{lane_instance()}
{clock_roots}
{supplies(por_release_ps, node=LANE_SUPPLY)}
{pin_sources(code_levels(codes))}
{clock_text}
.control
save {saves} i(Vdd)
tran {TRAN_STEP_PS}p {stop_ps * 1e-3:.3f}n
wrdata {out_file} {saves} i(Vdd)
.endc
"""
