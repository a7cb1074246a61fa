"""Deck text for the lane bench: code wires, bench sources and the block measurement decks."""

import os
import re
from dataclasses import dataclass, field

import numpy as np

UI_PS = 625.0
CLOCK_PERIOD_PS = 2 * UI_PS
SLICERS = ("de", "do", "re", "ro", "ee", "eo")

# largest internal step of the measurement decks; the truncation-error control takes smaller ones at edges
TRAN_STEP_PS = 10

# The lane's supply net must not be called vdd: on an instance line of more than about a hundred
# nodes, ngspice takes a node named like a parameter (vdd is one) for that parameter.
LANE_SUPPLY = "avdd"
# rx_lane's supply pins in order, one for each group of blocks
LANE_DOMAINS = ("bias", "front", "vga", "dfe", "slicer", "trim", "pi", "clock", "deser", "div")
DOMAIN_CURRENTS = [f"i(vi_{domain})" for domain in LANE_DOMAINS]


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
    """A tap's sign pin then its 15 unit-cell pins, as rx_dfe and rx_lane order them."""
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
    return pins + [f"{LANE_SUPPLY}_{domain}" for domain in LANE_DOMAINS] + ["0"]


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


def summer_load_ohm(path=os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                      "blocks", "rx_dfe.spice")):
    """The core summer's load resistor in ohms, as its comment in the schematic states it."""
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", "rx_dfe_summer"]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and line.startswith("XR") and words[1:3] == ["vdd", "outp"]:
                found = re.search(r"\$\s*(\d+(?:\.\d+)?) ohm", line)
                if found:
                    return float(found.group(1))
                raise ValueError(f"{path}: the summer load line states no value in ohms: {line.strip()}")
    raise ValueError(f"{path}: no load resistor from vdd to outp in rx_dfe_summer")


# summer output resistance, the source of every slicer input in the lane
SUMMER_OHM = summer_load_ohm()

# VGA gain codes measured at the corner and away from it; the model interpolates the rest
CORNER_GAINS = (0, 3, 6, 9, 12, 15)
GRID_GAINS = (0, 6, 9, 15)
MUTE_GAIN = 9

# trim codes whose threshold shift the model interpolates, with code 0 as reference
TRIM_CODES = (-32, -8, 0, 8, 32)

# The threshold search spans +-250 mV at the corner and 3 mV and 20 % either side of that elsewhere.
# Behind the core's 560 ohm the trim step grows by more than 14 % from 125 to -40 C at ss_hot.
TRIM_CORNER_SPAN_MV = 250.0
TRIM_GRID_SPAN = (3.0, 0.2)

AC_NODES = ["padp", "padn", "srcp", "srcn", "vgap", "vgan", "sep", "sen", "sop", "son"]


class Pins:
    """Bench levels at a deck's digital pins and the control lines that change them.

    Every pin is a DC source named after its net, so alter can reach it, and a high pin sits at
    the supply in force. point() moves the deck to another supply and temperature, and keeps the
    high pins on the new supply.
    """

    def __init__(self, levels):
        self.levels = dict(levels)
        self.vdd = None

    def sources(self):
        return pin_sources(self.levels)

    def point(self, vdd, temp):
        self.vdd = vdd
        return [f"option temp={temp:g}", f"alter Vdd dc = {vdd:g}"] + [
            f"alter Vpin_{net} dc = {vdd:g}" for net, level in sorted(self.levels.items()) if level]

    def set(self, changes):
        lines = []
        for net, level in changes.items():
            if net not in self.levels:
                raise KeyError(f"deck has no pin {net}")
            if self.levels[net] != level:
                lines.append(f"alter Vpin_{net} dc = {self.vdd if level else 0:g}")
                self.levels[net] = level
        return lines


class Schedule:
    """Levels of a deck's sources over one transient, written as PWL sources.

    A logic source holds 0 or 1 and sits at the supply in force when high; an analog source holds
    volts about a base that each point gives. A PWL level cannot follow the vdd parameter once the
    deck is read, so alters() rewrites every source's corners for each supply.
    """

    def __init__(self, logic, analog=None, edge_ps=50.0):
        self.analog = set(analog or {})
        self.changes = {net: [(0.0, level, 0.0)] for net, level in {**logic, **(analog or {})}.items()}
        self.edge_ps = edge_ps

    def set(self, time_ps, levels, edge_ps=None):
        edge_ps = self.edge_ps if edge_ps is None else edge_ps
        for net, level in levels.items():
            if net not in self.changes:
                raise KeyError(f"deck has no source on {net}")
            last_ps, last, last_edge = self.changes[net][-1]
            if level == last:
                continue
            if time_ps < last_ps + last_edge:
                raise ValueError(f"{net} changes at {time_ps:.0f} ps, within its edge from {last_ps:.0f} ps")
            self.changes[net].append((time_ps, level, edge_ps))

    def level(self, net, time_ps):
        """Level of a source once the edges that start by time_ps have ended."""
        return [level for start, level, _ in self.changes[net] if start <= time_ps][-1]

    def sources(self):
        return [f"Vpin_{net} {net} 0 pwl(0 0 1 0)" for net in sorted(self.changes)]

    def corners(self, net, vdd, base=0.0):
        """(time_ps, volts) corners of one source."""
        scale, offset = (1.0, base) if net in self.analog else (vdd, 0.0)
        changes = self.changes[net]
        points = [(0.0, offset + scale * changes[0][1])]
        for (time_ps, level, edge_ps), (_, before, _) in zip(changes[1:], changes):
            points += [(time_ps, offset + scale * before), (time_ps + edge_ps, offset + scale * level)]
        return points

    def alters(self, vdd, bases=None):
        """Control lines that rewrite every source for supply vdd; bases gives the analog ones' levels."""
        bases = bases or {}
        missing = self.analog - set(bases)
        if missing:
            raise KeyError(f"no base level for {sorted(missing)}")
        lines = ["setplot const"]
        for net in sorted(self.changes):
            flat = " ".join(f"{t * 1e-12:.6e} {v:.6f}" for t, v in self.corners(net, vdd, bases.get(net, 0.0)))
            lines += [f"compose pwl_{net} values {flat}", f"alter @vpin_{net}[pwl] = pwl_{net}"]
        return lines


def gain_levels(code):
    return {f"g{i}": w for i, w in enumerate(gain_wires(code))}


def tap_levels(tap, code):
    return dict(zip(tap_pins(tap), tap_wires(code)))


def decision_levels(tap, level):
    return {f"d{tap}p": level, f"d{tap}n": 1 - level}


def offset_levels(prefix, code):
    return {f"{prefix}{6 - i}": w for i, w in enumerate(offset_wires(code))}


def pi_levels(prefix, code):
    wires = pi_wires(code)
    levels = {f"{prefix}c{j}": w for j, w in enumerate(wires[:16])}
    levels[f"{prefix}si"], levels[f"{prefix}sq"] = wires[16], wires[17]
    return levels


def dfe_instance(decisions, trims, clocks=("0", "0"), outputs=("db_e", "dbb_e", "db_o", "dbb_o")):
    """rx_dfe on the VGA outputs and the bench's code pins; decisions are the even and odd halves'
    tap-2 and tap-3 pairs, trims the even and odd data slicers' trim pairs."""
    pins = ["vgap", "vgan", "sep", "sen", "sop", "son", *outputs, *decisions, *SUMMER_CODE_PINS,
            *trims, *clocks, "ib_sum0", "ib_sum1", "vdd", "0"]
    return "Xdfe " + " ".join(pins) + " rx_dfe"


def bias_instance(taps, name="Xbias"):
    """rx_bias with the named outputs wired and the rest left to their own diode loads.

    Every output is the same 25 uA mirror, so a deck may take any of them for any block.
    """
    names = ["ib_vga", "ib_sum0", "ib_sum1", "ib_pi0", "ib_pi1", "ib_pi2", "ib_cb0", "ib_cb1", "ib_cb2"]
    names += [f"ib_dac{i}" for i in range(6)]
    nets = [taps.get(name_, f"nc_{name[1:]}_{name_}") for name_ in names]
    return f"{name} vref " + " ".join(nets) + " vdd 0 rx_bias"


def echo(tag, *values):
    """Control lines that print tag and values (vector names) on one log line."""
    lets = [f"let echo_{i} = {value}" for i, value in enumerate(values)]
    return lets + [f'echo "{tag} ' + " ".join(f"$&echo_{i}" for i in range(len(values))) + '"']


def ac_deck(points, out_prefix):
    """The analog path (termination, VGA, the DFE core, four more slicers as load) with the clocks low
    and the tap decisions held; pads driven differentially through 50 ohm a side; one AC run a gain code.

    The first point gets CORNER_GAINS and the muted VGA at MUTE_GAIN, the others GRID_GAINS. Each
    point prints the common modes at the VGA and summer outputs from its operating point. The clocked
    blocks stay out of this deck: their latches and flip-flops give the whole lane no unique operating
    point to linearise about. The load slicers share one trim DAC at code zero, which holds their trim
    gates at the level the lane's DACs give them. The tap-1 decisions are the data slicers' latches
    inside the core, which an operating point leaves balanced at mid-rail with gain, so they are held
    through 100 ohm by their inner names.
    """
    pins = Pins({**gain_levels(MUTE_GAIN), "mute": 0,
                 **{pin: 0 for pin in SUMMER_CODE_PINS},
                 **decision_levels(2, 1), **decision_levels(3, 1)})
    lines = [
        bias_instance({"ib_vga": "ib_vga", "ib_sum0": "ib_sum0", "ib_sum1": "ib_sum1", "ib_dac0": "ib_dac0"}),
        "Xfront padp padn inp inn cm vdd 0 rx_frontend",
        "Xvga inp inn cm vgap vgan " + " ".join(f"g{i}" for i in range(15)) + " mute ib_vga vdd 0 rx_vga",
        dfe_instance(["d2p", "d2n", "d3p", "d3n"] * 2, ["trp", "trn"] * 2),
        "Xtrim 0 0 0 0 0 0 0 trp trn ib_dac0 vdd 0 rx_trimdac",
    ]
    for name, p, n in (("re", "sep", "sen"), ("ro", "sop", "son"), ("ee", "vgap", "vgan"), ("eo", "vgap", "vgan")):
        lines.append(f"Xsl_{name} {p} {n} trp trn 0 q_{name} qb_{name} b_{name} bb_{name} vdd 0 rx_slicer")
    lines += [
        "Cw_vgap vgap 0 15f", "Cw_vgan vgan 0 15f",
        "Cw_sep sep 0 5f", "Cw_sen sen 0 5f", "Cw_sop sop 0 5f", "Cw_son son 0 5f",
        supplies(), pins.sources(),
        "Vsp srcp_dc 0 dc 1.2 ac 0.5", "Vsn srcn_dc 0 dc 1.2 ac -0.5",
        "Rsp srcp_dc srcp 0.001", "Rsn srcn_dc srcn 0.001",
        "Rdp srcp padp 50", "Rdn srcn padn 50",
        "Rhold_qe xdfe.dq_e vdd 100", "Rhold_qbe xdfe.dqb_e 0 100",
        "Rhold_qo xdfe.dq_o vdd 100", "Rhold_qbo xdfe.dqb_o 0 100",
    ]
    control = []
    saves = " ".join(f"v({node})" for node in AC_NODES)
    for index, (vdd, temp) in enumerate(points):
        control += pins.point(vdd, temp)
        control += ["op"] + echo(f"accm {index}", "(v(vgap) + v(vgan)) / 2", "(v(sep) + v(sen)) / 2",
                                 "(v(sop) + v(son)) / 2")
        for gain in CORNER_GAINS if index == 0 else GRID_GAINS:
            control += pins.set(gain_levels(gain))
            control += ["ac dec 10 1e7 3e10", f"wrdata {out_prefix}.p{index}.g{gain} {saves}"]
        if index == 0:
            control += pins.set({**gain_levels(MUTE_GAIN), "mute": 1})
            control += ["ac dec 10 1e7 3e10", f"wrdata {out_prefix}.p0.mute {saves}"]
            control += pins.set({"mute": 0})
    return "\n".join(lines) + "\n.options noopiter\n.control\n" + "\n".join(control) + "\n.endc\n"


def error_slicer_loads():
    """The error slicers on the summer outputs with their trims at code zero and their clocks low,
    and the wires from the core's edge, as rx_lane loads the core."""
    return "\n".join([
        "Xtrim_r 0 0 0 0 0 0 0 tr_r_p tr_r_n ib_dac5 vdd 0 rx_trimdac",
        "Xsl_re sep sen tr_r_p tr_r_n 0 rq_e rqb_e rb_e rbb_e vdd 0 rx_slicer",
        "Xsl_ro sop son tr_r_p tr_r_n 0 rq_o rqb_o rb_o rbb_o vdd 0 rx_slicer",
        "Cw_sep sep 0 5f", "Cw_sen sen 0 5f", "Cw_sop sop 0 5f", "Cw_son son 0 5f",
        "Cw_dbe db_e 0 10f", "Cw_dbo db_o 0 10f",
    ])


def core_clock_load(ck, ckb):
    """What the data clock buffer drives in the lane besides the core's own data slicers: the
    deserialisers' and the divider's clock pins (rx_ckload stands for them in the lane too) and the wire."""
    return "\n".join([f"Xld {ck} {ckb} 0 rx_ckload",
                      f"Cw_{ck} {ck} 0 20f $ wire to two slicers, three deserialisers and the divider, as in rx_lane",
                      f"Cw_{ckb} {ckb} 0 20f"])


def core_bench(pins):
    """The DFE core with its bias, data-slicer trims at code zero and the lane's error slicers as load,
    clocked on ckd and ckdb; pins gives the levels of the code and decision pins held by sources."""
    return "\n".join([
        bias_instance({"ib_sum0": "ib_sum0", "ib_sum1": "ib_sum1", "ib_cb0": "ib_cb", "ib_dac0": "ib_dac0",
                       "ib_dac1": "ib_dac1", "ib_dac5": "ib_dac5"}),
        dfe_instance(TAP_DECISION_PINS, ["tr_de_p", "tr_de_n", "tr_do_p", "tr_do_n"], ("ckd", "ckdb")),
        "Xtrim_d 0 0 0 0 0 0 0 tr_de_p tr_de_n ib_dac0 vdd 0 rx_trimdac",
        "Xtrim_o 0 0 0 0 0 0 0 tr_do_p tr_do_n ib_dac1 vdd 0 rx_trimdac",
        error_slicer_loads(), pin_sources(pins),
    ])


# The tap DC deck writes opposite tap-1 decisions into the two halves by clocking each data slicer
# once with the codes at zero, then holds the clocks low and steps through the codes. Times in ps.
TAP_SET_MV = 200.0
TAP_WINDOW_PS = 40000.0
TAP_CODE_EDGE_PS = 1000.0
TAP_SET_EDGE_PS = (500.0, 100.0)
TAP_UPDATE_WIRE = 8
TAP_UPDATE_AT = (500.0, 6500.0, 12500.0)
TAP_UPDATE_BEFORE = (-300.0, 0.0)
TAP_UPDATE_AFTER = (4500.0, 5500.0)
TAP_GRID_SPAN = (-100.0, 3000.0)
TAP_GRID_PS = 200.0
TAP_DECISION_PINS = ["t2e", "t2eb", "t3e", "t3eb", "t2o", "t2ob", "t3o", "t3ob"]


@dataclass
class TapRead:
    tap: int
    code: int
    at_ps: float


def half_decisions(even, odd):
    """Levels of the tap-2 and tap-3 decision pins that each half's summer takes."""
    return {"t2e": even, "t2eb": 1 - even, "t3e": even, "t3eb": 1 - even,
            "t2o": odd, "t2ob": 1 - odd, "t3o": odd, "t3ob": 1 - odd}


def tap_dc_schedule(states, update=False):
    """Source levels of the tap DC deck at one point, the reads and the stop time.

    With the codes at zero the even data slicer is clocked on a positive input and the odd one on a
    negative input, so the odd summer takes a one on tap 1 and the even summer a zero, and the
    tap-2 and tap-3 pins follow. The input goes back to its common mode and the clocks stay low. A
    window at code zero comes first, then one a state, each read at its end. With update, every
    tap then goes to code TAP_UPDATE_WIRE for a window and takes one more cell at each of
    TAP_UPDATE_AT after it. Returns the schedule, the TapReads (tap 0 for code zero), the stop
    time and the time from which TAP_UPDATE_AT counts (None without update).
    """
    half = TAP_SET_MV / 2e3
    logic = {pin: 0 for pin in SUMMER_CODE_PINS}
    logic.update({**half_decisions(0, 1), "ckd": 0, "ckdb": 0})
    schedule = Schedule(logic, analog={"vgap": half, "vgan": -half})
    slow = TAP_CODE_EDGE_PS
    input_edge, clock_edge = TAP_SET_EDGE_PS
    schedule.set(1000, {"ckd": 1}, clock_edge)
    schedule.set(1500, {"ckd": 0}, clock_edge)
    schedule.set(2000, {"vgap": -half, "vgan": half}, input_edge)
    schedule.set(3000, {"ckdb": 1}, clock_edge)
    schedule.set(3500, {"ckdb": 0}, clock_edge)
    schedule.set(4000, {"vgap": 0.0, "vgan": 0.0}, input_edge)
    t = 5000.0
    reads = [TapRead(0, 0, t + TAP_WINDOW_PS)]
    t += TAP_WINDOW_PS
    zero = {pin: 0 for pin in SUMMER_CODE_PINS}
    for tap, code in states:
        schedule.set(t, {**zero, **tap_levels(tap, code)}, slow)
        reads.append(TapRead(tap, code, t + TAP_WINDOW_PS))
        t += TAP_WINDOW_PS
    if not update:
        return schedule, reads, t, None
    codes = dict(zero)
    for tap in (1, 2, 3):
        codes.update(tap_levels(tap, TAP_UPDATE_WIRE))
    schedule.set(t, codes, slow)
    start = t + TAP_WINDOW_PS
    for tap, offset in zip((1, 2, 3), TAP_UPDATE_AT):
        schedule.set(start + offset, {f"t{tap}c{TAP_UPDATE_WIRE}": 1})
    return schedule, reads, start + TAP_UPDATE_AT[-1] + TAP_UPDATE_AFTER[1] + 50, start


TAP_NODES = ["sep", "sen", "sop", "son", "db_e", "db_o"]
TAP_UPDATE_NODES = [f"t{tap}c{TAP_UPDATE_WIRE}" for tap in (1, 2, 3)]


def time_grid(spans, step_ps):
    """A PWL source whose corners put a time point every step_ps over each (start, stop) span."""
    corners = sorted({round(t, 3) for start, stop in spans for t in np.arange(start, stop + step_ps / 2, step_ps)})
    values = " ".join(f"{t * 1e-12:.6e} {1e-3 * (number % 2):g}" for number, t in enumerate(corners))
    return f"Vgrid grid 0 pwl(0 0 {values})\nRgrid grid 0 1k"


def tap_dc_deck(points, input_cm, corner_states, grid_states, out_prefix="taps", max_step_ps=20000):
    """The DFE core on a DC input at the VGA's common mode, loaded as in the lane; its summer outputs
    at each listed (tap, code) with the decisions at 0 and at 1, and at the first point each tap's
    change after one of its cell wires steps. One transient a point, timed by tap_dc_schedule.

    The tap-1 decisions are the other half's latch, which an operating point leaves at mid-rail,
    so each phase writes them by a clock pulse. After a code change the DAC's inner nodes settle
    over tens of nanoseconds, so each state holds for TAP_WINDOW_PS under gear integration with
    long steps, and a grid source keeps the steps short around the update's wire steps. Writes
    OUT_PREFIX.pN with TAP_NODES, and the first point's file adds TAP_UPDATE_NODES.
    """
    plans = [tap_dc_schedule(corner_states if index == 0 else grid_states, update=index == 0)
             for index in range(len(points))]
    update = plans[0][3]
    spans = [(update + at + TAP_GRID_SPAN[0], update + at + TAP_GRID_SPAN[1]) for at in TAP_UPDATE_AT]
    body = [core_bench({}), supplies(), *plans[0][0].sources(), time_grid(spans, TAP_GRID_PS)]
    control = []
    for index, ((vdd, temp), (schedule, _, stop, _)) in enumerate(zip(points, plans)):
        control += [f"option temp={temp:g}", f"alter Vdd dc = {vdd:g}"]
        control += schedule.alters(vdd, {"vgap": input_cm[index], "vgan": input_cm[index]})
        nodes = TAP_NODES + (TAP_UPDATE_NODES if index == 0 else [])
        control += [f"tran 10p {stop:.0f}p 0 {max_step_ps}p",
                    f"wrdata {out_prefix}.p{index} " + " ".join(f"v({node})" for node in nodes),
                    "destroy all"]
    return ("\n".join(body) + "\n.options noopiter method=gear\n.control\n" + "\n".join(control)
            + "\n.endc\n")


def slicer_loads(name):
    """The lane's load on a slicer's outputs: the other half's tap-1 pair and wire, the deserialiser input."""
    return "\n".join([f"Cw_{name}_q q_{name} 0 15f", f"Cw_{name}_qb qb_{name} 0 15f",
                      f"Cw_{name}_b b_{name} 0 10f", f"Cw_{name}_bb bb_{name} 0 10f"])


def data_clock_load(ck, ckb, inputs, trim, tag=""):
    """What the data clock buffer drives in the lane: both data slicers, the deserialisers' and the
    divider's clock pins (rx_ckload stands for them in the lane too) and the wire."""
    p, n = inputs
    return "\n".join([
        f"Xsl_e{tag} {p} {n} {trim[0]} {trim[1]} {ck} q_e{tag} qb_e{tag} b_e{tag} bb_e{tag} vdd 0 rx_slicer",
        f"Xsl_o{tag} {p} {n} {trim[0]} {trim[1]} {ckb} q_o{tag} qb_o{tag} b_o{tag} bb_o{tag} vdd 0 rx_slicer",
        slicer_loads(f"e{tag}"), slicer_loads(f"o{tag}"),
        f"Xld{tag} {ck} {ckb} 0 rx_ckload",
        f"Cw_{ck} {ck} 0 20f $ wire to two slicers, three deserialisers and the divider, as in rx_lane",
        f"Cw_{ckb} {ckb} 0 20f",
    ])


def trim_deck(points, input_cm, corner_cycles=11, grid_cycles=7, codes=TRIM_CODES):
    """Slicers behind their own trim DACs at the given codes, each input searched for its threshold.

    One transient a point runs a successive approximation: the control section pauses it after every
    decision, halves each slicer's bracket by its decision and moves the input for the next clock
    edge while the slicers precharge. Each slicer has its own copy of the clock buffer's last two
    stages, loaded as one side of the error clock in the lane, because the trim step follows the
    clock's edge rate. The clock starts low, so every slicer starts precharged. Every slicer
    is driven from the summer's output resistance at the summer's common mode. At the first point
    each bracket spans TRIM_CORNER_SPAN_MV, and later points search TRIM_GRID_SPAN (mV, share) either
    side of the first point's thresholds. Prints "trim POINT SLICER LOW HIGH" in volts a point.
    """
    count = len(codes)
    levels = {}
    for i, code in enumerate(codes):
        levels.update(offset_levels(f"o{i}_", code))
    pins = Pins(levels)
    lines = [bias_instance({f"ib_dac{i}": f"ib{i}" for i in range(count)}),
             "Vclk sclk 0 pulse(0 {vdd} 0.2n 100p 100p 525p 1.25n)", "Rclk sclk ck0 50"]
    for i in range(count):
        wires = " ".join(f"o{i}_{bit}" for bit in range(6, -1, -1))
        lines += [f"XMc1n{i} ckp_{i} ck0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"XMc1p{i} ckp_{i} ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  f"XMc2n{i} ck_{i} ckp_{i} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2",
                  f"XMc2p{i} ck_{i} ckp_{i} vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2",
                  f"Cld_ck{i} ck_{i} 0 60f $ one side of rx_ckload", f"Cw_ck{i} ck_{i} 0 10f",
                  f"Xtrim{i} {wires} trp{i} trn{i} ib{i} vdd 0 rx_trimdac",
                  f"Xsl{i} inp{i} inn{i} trp{i} trn{i} ck_{i} q_{i} qb_{i} b_{i} bb_{i} vdd 0 rx_slicer",
                  slicer_loads(str(i)),
                  f"Vinp{i} sinp{i} 0 dc 1.4", f"Vinn{i} sinn{i} 0 dc 1.4",
                  f"Rinp{i} sinp{i} inp{i} {SUMMER_OHM:g}", f"Rinn{i} sinn{i} inn{i} {SUMMER_OHM:g}",
                  f"Cw_inp{i} inp{i} 0 10f", f"Cw_inn{i} inn{i} 0 10f"]
    lines += [supplies(), pins.sources()]

    # each decision is read 700 ps after its clock edge, while the clock is low
    def read_at(cycle):
        return f"{0.95 + 1.25 * cycle:.2f}n"

    def move_inputs(cm, middles):
        lines = []
        for i, middle in enumerate(middles):
            lines += [f"let inp = {cm:.6f} + ({middle}) / 2", f"let inn = {cm:.6f} - ({middle}) / 2",
                      f"alter Vinp{i} dc = $&inp", f"alter Vinn{i} dc = $&inn"]
        return lines

    control = []
    for index, (vdd, temp) in enumerate(points):
        cycles = corner_cycles if index == 0 else grid_cycles
        cm = input_cm[index]
        if index == 0:
            centres = ["0"] * count
            spans = [f"{TRIM_CORNER_SPAN_MV * 1e-3:g}"] * count
        else:
            centres = [f"$first{i}" for i in range(count)]
            fixed, share = TRIM_GRID_SPAN
            spans = [f"({fixed * 1e-3:g} + {share:g} * abs($first{i}))" for i in range(count)]
        control += pins.point(vdd, temp)
        control += move_inputs(cm, centres)
        control += [f"stop when time > {read_at(0)}", f"tran 10p {read_at(cycles - 1)}",
                    f"let lo = vector({count})", f"let hi = vector({count})"]
        for i, (centre, span) in enumerate(zip(centres, spans)):
            control += [f"let lo[{i}] = {centre} - {span}", f"let hi[{i}] = {centre} + {span}"]
        for cycle in range(cycles):
            control += ["let mid = (lo + hi) / 2", "let last = length(time) - 1"]
            for i in range(count):
                # a one means the input was above the threshold
                control += [f"if v(q_{i})[last] > {vdd / 2:g}", f"let hi[{i}] = mid[{i}]", "else",
                            f"let lo[{i}] = mid[{i}]", "end"]
            if cycle < cycles - 1:
                control += ["let mid = (lo + hi) / 2"]
                control += move_inputs(cm, [f"mid[{i}]" for i in range(count)])
                control += ["delete all"]
                if cycle < cycles - 2:
                    control += [f"stop when time > {read_at(cycle + 1)}"]
                control += ["resume"]
        if index == 0:
            control += [f"let first{i} = (lo[{i}] + hi[{i}]) / 2" for i in range(count)]
            control += [f'set first{i} = "$&first{i}"' for i in range(count)]
        for i in range(count):
            control += echo(f"trim {index} {i}", f"lo[{i}]", f"hi[{i}]")
        control += ["destroy all"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def trim_settling_deck(code, input_cm, out_file, step_ns=1.0, stop_ns=60.0):
    """One trim DAC with its slicer as load, its code stepped from zero to code by the logic's wires."""
    sources = []
    for net, level in sorted(offset_levels("c", code).items()):
        if level:
            sources.append(f"Vpin_{net} {net} 0 pwl(0 0 {step_ns:g}n 0 {step_ns + 0.1:g}n {{vdd}})")
        else:
            sources.append(f"Vpin_{net} {net} 0 dc 0")
    wires = " ".join(f"c{bit}" for bit in range(6, -1, -1))
    lines = [bias_instance({"ib_dac0": "ib"}),
             f"Xtrim {wires} trp trn ib vdd 0 rx_trimdac",
             "Xsl inp inn trp trn 0 q_s qb_s b_s bb_s vdd 0 rx_slicer", slicer_loads("s"),
             f"Vinp inp 0 dc {input_cm:.6f}", f"Vinn inn 0 dc {input_cm:.6f}",
             supplies()] + sources
    control = [f"tran 50p {stop_ns:g}n", f"wrdata {out_file} v(trp) v(trn)"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def pwl_pin(net, changes, vdd_param="vdd"):
    """A code pin driven as the logic drives it: (time_ps, level) changes with 50 ps edges."""
    level = changes[0][1]
    points = [f"0 {{{vdd_param if level else 0}}}"]
    for time_ps, new in changes[1:]:
        if new != level:
            points += [f"{time_ps:.1f}p {{{vdd_param if level else 0}}}",
                       f"{time_ps + 50:.1f}p {{{vdd_param if new else 0}}}"]
            level = new
    return f"Vpin_{net} {net} 0 pwl({' '.join(points)})"


def pi_deck(clock_text, points, input_cm, codes, change_ps, table_stop_ps, grid_stop_ps, out_prefix):
    """One interpolator, clock buffer and data-clock load; at the first point its code starts at
    codes[0] and takes each later code at the times change_ps by the logic's wires, and later points
    run only while it still holds codes[0]. The clocks start at their midpoints. The load slicers'
    trim gates sit at their input level, since only their clock pins matter here.
    """
    if len(change_ps) != len(codes) - 1:
        raise ValueError(f"{len(change_ps)} code changes given for {len(codes)} codes")
    schedule = [0.0] + list(change_ps)
    names = [f"c{j}" for j in range(16)] + ["si", "sq"]
    sources = [pwl_pin(net, [(time_ps, pi_wires(code)[wire]) for code, time_ps in zip(codes, schedule)])
               for wire, net in enumerate(names)]
    lines = [bias_instance({"ib_pi0": "ib_pi", "ib_cb0": "ib_cb"}),
             "Vsl_p slp 0 dc 1.4", "Vsl_n sln 0 dc 1.4",
             "Xpi ckip ckin ckqp ckqn " + " ".join(names) + " pp pn ib_pi vdd 0 rx_pi",
             "Xcb pp pn ck ckb ib_cb vdd 0 rx_clkbuf",
             data_clock_load("ck", "ckb", ("slp", "sln"), ("slp", "sln")),
             supplies(), clock_text] + sources
    control = []
    for index, (vdd, temp) in enumerate(points):
        # the code pins follow their PWL, so only the supply and temperature move here
        control += [f"option temp={temp:g}", f"alter Vdd dc = {vdd:g}",
                    f"alter Vsl_p dc = {input_cm[index]:.6f}", f"alter Vsl_n dc = {input_cm[index]:.6f}",
                    f"tran {2 * TRAN_STEP_PS}p {table_stop_ps if index == 0 else grid_stop_ps:.0f}p",
                    f"wrdata {out_prefix}.p{index} v(ck)", "destroy all"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def aperture_deck(clock_text, vdd, vga_cm, summer_cm, edge_window_ps, trials=9, span_ps=150.0, step_mv=10.0,
                  max_step_ps=20):
    """The core's even data slicer behind the data clock buffer with the lane's data-clock load; its
    input, the even summer's output, is pulled through 50 ohm from -step_mv to +step_mv once a clock
    period, and the step is bisected against that period's rising edge.

    One transient holds every trial: it pauses at each step and at each decision, and the control
    section moves the input and picks the next step. A pause lands up to a time step past its
    target, so a trial can shrink the bracket by less than half. Nine trials are run where seven
    would reach 2.3 ps without that. The source is scaled so that the step is
    step_mv at the node against the summer's load (SUMMER_OHM). The first trial is on the edge after the one
    in edge_window_ps. Prints "aperture EDGE LOW HIGH" in seconds: the sampling instant lies between
    LOW and HIGH after a rising edge, EDGE being the one in the window.
    """
    swing = step_mv / 2e3 * (SUMMER_OHM + 50) / SUMMER_OHM
    low, high = (summer_cm - swing, summer_cm + swing), (summer_cm + swing, summer_cm - swing)
    first, last = edge_window_ps
    stop = last + trials * CLOCK_PERIOD_PS + 1100
    lines = [core_bench({**{pin: 0 for pin in SUMMER_CODE_PINS}, **half_decisions(1, 1)}),
             "Xcb ckip ckin ckd ckdb ib_cb vdd 0 rx_clkbuf", core_clock_load("ckd", "ckdb"),
             f"Vvgap vgap 0 dc {vga_cm:.6f}", f"Vvgan vgan 0 dc {vga_cm:.6f}",
             f"Vsp sp_s 0 dc {low[0]:.6f}", f"Vsn sn_s 0 dc {low[1]:.6f}", "Rsp sp_s sep 50", "Rsn sn_s sen 50",
             supplies(), clock_text]
    half = vdd / 2

    # the slicer decides in about 450 ps at ss, so each decision is read 1 ns after its edge, and
    # each step is placed against the edge before it plus a period
    control = [f"stop when time > {last:.0f}p", f"tran {max_step_ps}p {stop:.0f}p",
               f"meas tran edge when v(ckd)={half:g} rise=1 from={first:.0f}p to={last:.0f}p",
               "let this_edge = edge",
               f"let lo = {-span_ps * 1e-12:.4e}", f"let hi = {span_ps * 1e-12:.4e}",
               f"repeat {trials}",
               f"let at = this_edge + {CLOCK_PERIOD_PS * 1e-12:.4e} + (lo + hi) / 2",
               "delete all", "stop when time > $&at", "resume",
               "let stepped = time[length(time) - 1]",
               f"alter Vsp dc = {high[0]:.6f}", f"alter Vsn dc = {high[1]:.6f}",
               f"let read = this_edge + {(CLOCK_PERIOD_PS + 1000) * 1e-12:.4e}",
               "delete all", "stop when time > $&read", "resume",
               f"let from = this_edge + {(CLOCK_PERIOD_PS - 100) * 1e-12:.4e}",
               f"meas tran this_edge when v(ckd)={half:g} rise=1 from=$&from",
               "let offset = stepped - this_edge",
               "let decided = v(db_e)[length(time) - 1]",
               f"alter Vsp dc = {low[0]:.6f}", f"alter Vsn dc = {low[1]:.6f}",
               # a one means the input had already risen at the sampling instant
               f"if decided > {half:g}", "if offset > lo", "let lo = offset", "end",
               "else", "if offset < hi", "let hi = offset", "end", "end",
               "end", "delete all", "resume"]
    control += echo("aperture", "edge", "lo", "hi")
    # every operating point here fails by plain iteration and is found by gmin stepping, so
    # the plain iteration is skipped
    return "\n".join(lines) + "\n.options noopiter\n.control\n" + "\n".join(control) + "\n.endc\n"


@dataclass
class TapStepSection:
    """One transient of the tap step deck: tap codes, the differential input before and after its one
    flip (volts), the flip and stop times (ps), the steps read, as (tap, deciding edge, window of
    the level before, window of the level after) with the windows in ps after the edge, and the
    decisions checked, as (node, time in ps, level)."""
    codes: tuple
    inputs: tuple
    flip_ps: float
    stop_ps: float
    steps: list
    checks: list


def tap_step_deck(clock_text, vdd, temp, vga_cm, sections, out_prefix="tapstep"):
    """The DFE core behind the data clock buffer, with the data deserialiser and the divider on its
    clocks and the deserialiser's tap-2 and tap-3 decisions wired back to it as in rx_lane, and a
    DC input at the VGA's common mode that flips once. One transient a TapStepSection, each from
    its own operating point with its codes; writes OUT_PREFIX.N."""
    def code_levels_of(section):
        levels = {}
        for tap, code in zip((1, 2, 3), section.codes):
            levels.update(tap_levels(tap, code))
        return levels

    schedules = []
    for section in sections:
        before, after = section.inputs
        schedule = Schedule({}, analog={"vgap": before / 2, "vgan": -before / 2}, edge_ps=20.0)
        schedule.set(section.flip_ps, {"vgap": after / 2, "vgan": -after / 2})
        schedules.append(schedule)
    pins = Pins(code_levels_of(sections[0]))
    lines = [
        core_bench({}), pins.sources(), *schedules[0].sources(),
        "Xcb ckip ckin ckd ckdb ib_cb vdd 0 rx_clkbuf",
        "Cw_ckd ckd 0 20f $ wire to two slicers, three deserialisers and the divider, as in rx_lane",
        "Cw_ckdb ckdb 0 20f",
        "Cdes_ckd ckd 0 30f $ clock pins of the other two deserialisers, estimated as half of rx_ckload",
        "Cdes_ckdb ckdb 0 30f",
        "Xdes db_e db_o ckd ckdb ck4 q0 q1 q2 q3 q4 q5 q6 q7 " + " ".join(TAP_DECISION_PINS) + " vdd 0 rx_deser",
        "Xdiv ckd vdd ck4 ck8 vdd 0 rx_clkdiv",
        *[f"Cw_{pin} {pin} 0 15f $ wire from the deserialiser to the core" for pin in TAP_DECISION_PINS],
        supplies(), clock_text,
    ]
    # The ramped transient operating point would save a minute at ff_cold, where gmin and source
    # stepping fail, but at ss_hot it left the bias short of its start-up, so ngspice keeps its own
    # order. The bias block's reference loop is written beside the outputs, so that such a start
    # fails the run.
    control = pins.point(vdd, temp)
    for index, (section, schedule) in enumerate(zip(sections, schedules)):
        control += pins.set(code_levels_of(section))
        control += schedule.alters(vdd, {"vgap": vga_cm, "vgan": vga_cm})
        control += [f"tran {2 * TRAN_STEP_PS}p {section.stop_ps:.0f}p",
                    f"wrdata {out_prefix}.{index} v(ckd) v(ckdb) v(sop) v(son) v(db_e) v(db_o) v(xbias.x)",
                    "destroy all"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def clock_tree_deck(codes, clock_text, summer_cm, vga_cm, out_file, stop_ps):
    """The lane's three clock paths with every block that they clock, wired and loaded as in rx_lane,
    and the data path left out: the slicers' inputs sit at the summer's and the VGA's common mode and
    share one trim DAC at code zero. Clock delays at the slicers.

    Source stepping cost more than the rest of the run at ss_cold, so the deck skips it and falls
    back on a 200 ns transient operating point, whose supplies ramp up over its first 20 ns as at
    power-up (without the ramp it failed at ff_cold). Gmin stepping must come first: at ss_hot the
    transient operating point leaves the bias block short of its start-up and the clock edges 57 ps
    late and still drifting. The bias block's reference loop is written beside the clocks, so that
    such a start fails the run.
    """
    pins = {net: level for net, level in code_levels(codes).items() if net[:2] in ("pd", "pe", "pr")}
    lines = [
        bias_instance({"ib_pi0": "ib_pi0", "ib_pi1": "ib_pi1", "ib_pi2": "ib_pi2", "ib_cb0": "ib_cb0",
                       "ib_cb1": "ib_cb1", "ib_cb2": "ib_cb2", "ib_dac0": "ib_dac"}),
        "Xtrim 0 0 0 0 0 0 0 trp trn ib_dac vdd 0 rx_trimdac",
        f"Vsum sum_cm 0 dc {summer_cm:.6f}", f"Vvga vga_cm 0 dc {vga_cm:.6f}",
        "Xsl_de sum_cm sum_cm trp trn ckd dq_e dqb_e db_e dbb_e vdd 0 rx_slicer",
        "Xsl_do sum_cm sum_cm trp trn ckdb dq_o dqb_o db_o dbb_o vdd 0 rx_slicer",
        "Xsl_re sum_cm sum_cm trp trn ckr rq_e rqb_e rb_e rbb_e vdd 0 rx_slicer",
        "Xsl_ro sum_cm sum_cm trp trn ckrb rq_o rqb_o rb_o rbb_o vdd 0 rx_slicer",
        "Xsl_ee vga_cm vga_cm trp trn cke eq_e eqb_e eb_e ebb_e vdd 0 rx_slicer",
        "Xsl_eo vga_cm vga_cm trp trn ckeb eq_o eqb_o eb_o ebb_o vdd 0 rx_slicer",
        "Cw_dqe dq_e 0 15f $ wire and the other half's tap-1 cells", "Cw_dqbe dqb_e 0 15f",
        "Cw_dqo dq_o 0 15f", "Cw_dqbo dqb_o 0 15f",
        "Cw_dbe db_e 0 10f $ wire to the deserialiser", "Cw_dbo db_o 0 10f",
        "Cw_rbe rqb_e 0 10f $ wire to the scan mux", "Cw_rbo rqb_o 0 10f",
        "Cw_ebe eb_e 0 10f", "Cw_ebo eb_o 0 10f",
        "Xpi_d ckip ckin ckqp ckqn " + " ".join(f"pdc{j}" for j in range(16)) + " pdsi pdsq pid_p pid_n ib_pi0 vdd 0 rx_pi",
        "Xpi_e ckip ckin ckqp ckqn " + " ".join(f"pec{j}" for j in range(16)) + " pesi pesq pie_p pie_n ib_pi1 vdd 0 rx_pi",
        "Xpi_r ckip ckin ckqp ckqn " + " ".join(f"prc{j}" for j in range(16)) + " prsi prsq pir_p pir_n ib_pi2 vdd 0 rx_pi",
        "Xcb_d pid_p pid_n ckd ckdb ib_cb0 vdd 0 rx_clkbuf",
        "Xcb_e pie_p pie_n cke ckeb ib_cb1 vdd 0 rx_clkbuf",
        "Xcb_r pir_p pir_n ckr ckrb ib_cb2 vdd 0 rx_clkbuf",
        "Cw_ckd ckd 0 20f $ wire to two slicers, three deserialisers and the divider", "Cw_ckdb ckdb 0 20f",
        "Cw_cke cke 0 10f", "Cw_ckeb ckeb 0 10f", "Cw_ckr ckr 0 10f", "Cw_ckrb ckrb 0 10f",
        "Xld_e cke ckeb 0 rx_ckload", "Xld_r ckr ckrb 0 rx_ckload",
        "Vrswap rswap 0 dc 0",
        "Xmux rqb_e rqb_o rswap rm_e rm_o vdd 0 rx_scanmux",
        "Cw_rme rm_e 0 3f", "Cw_rmo rm_o 0 3f",
        "Xdes_d db_e db_o ckd ckdb ck4 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 t2e t2eb t3e t3eb t2o t2ob t3o t3ob vdd 0 rx_deser",
        "Xdes_r rm_e rm_o ckd ckdb ck4 qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7 "
        "r_t2e r_t2eb r_t3e r_t3eb r_t2o r_t2ob r_t3o r_t3ob vdd 0 rx_deser",
        "Xdes_e eb_o eb_e ckd ckdb ck4 qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 "
        "e_t2e e_t2eb e_t3e e_t3eb e_t2o e_t2ob e_t3o e_t3ob vdd 0 rx_deser",
        "Cw_t2e t2e 0 15f $ wire to the even summer", "Cw_t2eb t2eb 0 15f", "Cw_t3e t3e 0 15f", "Cw_t3eb t3eb 0 15f",
        "Cw_t2o t2o 0 15f $ wire to the odd summer", "Cw_t2ob t2ob 0 15f", "Cw_t3o t3o 0 15f", "Cw_t3ob t3ob 0 15f",
        "Cw_ck4 ck4 0 15f $ wire to three deserialisers and the pin",
        "Xdiv ckd vdd ck4 ck8 vdd 0 rx_clkdiv",
        supplies(), pin_sources(pins), clock_text,
    ]
    control = ["optran 1 1 0 1n 200n 20n", f"tran {2 * TRAN_STEP_PS}p {stop_ps:.0f}p",
               f"wrdata {out_file} v(ckd) v(ckdb) v(cke) v(ckeb) v(ckr) v(ckrb) v(xbias.x)"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


# Error retiming searches: name, rswap, (passing, failing) error-clock offset in ps, trials. The
# model only needs to know that each window holds every error sample that the logic sets with that
# rswap: up to offset 0 with rswap low, down to -528 ps, and from offset 0 with rswap high, up to
# +513 ps (ff_cold, the widest of the five corners). So each end is checked by one trial (passing
# and failing offset alike) just beyond that reach, and the model bench fails if a window still
# falls short of the logic's samples (check_retime_windows). Every trial passed at tt and ss_cold
# when the ends were bisected. The nearest end is the upper one with rswap low at ss_cold, between
# +34 and +185 ps there.
RETIME_SEARCHES = (("plain upper", 0, (50.0, 50.0), 1), ("plain lower", 0, (-650.0, -650.0), 1),
                   ("swapped upper", 1, (550.0, 550.0), 1), ("swapped lower", 1, (-100.0, -100.0), 1))


def retime_deck(data_clock_text, vdd, input_cm, bench_rise_ps, error_clock_points, bit, searches=RETIME_SEARCHES):
    """The error slicers into the error deserialiser through rx_scanmux, as in the lane, their clock
    phi after the data clock; phi bisected for the latest and the earliest error sample whose
    decision the first rank still retimes right, with rswap low and high.

    The even error slicer's input changes from +0.5 to -0.5 mV a side before its sample of bit `bit`
    and the odd one's the other way one bit later, so both edges of the decision are tried. With
    rswap low a bit is retimed on the opposite data-clock edge one UI after its data sample, with
    rswap high on the same-polarity edge two UI after it, through the other half's first rank. It
    is retimed right when that rank holds the earlier decision 200 ps before the edge and the new
    one 400 ps after it. error_clock_points is the I clock's PWL for one line, (time_ps, volts); the
    error clock and the inputs are that waveform moved by shift = phi + one period, so that phi may
    be negative, and each trial moves them by alter. searches holds (name, rswap, (passing phi,
    failing phi), trials). Prints "retime NAME PHI ACTUAL RIGHT" a trial, in seconds.
    """
    period = CLOCK_PERIOD_PS
    first_sample = bench_rise_ps + (bit - 1) * period
    lines = [
        bias_instance({"ib_cb0": "ib_cbd", "ib_cb1": "ib_cbr", "ib_dac0": "ib_dac"}),
        "Xcbd ckip ckin ckd ckdb ib_cbd vdd 0 rx_clkbuf",
        "Xcbr ckrp ckrn ckr ckrb ib_cbr vdd 0 rx_clkbuf",
        data_clock_load("ckd", "ckdb", ("dinp", "dinn"), ("trp", "trn"), "d"),
        "Cw_ckr ckr 0 10f $ wire", "Cw_ckrb ckrb 0 10f $ wire", "Xld_r ckr ckrb 0 rx_ckload",
        "Xtrim 0 0 0 0 0 0 0 trp trn ib_dac vdd 0 rx_trimdac",
        "Xsl_re rinp rinn trp trn ckr rq_e rqb_e rb_e rbb_e vdd 0 rx_slicer",
        "Xsl_ro rinp_o rinn_o trp trn ckrb rq_o rqb_o rb_o rbb_o vdd 0 rx_slicer",
        "Cw_rqbe rqb_e 0 10f $ wire to the scan mux", "Cw_rqbo rqb_o 0 10f",
        "Vrswap rswap 0 dc 0",
        "Xmux rqb_e rqb_o rswap rm_e rm_o vdd 0 rx_scanmux",
        "Cw_rme rm_e 0 3f $ wire, the mux sits at the deserialiser", "Cw_rmo rm_o 0 3f",
        "Xdes rm_e rm_o ckd ckdb 0 q0 q1 q2 q3 q4 q5 q6 q7 t2e t2eb t3e t3eb t2o t2ob t3o t3ob vdd 0 rx_deser",
        f"Vdinp dinp 0 dc {input_cm:.6f}", f"Vdinn dinn 0 dc {input_cm:.6f}",
        "Rrp ckrp_s ckrp 50", "Rrn ckrn_s ckrn 50",
        f"Rep rinp_s rinp {SUMMER_OHM:g}", f"Ren rinn_s rinn {SUMMER_OHM:g}",
        f"Rop rinp_o_s rinp_o {SUMMER_OHM:g}", f"Ron rinn_o_s rinn_o {SUMMER_OHM:g}",
        supplies(), data_clock_text,
    ]

    # waveforms as (time_ps, volts) before the shift; the inputs change 200 ps before their samples
    low, high = 1.0, 1.5
    ckn = [(t, low + high - v) for t, v in error_clock_points]
    change_even = first_sample - 200
    change_odd = change_even + period / 2
    waveforms = {
        "Vrp ckrp_s": error_clock_points, "Vrn ckrn_s": ckn,
        "Vep rinp_s": [(0, input_cm + 5e-4), (change_even, input_cm + 5e-4), (change_even + 20, input_cm - 5e-4)],
        "Ven rinn_s": [(0, input_cm - 5e-4), (change_even, input_cm - 5e-4), (change_even + 20, input_cm + 5e-4)],
        "Vop rinp_o_s": [(0, input_cm - 5e-4), (change_odd, input_cm - 5e-4), (change_odd + 20, input_cm + 5e-4)],
        "Von rinn_o_s": [(0, input_cm + 5e-4), (change_odd, input_cm + 5e-4), (change_odd + 20, input_cm - 5e-4)],
    }
    control = ["setplot const"]
    for index, (source, points) in enumerate(waveforms.items()):
        flat = []
        for t, v in points:
            flat += [f"{t * 1e-12:.6e}", f"{v:.6f}"]
        lines.append(f"{source} 0 pwl({' '.join(flat)})")
        control += [f"compose base{index} values {' '.join(flat)}",
                    f"compose mask{index} values {' '.join(['1', '0'] * len(points))}"]
        # the first point stays at time zero
        control += [f"let mask{index}[0] = 0"]

    data_edge = bench_rise_ps + bit * period + 100
    half = vdd / 2
    for name, rswap, (passing, failing), trials in searches:
        # the swapped odd bit is retimed half a period later
        stop = bench_rise_ps + (bit + 1) * period + 1000 + (period / 2 + 100 if rswap else 0)
        control += ["setplot const", f"alter Vrswap dc = {vdd if rswap else 0:g}",
                    f"let pass = {passing * 1e-12:.4e}", f"let fail = {failing * 1e-12:.4e}",
                    f"repeat {trials}", "setplot const", "let phi = (pass + fail) / 2",
                    f"let shift = phi + {period * 1e-12:.4e}"]
        for index, source in enumerate(waveforms):
            name_ = source.split()[0].lower()
            control += [f"let moved = base{index} + shift * mask{index}", f"alter @{name_}[pwl] = moved"]
        # de is the data sample of the even bit, ce and co the opposite and same-polarity edges after it
        control += [f"tran {2 * TRAN_STEP_PS}p {stop:.0f}p",
                    f"meas tran de when v(ckd)={half:g} rise=1 from={data_edge:.0f}p",
                    "let after = de + 1e-12",
                    f"meas tran ce when v(ckdb)={half:g} rise=1 from=$&after",
                    "let after = ce + 1e-12",
                    f"meas tran co when v(ckd)={half:g} rise=1 from=$&after",
                    "let after = co + 1e-12",
                    f"meas tran cf when v(ckdb)={half:g} rise=1 from=$&after",
                    "let after = de + phi - 3e-10",
                    f"meas tran re when v(ckr)={half:g} rise=1 from=$&after"]
        # plain: the even decision on t2e at ce, the odd on t2o at co; swapped: the even on t2o at
        # co, the odd on t2e at cf
        even, odd = (("t2e", "ce"), ("t2o", "co")) if not rswap else (("t2o", "co"), ("t2e", "cf"))
        control += [f"let at = {even[1]} - 2e-10", f"meas tran e_before find v({even[0]}) at=$&at",
                    f"let at = {even[1]} + 4e-10", f"meas tran e_after find v({even[0]}) at=$&at",
                    f"let at = {odd[1]} - 2e-10", f"meas tran o_before find v({odd[0]}) at=$&at",
                    f"let at = {odd[1]} + 4e-10", f"meas tran o_after find v({odd[0]}) at=$&at",
                    f"let right = (e_before gt {half:g}) * (e_after lt {half:g}) * (o_before lt {half:g})"
                    f" * (o_after gt {half:g})",
                    "let actual = re - de"]
        control += echo(f"retime {name}", "phi", "actual", "right")
        control += ['set right_s = "$&right"', "destroy", "setplot const", "let right = $right_s",
                    "if right > 0.5", "let pass = phi", "else", "let fail = phi", "end", "end"]
    # every operating point here fails by plain iteration and is found by gmin stepping, so
    # the plain iteration is skipped
    return "\n".join(lines) + "\n.options noopiter\n.control\n" + "\n".join(control) + "\n.endc\n"


# Lane transient settings. Against a 10 ps step they take about a third less CPU a bit at tt,
# with every data and edge decision the same and the summer eye under 1 % lower. A few error-slicer
# decisions change, each where the summer sits within a few millivolts of the error threshold
# (doc/lane-cpu.md). Beyond 20 ps the truncation-error control sets the step and saves little more.
# Only the truncation-error bound is loosened: with reltol=2e-3 as well the operating point at
# ff_cold failed gmin stepping and met a singular matrix in source stepping.
# The operating point gets more Newton iterations a step: with the redesigned core at ss_cold
# gmin stepping failed at the default limits, and ngspice then ran its 10 us transient operating
# point, which took the lane bench past its time-out. itl1 and itl2 act on the operating point alone.
# At ff_cold gmin and source stepping still fail, so the transient operating point that follows
# them is cut to 200 ns with the supplies ramped over the first 20 ns (LANE_OPTRAN); it leaves the
# bias loop at 0.596 V there, started.
LANE_STEP_PS = 20
LANE_OPTIONS = "trtol=14 itl1=500 itl2=200"
LANE_OPTRAN = "optran 1 1 1 1n 200n 20n"

LANE_ANALOG = ["xlane.sep", "xlane.sen", "xlane.sop", "xlane.son", "xlane.vgap", "xlane.vgan",
               "xlane.ckd", "xlane.ckdb", "xlane.cke", "xlane.ckeb", "xlane.ckr", "xlane.ckrb"]
LANE_DIGITAL = (["ck4", "ck8"] + [f"qd{k}" for k in range(8)] + [f"qe{k}" for k in range(8)]
                + [f"qr{k}" for k in range(8)]
                + [f"xlane.{q}" for q in ("xdfe.dq_e", "xdfe.dq_o", "rq_e", "rq_o", "eq_e", "eq_o")])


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

    # one zero-volt source a supply group, whose current books that group's energy; each faces the
    # way the supply does, so a group that draws power shows a negative current as Vdd does
    meters = "\n".join(f"Vi_{domain} {LANE_SUPPLY}_{domain} {LANE_SUPPLY} dc 0" for domain in LANE_DOMAINS)
    currents = " ".join(DOMAIN_CURRENTS)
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
{meters}
{pin_sources(code_levels(codes))}
{clock_text}
.options {LANE_OPTIONS}
.control
save {saves} i(Vdd) {currents}
{LANE_OPTRAN}
tran {LANE_STEP_PS}p {stop_ps * 1e-3:.3f}n
wrdata {out_file} {saves} i(Vdd) {currents}
.endc
"""
