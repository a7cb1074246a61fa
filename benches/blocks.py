"""Block measurements for the model at the corner and on the supply and temperature grid of the drift run."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lanedecks as decks  # noqa: E402
from model import measure, stimulus  # noqa: E402
from model.lane import GAIN_CODES, across_codes  # noqa: E402
from model.measure import crossings  # noqa: E402

UI = decks.UI_PS
PERIOD = decks.CLOCK_PERIOD_PS
GRID_VDD = (1.71, 1.8, 1.89)
GRID_TEMP = (-40.0, 27.0, 125.0)

# the supply step at the typical corner goes to the low end, where the CML stages lose headroom
TYPICAL_STEP_VDD = 1.71

# code 0 steers no current through a tap's pair, so its weight is zero and is not run
TAP_CORNER_CODES = {1: (-15, -8, 8, 15), 2: (-15, -8, 8, 15), 3: (-15, -8, 8, 15)}
TAP_GRID_CODES = {1: (-15, 15), 2: (15,), 3: (15,)}

# the clock path settles to 0.2 ps by the third edge after the clocks start at their midpoints
PI_SETTLED_PS = 3900.0

# interpolator codes measured at the corner; the ones between are interpolated
PI_TABLE_STEP = 2

# Code changes aim half a UI after a data-clock edge guessed 550 ps after the bench clock's; a guess
# 250 ps out either way still keeps them clear of both clock edges, which measure_pi checks.
PI_DELAY_GUESS_PS = 550.0

SUMMER_GAIN = 9

# the deciding slicer's input in the tap step deck, the schematic bench's +-20 mV a side
TAP_STEP_MARGIN_MV = 40.0

# the error clock's first edge after its start is lost, so bit 3 is the first with a decision before it
RETIME_BIT = 3

# log lines that make a run's results worthless
FATAL = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|singular matrix|could not find|"
                   r"interrupted due to error|unable to open|too (few|many) parameters|undefined parameter|"
                   r"no such command|aborted|no such vector|measure.*failed", re.IGNORECASE)


RECOVERED = re.compile(r"^\s*Note: Transient op finished successfully", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


class Run:
    """One corner's working folder, header and cells, and the CPU that its ngspice runs used."""

    def __init__(self):
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"blocks: {missing} is not set; run this bench through signoff")
        self.cpu = {}
        self.sources = netlist_sources(Path(self.netlist).read_text())

    def spice(self, name, body):
        deck = self.dir / f"{name}.sp"
        deck.write_text(f"* {name} at {self.corner}\n.include {self.header}\n.include {self.netlist}\n"
                        f".include {ROOT}/blocks/rx_lane.spice\n.options klu\n{body}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        log = result.stdout + result.stderr
        (self.dir / f"{name}.log").write_text(log)
        trouble = log_trouble(log)
        if result.returncode != 0 or trouble:
            raise SpiceError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(trouble[:5]))
        return log

    def path(self, name):
        return str(self.dir / name)


# the cells whose own circuits each group of figures characterises; the benches around them are
# the lane's other blocks
FIGURE_CELLS = {
    "frontend": ("rx_frontend",), "vga": ("rx_vga",), "summer": ("rx_dfe",),
    "taps": ("rx_dfe",), "tap_update": ("rx_dfe",), "tap_timing": ("rx_dfe", "rx_deser"),
    "aperture": ("rx_dfe", "rx_clkbuf"), "trim": ("rx_slicer", "rx_trimdac"),
    "pi": ("rx_pi", "rx_clkbuf"), "clock_paths": ("rx_pi", "rx_clkbuf"),
    "retime": ("rx_slicer", "rx_scanmux", "rx_deser"),
}

HEADING = re.compile(r"^\* (rx_\w+)(?:, (.+))?$")


def netlist_sources(text):
    """Each cell of signoff's netlist file with the netlist it came from, "schematic" or
    "extracted", read from the heading line that signoff writes above the cell's first .subckt."""
    lines = text.splitlines()
    sources = {}
    for number, line in enumerate(lines):
        found = HEADING.match(line)
        if not found or number + 1 == len(lines) or not lines[number + 1].lower().startswith(".subckt"):
            continue
        cell, note = found.groups()
        if note is None:
            sources[cell] = "schematic"
        elif note.startswith("extracted"):
            sources[cell] = "extracted"
        else:
            raise SpiceError(f"netlist: cell {cell} comes from {note!r}, which is neither schematic nor extracted")
    if not sources:
        raise SpiceError("netlist: no cell heading found")
    return sources


def figure_netlists(sources):
    """For each group of figures, its cells and the netlist that each came from."""
    netlists = {}
    for figure, cells in FIGURE_CELLS.items():
        missing = [cell for cell in cells if cell not in sources]
        if missing:
            raise SpiceError(f"netlist: {', '.join(missing)} not supplied, which the {figure} figures need")
        netlists[figure] = ", ".join(f"{cell} {sources[cell]}" for cell in cells)
    return netlists


def log_trouble(log):
    """Lines of an ngspice log that make its results worthless.

    When the operating point fails by gmin and source stepping, ngspice goes on to a transient
    operating point, and a singular matrix met on the way is no fault once that has finished.
    """
    lines = log.splitlines()
    trouble = []
    for number, line in enumerate(lines):
        if not FATAL.search(line):
            continue
        if "singular matrix" in line.lower() and any(RECOVERED.search(later) for later in lines[number + 1:]):
            continue
        trouble.append(line)
    return trouble


def drift_path(vdd, temp):
    """Grid points that the drift run visits from the corner, in order.

    It trains at the corner, ramps the temperature to the far end of the range through every grid
    temperature on the way, then steps the supply to the other end of its range.
    """
    if vdd not in GRID_VDD or temp not in GRID_TEMP:
        raise ValueError(f"corner {vdd} V, {temp} C is not on the grid")
    far = max(GRID_TEMP, key=lambda t: abs(t - temp))
    ramp = [t for t in GRID_TEMP if t != temp and min(temp, far) <= t <= max(temp, far)]
    ramp.sort(key=lambda t: abs(t - temp))
    other = TYPICAL_STEP_VDD if vdd == GRID_VDD[1] else GRID_VDD[2] if vdd == GRID_VDD[0] else GRID_VDD[0]
    return [(vdd, temp)] + [(vdd, t) for t in ramp] + [(other, far)]


def echoed(log, tag, fields):
    """Rows of numbers that a deck echoed after tag, each with the given count of fields."""
    rows = []
    for line in log.splitlines():
        if line.startswith(tag + " "):
            parts = line[len(tag):].split()
            if len(parts) != fields:
                raise SpiceError(f"{tag}: line {line!r} has {len(parts)} fields, {fields} expected")
            try:
                rows.append([float(part) for part in parts])
            except ValueError:
                raise SpiceError(f"{tag}: unparsed line {line!r}") from None
    return rows


def settled_clocks():
    """The bench's quadrature clocks from their midpoints, and the I clock's first rising crossing in ps."""
    text_i, rise_i = stimulus.clock_lines("ckip", "ckin", "ckip", "ckin", 0.0, midpoint_start=True)
    text_q, _ = stimulus.clock_lines("ckqp", "ckqn", "ckqp", "ckqn", 90.0, midpoint_start=True)
    return text_i + text_q, rise_i * 1e12


def rising_after(t_ps, v, level, after_ps, name):
    edges = crossings(t_ps, v, level)
    late = edges[edges > after_ps]
    if late.size == 0:
        raise SpiceError(f"{name}: no rising edge after {after_ps:.0f} ps")
    return late[0]


# analog path

def measure_ac(run, points):
    """Pads to VGA at every gain code and VGA to summer, at the corner and the grid points' codes.

    Returns the corner's frontend, vga and summer entries, the mute isolation, the grid entries and
    the common modes (VGA, even summer) at each point.
    """
    log = run.spice("ac", decks.ac_deck(points, "ac"))
    cms = echoed(log, "accm", 4)
    if [int(row[0]) for row in cms] != list(range(len(points))):
        raise SpiceError(f"ac: common modes printed for points {[row[0] for row in cms]}")

    def read(name):
        freq, v = measure.read_wrdata(run.path(name), decks.AC_NODES, complex_values=True)
        pads = v["padp"] - v["padn"]
        vga = v["vgap"] - v["vgan"]
        return freq, pads, vga, v

    corner = {}
    measured = []
    for gain in decks.CORNER_GAINS:
        freq, pads, vga, v = read(f"ac.p0.g{gain}")
        measured.append(vga / pads)
        if gain == decks.CORNER_GAINS[0]:
            current = (v["srcp"] - v["padp"]) / 50.0
            zin = pads / current
        if gain == SUMMER_GAIN:
            summer = (v["sep"] - v["sen"]) / vga
    # the unit-weighted gain cells make the response smooth in the code, so the codes between
    # the measured ones are interpolated (within 0.3 mV of a run of every code on the pulse at tt)
    vga_corner = across_codes(decks.CORNER_GAINS, measured, np.arange(GAIN_CODES))
    corner["frontend"] = {"freq_hz": freq.tolist(), "zin_re": zin.real.tolist(), "zin_im": zin.imag.tolist()}
    corner["vga"] = {"freq_hz": freq.tolist(), "h_re": [h.real.tolist() for h in vga_corner],
                     "h_im": [h.imag.tolist() for h in vga_corner], "measured_gains": list(decks.CORNER_GAINS)}
    corner["summer"] = {"freq_hz": freq.tolist(), "h_re": summer.real.tolist(), "h_im": summer.imag.tolist()}

    # isolation over the data band, taken where the muted path leaks most
    _, pads, vga, _ = read("ac.p0.mute")
    leak = np.abs(vga / pads) / np.abs(vga_corner[decks.MUTE_GAIN])
    band = freq <= 1.6e9
    isolation_db = float(-20 * np.log10(np.max(leak[band])))

    grid = []
    for index, (vdd, temp) in enumerate(points):
        responses = []
        for gain in decks.GRID_GAINS:
            freq_g, pads, vga, v = read(f"ac.p{index}.g{gain}")
            if not np.array_equal(freq_g, freq):
                raise SpiceError("ac: grid frequencies differ from the corner's")
            responses.append(vga / pads)
            if gain == SUMMER_GAIN:
                summer = (v["sep"] - v["sen"]) / vga
        grid.append({"vdd": vdd, "temp": temp,
                     "vga": {"gains": list(decks.GRID_GAINS), "h_re": [h.real.tolist() for h in responses],
                             "h_im": [h.imag.tolist() for h in responses]},
                     "summer": {"gain": SUMMER_GAIN, "h_re": summer.real.tolist(),
                                "h_im": summer.imag.tolist()}})
    common_modes = [(row[1], row[2]) for row in cms]
    return corner, isolation_db, grid, freq.tolist(), common_modes


def tap_weights(rows, point, codes):
    """Feedback weight at each (tap, code) of one point: half the output change between d = 1 and d = 0,
    positive when it subtracts from a one, in mV."""
    table = {(int(r[1]), int(r[2]), int(r[3])): r[4] for r in rows if int(r[0]) == point}
    weights = {}
    for tap, tap_codes in codes.items():
        for code in tap_codes:
            try:
                weights[tap, code] = -(table[tap, code, 1] - table[tap, code, 0]) / 2 * 1e3
            except KeyError:
                raise SpiceError(f"taps: point {point} has no output for tap {tap} at code {code}") from None
    return weights


def corner_tap_table(weights):
    """Every code of the three taps, interpolated between the measured codes and zero at code 0.
    The unit cells make the weight nearly straight in the code, so this stays within 0.1 mV of a
    run of every code."""
    codes = np.arange(-15, 16)
    table = []
    for tap, tap_codes in TAP_CORNER_CODES.items():
        known = np.array(sorted(tap_codes + (0,)))
        table.append(np.interp(codes, known, [weights.get((tap, c), 0.0) for c in known]))
    return np.array(table)


def measure_taps(run, points, vga_cm):
    """Tap weights at the corner and the grid points, and each tap's update time at the corner."""
    corner_states = [(tap, code) for tap, tap_codes in TAP_CORNER_CODES.items() for code in tap_codes]
    grid_states = [(tap, code) for tap, tap_codes in TAP_GRID_CODES.items() for code in tap_codes]
    run.spice("taps", decks.tap_dc_deck(points, vga_cm, corner_states, grid_states))
    rows = []
    for index, (vdd, _) in enumerate(points):
        _, reads, _, start = decks.tap_dc_schedule(corner_states if index == 0 else grid_states,
                                                   update=index == 0)
        names = decks.TAP_NODES + (decks.TAP_UPDATE_NODES if index == 0 else [])
        t, v = measure.read_wrdata(run.path(f"taps.p{index}"), names)
        rows += tap_rows(t * 1e12, v, reads, index, vdd)
        if index == 0:
            update = tap_update(t * 1e12, v, start)
    table = corner_tap_table(tap_weights(rows, 0, TAP_CORNER_CODES))
    grid = []
    for index in range(len(points)):
        weights = tap_weights(rows, index, TAP_GRID_CODES if index else TAP_CORNER_CODES)
        grid.append({tap: {"codes": list(codes), "weight_mv": [weights[tap, c] for c in codes]}
                     for tap, codes in TAP_GRID_CODES.items()})
    return {"weight_mv": table.tolist()}, grid, update


def tap_rows(t_ps, v, reads, point, vdd):
    """(point, tap, code, decision, output in V) for each state of the tap DC deck at one point.

    The odd summer holds a one on every tap and the even summer a zero, so a state gives both
    rows, each taken against its own summer at code zero (the first read). Both data slicers must
    still hold the decisions written into them.
    """
    if t_ps[-1] < reads[-1].at_ps:
        raise SpiceError(f"taps: point {point} ends at {t_ps[-1]:.0f} ps, before its last read")
    if (reads[0].tap, reads[0].code) != (0, 0):
        raise SpiceError(f"taps: point {point} has no read at code zero")
    outputs = []
    for read in reads:
        for node, written in (("db_e", 1), ("db_o", 0)):
            held = int(np.interp(read.at_ps, t_ps, v[node]) > vdd / 2)
            if held != written:
                raise SpiceError(f"taps: point {point}, tap {read.tap} at {read.code:+d}: {node} holds "
                                 f"{held} where {written} was written")
        outputs.append([np.interp(read.at_ps, t_ps, v[p] - v[n]) for p, n in (("sop", "son"), ("sep", "sen"))])
    ones, zeros = outputs[0]
    rows = []
    for read, (odd, even) in zip(reads[1:], outputs[1:]):
        rows += [[point, read.tap, read.code, 1, float(odd - ones)],
                 [point, read.tap, read.code, 0, float(even - zeros)]]
    return rows


def tap_update(t_ps, v, start_ps):
    """Each tap's change after one of its code wires steps, from start_ps on: the delay from the wire's
    50 % point to the output's first 50 % crossing, and the time from its first 10 % crossing until
    it stays within 10 % of the new level, in ps. The cell's switching kicks the output past its new
    level first, so the second figure stands for the whole settling and not for a 10-90 % edge."""
    (before_from, before_to), (after_from, after_to) = decks.TAP_UPDATE_BEFORE, decks.TAP_UPDATE_AFTER
    keep = t_ps >= start_ps
    delays, rises = [], []
    for tap in (1, 2, 3):
        wire = v[f"t{tap}c{decks.TAP_UPDATE_WIRE}"][keep]
        start = crossings(t_ps[keep], wire, wire.max() / 2)
        if start.size != 1:
            raise SpiceError(f"tapupdate: wire of tap {tap} crossed {start.size} times, once expected")
        start = start[0]

        # long integration steps leave the flat parts with few points, so the output is resampled
        t = np.arange(start + before_from, start + after_to, 1.0)
        if t[-1] > t_ps[-1]:
            raise SpiceError(f"tapupdate: the run ends before tap {tap} has settled")
        out = np.interp(t, t_ps, (v["sep"] - v["sen"]) * 1e3)
        before = np.median(out[t < start + before_to])
        after = np.median(out[t > start + after_from])
        if abs(after - before) < 2:
            raise SpiceError(f"tapupdate: tap {tap} moved {after - before:.2f} mV for one cell")
        share = (out - before) / (after - before)
        late = t > start - 50
        first = [crossings(t[late], share[late], level) for level in (0.1, 0.5)]
        if any(found.size == 0 for found in first):
            raise SpiceError(f"tapupdate: tap {tap} never reached half its step")
        away = t[late][np.abs(share[late] - 1) > 0.1]
        delays.append(float(first[1][0] - start))
        rises.append(float(away[-1] - first[0][0]))
    return {"delay": delays, "rise": rises}


# slicer thresholds and the trim DAC

def measure_trim(run, points, summer_cm):
    """Threshold shift of a slicer at each of decks.TRIM_CODES against code 0, in mV, at every point."""
    log = run.spice("trim", decks.trim_deck(points, summer_cm))
    return trim_thresholds(echoed(log, "trim", 4), len(points))


def measure_thresholds(run, codes, input_cm, name="thresholds"):
    """Absolute threshold of a slicer behind its trim DAC at each of the given whole codes, in mV,
    searched as the trim deck searches the corner's codes."""
    log = run.spice(name, decks.trim_deck([(run.vdd, run.temp)], [input_cm], codes=tuple(codes)))
    return thresholds_at(echoed(log, "trim", 4), len(codes))


def threshold_error_steps(lane, slicer, code, measured_mv):
    """Distance between a slicer's measured threshold at a whole trim code and the model's at the
    same code (its offset plus the trim table), in trim steps of the table around that code, and
    the model's threshold and step in mV."""
    model_mv = float(lane.offset_mv[slicer] + lane.trim_threshold_mv(code))
    low, high = max(code - 1, -63), min(code + 1, 63)
    step = abs(float(lane.trim_threshold_mv(high) - lane.trim_threshold_mv(low))) / (high - low)
    if not step > 0:
        raise ValueError(f"the trim table does not move at code {code}")
    return abs(measured_mv - model_mv) / step, model_mv, step


def thresholds_at(rows, count):
    """Thresholds in mV from one point's (point, slicer, low, high) rows in volts. A bracket that
    ended at either end of the search never saw the slicer's decision change, so it fails."""
    if len(rows) != count or sorted(int(r[1]) for r in rows) != list(range(count)) \
            or any(int(r[0]) != 0 for r in rows):
        raise SpiceError(f"thresholds: {len(rows)} rows for {count} slicers at one point")
    rows = sorted(rows, key=lambda r: r[1])
    low, high = (np.array([r[k] for r in rows]) * 1e3 for k in (2, 3))
    if np.any(high <= low):
        raise SpiceError("thresholds: a bracket is empty")
    resolution = np.max(high - low)
    span = decks.TRIM_CORNER_SPAN_MV
    if np.any(low + span < resolution / 2) or np.any(span - high < resolution / 2):
        raise SpiceError(f"thresholds: a threshold sits at the end of its search "
                         f"({np.round(low, 2)} to {np.round(high, 2)} mV)")
    return ((low + high) / 2).tolist()


def trim_thresholds(rows, count):
    """Thresholds from the trim deck's (point, slicer, low, high) rows in volts, for count points.

    A threshold whose bracket ended at either end of its search never changed the slicer's decision
    there, so it fails.
    """
    codes = decks.TRIM_CODES
    if len(rows) != len(codes) * count:
        raise SpiceError(f"trim: {len(rows)} thresholds, {len(codes) * count} expected")
    result = []
    for index in range(count):
        mine = sorted((r for r in rows if int(r[0]) == index), key=lambda r: r[1])
        if [int(r[1]) for r in mine] != list(range(len(codes))):
            raise SpiceError(f"trim: point {index} gave slicers {[r[1] for r in mine]}")
        low, high = (np.array([r[k] for r in mine]) * 1e3 for k in (2, 3))
        if np.any(high <= low):
            raise SpiceError(f"trim: a bracket at point {index} is empty")
        if index == 0:
            ends_low = np.full(len(codes), -decks.TRIM_CORNER_SPAN_MV)
            ends_high = np.full(len(codes), decks.TRIM_CORNER_SPAN_MV)
        else:
            first = np.array(result[0]["absolute_mv"])
            span = decks.TRIM_GRID_SPAN[0] + decks.TRIM_GRID_SPAN[1] * np.abs(first)
            ends_low, ends_high = first - span, first + span
        resolution = np.max(high - low)
        if np.any(low - ends_low < resolution / 2) or np.any(ends_high - high < resolution / 2):
            raise SpiceError(f"trim: a threshold at point {index} sits at the end of its search "
                             f"({np.round(low, 2)} to {np.round(high, 2)} mV)")
        thresholds = (low + high) / 2
        shifts = thresholds - thresholds[codes.index(0)]
        result.append({"codes": [c for c in codes if c], "absolute_mv": thresholds.tolist(),
                       "threshold_mv": [float(s) for c, s in zip(codes, shifts) if c]})
    return result


def measure_trim_settling(run, summer_cm, code=32):
    """Time constant of the trim DAC's differential output after a code step, from a least-squares fit
    of one exponential to the part after the first 10 %."""
    run.spice("trimsettle", decks.trim_settling_deck(code, summer_cm, "trimsettle.txt"))
    t, v = measure.read_wrdata(run.path("trimsettle.txt"), ["trp", "trn"])
    t = t * 1e9
    diff = (v["trp"] - v["trn"]) * 1e3
    before = np.median(diff[t < 0.9])
    return fit_settling(t, diff, 1.0, before)


def fit_settling(t_ns, v, step_ns, before):
    """Time constant in ns of a single-pole settling from before towards its final value after step_ns."""
    from scipy.optimize import curve_fit

    t_ns, v = np.asarray(t_ns, dtype=float), np.asarray(v, dtype=float)
    after = t_ns > step_ns
    if np.count_nonzero(after) < 10:
        raise SpiceError("trimsettle: too few points after the step")
    guess_final = v[after][-1]
    if abs(guess_final - before) < 1.0:
        raise SpiceError(f"trimsettle: the output moved {guess_final - before:.2f} mV")
    share = (v - before) / (guess_final - before)
    fit = after & (share > 0.1)
    t0 = t_ns[fit][0]
    tau_guess = max(1e-3, np.interp(1 - np.exp(-1), share[after], t_ns[after]) - step_ns)

    def model(t, final, amplitude, tau):
        return final - amplitude * np.exp(-(t - t0) / tau)

    try:
        (final, amplitude, tau), _ = curve_fit(model, t_ns[fit], v[fit],
                                               p0=(guess_final, guess_final - v[fit][0], tau_guess))
    except RuntimeError as failure:
        raise SpiceError(f"trimsettle: no exponential fits ({failure})") from None
    residual = np.max(np.abs(model(t_ns[fit], final, amplitude, tau) - v[fit]))
    if not np.isfinite(tau) or tau <= 0 or residual > 0.05 * abs(final - before):
        raise SpiceError(f"trimsettle: single-pole fit off by {residual:.2f} mV (tau {tau:.2f} ns)")
    return float(tau)


# clocks

def measure_pi(run, points, summer_cm, clocks, clock_rise):
    """Data-clock delay from the bench's I clock at all 64 codes at the corner, and at code 0 at every
    point, in ps.

    One run steps the code by PI_TABLE_STEP once a clock period after the clock path has settled for
    three periods. Each change comes about half a UI after the data clock's rising edge for the code
    before, away from both edges, and the next rising edge is read for the new code. The codes between
    are interpolated (pi_codes_between). The code-0 delay is the first rising edge after
    PI_SETTLED_PS, as in the grid points' own runs.
    """
    step = PERIOD / 64
    codes = list(range(0, 64, PI_TABLE_STEP))
    first = clock_rise + PI_DELAY_GUESS_PS + 3 * PERIOD + UI / 2
    changes = [first + (number - 1) * (PERIOD + PI_TABLE_STEP * step) for number in range(1, len(codes))]
    table_stop = changes[-1] + PERIOD
    grid_stop = changes[0]
    run.spice("pi", decks.pi_deck(clocks, points, summer_cm, codes, changes, table_stop, grid_stop, "pi"))

    grid = []
    for index, (vdd, _) in enumerate(points):
        t, v = measure.read_wrdata(run.path(f"pi.p{index}"), ["ck"])
        t = t * 1e12
        edges = crossings(t, v["ck"], vdd / 2)
        grid.append((rising_after(t, v["ck"], vdd / 2, PI_SETTLED_PS, f"pi point {index}") - clock_rise) % PERIOD)
        if index == 0:
            measured = pi_table(edges, crossings(t, v["ck"], vdd / 2, rising=False), changes, table_stop,
                                clock_rise)
    table = pi_codes_between(codes, measured)
    grid = np.array(grid)
    grid = table[0] + (grid - grid[0] + PERIOD / 2) % PERIOD - PERIOD / 2
    return table, grid


def pi_codes_between(codes, delays):
    """All 64 codes' delays from those measured at every PI_TABLE_STEP-th code, in ps.

    The interpolator's error against a straight line repeats in each quadrant and turns at the
    quadrant's ends, where a sign wire changes, so the codes between are taken from a cubic through
    the measured codes of their own quadrant and both its ends. At tt this stays within 1.6 ps of
    a table measured at every code.
    """
    from scipy.interpolate import CubicSpline

    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    step = PERIOD / 64
    if codes.size != delays.size or not np.array_equal(codes, np.arange(0, 64, PI_TABLE_STEP)):
        raise ValueError(f"interpolator codes {codes.tolist()} are not every {PI_TABLE_STEP}th from 0")
    knots = np.append(codes, 64)
    residual = np.append(delays, delays[0] + PERIOD) - knots * step
    table = np.empty(64)
    for quadrant in range(4):
        mine = (knots >= 16 * quadrant) & (knots <= 16 * quadrant + 16)
        inside = np.arange(16 * quadrant, 16 * quadrant + 16)
        table[inside] = CubicSpline(knots[mine], residual[mine])(inside) + inside * step
    return table


def pi_table(rises, falls, changes, stop_ps, clock_rise):
    """Delay of each code's rising edge from the bench clock, unwrapped, in ps. Code 0's edge is the one
    between PI_SETTLED_PS and the first change, and every later code's the one between its own change
    and the next."""
    bounds = [PI_SETTLED_PS] + list(changes) + [stop_ps]
    delays = []
    for code in range(len(bounds) - 1):
        inside = rises[(rises > bounds[code]) & (rises < bounds[code + 1])]
        if inside.size != 1:
            raise SpiceError(f"pi: {inside.size} clock edges for code {code}, one expected")
        delays.append((inside[0] - clock_rise) % PERIOD)
    near = np.min(np.abs(np.concatenate((rises, falls))[:, None] - np.array(changes)[None, :]))
    if near < 100.0:
        raise SpiceError(f"pi: a code change came {near:.0f} ps from a clock edge")
    return np.unwrap(np.array(delays) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)


def measure_calibration(run, clocks, clock_rise, summer_cm, vga_cm):
    """Clock delays at code 0 for all three interpolators, in the lane's clock paths with every block
    that they clock, read after the clock path has settled as in the interpolator's own run. The
    lane's data path, which these delays do not see, is left out: at tt and ss_cold the whole lane
    gave the same delays within 0.6 ps."""
    codes = decks.Codes(pi_data=0, pi_edge=0, pi_error=0)
    stop = PI_SETTLED_PS + PERIOD + 100.0
    run.spice("calibration", decks.clock_tree_deck(codes, clocks, summer_cm, vga_cm, "calibration.txt", stop))
    names = ["ckd", "ckdb", "cke", "ckeb", "ckr", "ckrb"]
    t, v = measure.read_wrdata(run.path("calibration.txt"), names + ["bias_loop"])
    bias_started(v["bias_loop"], "calibration")
    t = t * 1e12
    return {name: (rising_after(t, v[name], run.vdd / 2, PI_SETTLED_PS, f"calibration {name}")
                   - clock_rise) % PERIOD for name in names}


def bias_started(loop_v, name, reference_v=0.6, tolerance_v=0.02):
    """rx_bias regulates its reference loop to the 0.6 V reference once started; a loop still short of
    it anywhere in the run leaves every bias current, and so every delay, off."""
    loop_v = np.atleast_1d(np.asarray(loop_v, dtype=float))
    worst = loop_v[np.argmax(np.abs(loop_v - reference_v))] if loop_v.size else np.nan
    if not abs(worst - reference_v) <= tolerance_v:
        raise SpiceError(f"{name}: the bias block's reference loop sits at {worst:.3f} V against "
                         f"{reference_v:.3f} V, so the bias has not started up")


def measure_aperture(run, vga_cm, summer_cm, clocks, clock_rise):
    """Sampling instant after the data slicer's clock edge, with the lane's data-clock load and the
    input at the summer's common mode, and the clock edge found in the window, both in ps. The clock
    buffer alone delays the bench clock by 100 to 900 ps at every corner, so its second edge lies in
    that window after the bench's second crossing."""
    second = clock_rise + PERIOD
    log = run.spice("aperture", decks.aperture_deck(clocks, run.vdd, vga_cm, summer_cm,
                                                    (second + 100, second + 900)))
    return aperture_from(echoed(log, "aperture", 3))


def aperture_from(rows):
    """Sampling instant after the clock edge and the edge itself, in ps, from the aperture deck's
    (edge, low, high) line."""
    if len(rows) != 1:
        raise SpiceError(f"aperture: {len(rows)} results, one expected")
    edge, low, high = rows[0]
    # the search spans +-150 ps, so an end of the bracket there means the decision never changed
    if not 0 < high - low <= 5e-12 or max(abs(low), abs(high)) > 149.9e-12:
        raise SpiceError(f"aperture: bisection ended at {low * 1e12:.1f} to {high * 1e12:.1f} ps")
    return 0.5 * (low + high) * 1e12, edge * 1e12


def summer_dc_gain(summer):
    """The summer's gain at the lowest measured frequency, which must be real and positive."""
    gain = complex(summer["h_re"][0], summer["h_im"][0])
    if not gain.real > 0 or abs(gain.imag) > 0.05 * gain.real:
        raise SpiceError(f"summer: gain {gain:.3f} at {summer['freq_hz'][0]:.3g} Hz is not a DC gain")
    return gain.real


def tap_step_plan(edge_ps, weights_mv, gain, margin_mv=TAP_STEP_MARGIN_MV):
    """The tap step deck's two transients, from a data-clock edge of the aperture deck (same clocks,
    same buffer and load), each tap's weight at code +15 and the summer's gain.

    The input is set from the weights so that the deciding slicer sees margin_mv at its edge, as the
    schematic bench's separate slicer inputs did, and so that the rest of the core keeps its
    decisions. With taps 1 and 3 on, the even decisions go from one to zero at the flip and the odd
    ones stay one, so the odd summer takes tap 1's step and, three bits on, tap 3's. Tap 2 alone
    would push its own half back, so it has a transient of its own, where the input changes sign
    and both halves follow it. Each flip comes after the previous edge of the half whose decision
    must not change yet, and as early as that allows, so the summer has settled from the input
    before the step is read.
    """
    w1, w2, w3 = (float(weights_mv[tap]) for tap in (1, 2, 3))
    if min(w1, w2, w3) <= margin_mv or gain <= 0:
        raise SpiceError(f"tapstep: weights {w1:.1f}/{w2:.1f}/{w3:.1f} mV and gain {gain:.3f} leave no margin")
    even = edge_ps + 2 * PERIOD
    odd = even + UI
    taps_1_3 = decks.TapStepSection(
        codes=(15, 0, 15), inputs=((w1 + w3 + margin_mv) / gain * 1e-3, (w1 + w3 - margin_mv) / gain * 1e-3),
        flip_ps=even - UI + 150, stop_ps=even + 2400,
        steps=[(1, even, (-100, 0), (800, 1200)), (3, even, (800, 1200), (1900, 2300))],
        checks=[("db_e", even - 250, 1), ("db_e", even + 1000, 0), ("db_o", even + 375, 1), ("db_o", even + 1625, 1)])
    tap_2 = decks.TapStepSection(
        codes=(0, 15, 0), inputs=((w2 + margin_mv) / gain * 1e-3, -(w2 + margin_mv) / gain * 1e-3),
        flip_ps=odd - PERIOD + UI / 2, stop_ps=odd + 1600,
        steps=[(2, odd, (-300, 0), (1100, 1500))],
        checks=[("db_o", odd - 250, 1), ("db_o", odd + 1000, 0)])
    return [taps_1_3, tap_2]


def measure_tap_timing(run, clocks, edge_ps, weights_mv, gain, vga_cm):
    """Delay and rise of each tap's step on the odd summer after the clock edge that decided it."""
    sections = tap_step_plan(edge_ps, weights_mv, gain)
    run.spice("tapstep", decks.tap_step_deck(clocks, run.vdd, run.temp, vga_cm, sections))
    delays, rises = [0.0] * 3, [0.0] * 3
    for index, section in enumerate(sections):
        t, v = measure.read_wrdata(run.path(f"tapstep.{index}"),
                                   ["ckd", "ckdb", "sop", "son", "db_e", "db_o", "bias_loop"])
        bias_started(v["bias_loop"], f"tapstep {index}")
        for tap, delay, rise in tap_steps(t * 1e12, v, section, run.vdd):
            delays[tap - 1], rises[tap - 1] = delay, rise
    return delays, rises


def tap_steps(t, v, section, vdd):
    """(tap, delay, rise) in ps for each step of one tap step transient: the delay from the deciding
    edge to the odd summer's 50 % point, and the rise from its 10 % to its 90 % point."""
    for node, at, level in section.checks:
        held = int(np.interp(at, t, v[node]) > vdd / 2)
        if held != level:
            raise SpiceError(f"tapstep: {node} is {held} at {at:.0f} ps where the plan needs {level}")
    out = (v["sop"] - v["son"]) * 1e3
    results = []
    for tap, planned, before_window, after_window in section.steps:
        clock = v["ckd"] if tap != 2 else v["ckdb"]
        deciding = rising_after(t, clock, vdd / 2, section.flip_ps, f"tapstep tap {tap}")
        if abs(deciding - planned) > 100:
            raise SpiceError(f"tapstep: tap {tap}'s deciding edge came at {deciding:.0f} ps, "
                             f"{planned:.0f} ps planned")
        grid = np.arange(deciding + before_window[0], deciding + after_window[1], 1.0)
        wave = np.interp(grid, t, out)
        before = np.median(wave[grid < deciding + before_window[1]])
        after = np.median(wave[grid > deciding + after_window[0]])
        if abs(after - before) < 20:
            raise SpiceError(f"tapstep: tap {tap} made no step ({after - before:.1f} mV)")
        share = (wave - before) / (after - before)
        window = (grid > deciding + before_window[1]) & (grid < deciding + after_window[0])
        marks = []
        for level in (0.1, 0.5, 0.9):
            found = crossings(grid[window], share[window], level)
            if found.size == 0:
                raise SpiceError(f"tapstep: tap {tap} never crossed {level:.0%} of its step")
            marks.append(found[0])
        results.append((tap, marks[1] - deciding, marks[2] - marks[0]))
    return results


def measure_retime(run, summer_cm, clocks, clock_rise):
    """Ranges of error-sample offsets against the data sample that the error path retimes right, in
    ps, with rswap low ("plain") and high ("swapped").

    A bisected limit lies between the last passing and the last failing trial's measured offset. A
    search of one trial (decks.RETIME_SEARCHES) checks that the window reaches it, so its limit is
    a bound at that trial, which must pass.
    """
    stop = clock_rise + (RETIME_BIT + 2) * PERIOD + 1000
    error_clock = clock_points(clock_rise, stop + 2 * PERIOD)
    data_text = "\n".join(line for line in clocks.splitlines() if "ckq" not in line) + "\n"
    log = run.spice("retime", decks.retime_deck(data_text, run.vdd, summer_cm, clock_rise, error_clock,
                                                RETIME_BIT))
    return {setting: retime_limits(echoed(log, f"retime {setting} upper", 3),
                                   echoed(log, f"retime {setting} lower", 3))
            for setting in ("plain", "swapped")}


def retime_limits(upper, lower):
    """Lower and upper window limits in ps from each search's (phi, measured offset, right) trials in
    seconds: each lies halfway between the last passing and the last failing trial's offset.

    Where every trial of a search passed, the window reaches past the search, and its outermost
    passing trial is taken as the limit, a bound. Where every trial failed, the window ends short of
    the search's inner end, which is an error."""
    limits = []
    for search, trials in (("upper", upper), ("lower", lower)):
        if not trials:
            raise SpiceError(f"retime: no {search} trials printed")
        if any(right not in (0.0, 1.0) for _, _, right in trials):
            raise SpiceError(f"retime: a {search} trial was judged neither right nor wrong")
        passed = [actual for _, actual, right in trials if right]
        failed = [actual for _, actual, right in trials if not right]
        if not passed:
            raise SpiceError(f"retime: the {search} limit lies inside the search "
                             f"(all {len(failed)} trials failed)")
        if not failed:
            limits.append((max(passed) if search == "upper" else min(passed)) * 1e12)
            continue
        limits.append(0.5 * (passed[-1] + failed[-1]) * 1e12)
    if limits[1] >= limits[0]:
        raise SpiceError(f"retime: the window from {limits[1]:.0f} to {limits[0]:.0f} ps is empty")
    return [limits[1], limits[0]]


def window_text(limits, setting):
    """A retiming window as text, the end of each one-trial search marked as the bound it is."""
    trials = {name: count for name, _, _, count in decks.RETIME_SEARCHES}
    ends = []
    for limit, search in zip(limits, ("lower", "upper")):
        bound = trials.get(f"{setting} {search}") == 1
        ends.append(f"{('at most ' if search == 'lower' else 'at least ') if bound else ''}{limit:+.1f}")
    return f"{ends[0]} to {ends[1]} ps"


def clock_points(clock_rise, stop_ps, low=1.0, high=1.5, edge=100.0):
    """The I clock's p line from its midpoint as (time_ps, volts), as stimulus.clock_lines makes it."""
    middle = (low + high) / 2
    points = [(0.0, middle), (clock_rise, middle), (clock_rise + edge / 2, high)]
    t = clock_rise + edge / 2
    while t < stop_ps:
        points += [(t + PERIOD / 2 - edge, high), (t + PERIOD / 2, low), (t + PERIOD - edge, low),
                   (t + PERIOD, high)]
        t += PERIOD
    return points


# all of it

def measure_blocks(run, t0_ps):
    """Every block parameter that the model reads, at the corner and along the drift path.

    t0_ps is when the bench driver sends bit 0 in the lane run that the model stands beside.
    """
    clocks, clock_rise = settled_clocks()
    points = drift_path(run.vdd, run.temp)
    started = time.process_time()

    blocks = {"corner": run.corner, "vdd": run.vdd, "temp": run.temp, "bit_rate": 1.6e9,
              "bench": {"t0_ps": t0_ps, "clock_i_rise_ps": clock_rise},
              "netlists": figure_netlists(run.sources)}
    corner, isolation_db, ac_grid, freq, common_modes = measure_ac(run, points)
    blocks.update(corner)
    blocks["vga_mute_isolation_db"] = isolation_db
    vga_cm = [cm[0] for cm in common_modes]
    summer_cm = [cm[1] for cm in common_modes]

    blocks["taps"], tap_grid, blocks["tap_update_ps"] = measure_taps(run, points, vga_cm)
    trim = measure_trim(run, points, summer_cm)

    table, grid_delays = measure_pi(run, points, summer_cm, clocks, clock_rise)
    lane_clocks = measure_calibration(run, clocks, clock_rise, summer_cm[0], vga_cm[0])
    shift = ((lane_clocks["ckd"] - table[0] + PERIOD / 2) % PERIOD - PERIOD / 2)
    blocks["pi"] = {"data_ck_ps": (table + shift).tolist(), "small_deck_ps": table.tolist()}
    blocks["clock_skew_ps"] = {"edge": lane_clocks["cke"] - lane_clocks["ckd"],
                               "error": lane_clocks["ckr"] - lane_clocks["ckd"]}

    aperture, edge = measure_aperture(run, vga_cm[0], summer_cm[0], clocks, clock_rise)
    blocks["slicer"] = {
        "trim_codes": trim[0]["codes"], "trim_threshold_mv": trim[0]["threshold_mv"],
        "trim_tau_ns": measure_trim_settling(run, summer_cm[0]),
        "aperture_ps": aperture,
    }
    weights = {tap: blocks["taps"]["weight_mv"][tap - 1][-1] for tap in (1, 2, 3)}
    blocks["tap_delay_ps"], blocks["tap_rise_ps"] = measure_tap_timing(
        run, clocks, edge, weights, summer_dc_gain(blocks["summer"]), vga_cm[0])
    blocks["retime_window_ps"] = measure_retime(run, summer_cm[0], clocks, clock_rise)

    blocks["grid"] = {
        "freq_hz": freq, "points": [
            {**ac_grid[i], "vga_cm": vga_cm[i], "summer_cm": summer_cm[i],
             "taps": {str(tap): entry for tap, entry in tap_grid[i].items()},
             "trim": {"codes": trim[i]["codes"], "threshold_mv": trim[i]["threshold_mv"]},
             "pi": {"code0_ps": float(grid_delays[i])}}
            for i in range(len(points))]}
    blocks["cpu_s"] = dict(run.cpu) | {"python": time.process_time() - started}
    return blocks


def report(blocks, bench="lane"):
    """The block figures, the netlists they came from and each deck's CPU time, as log lines that carry
    no figure for signoff."""
    netlists = blocks["netlists"]
    slicer = blocks["slicer"]
    steps = ", ".join(f"{code:+d}: {mv:.2f}" for code, mv in zip(slicer["trim_codes"], slicer["trim_threshold_mv"]))
    lines = ["netlists: " + "; ".join(f"{figure} {cells}" for figure, cells in netlists.items()),
             f"trim threshold shift by code, mV ({netlists['trim']}): {steps}",
             f"trim DAC time constant ({netlists['trim']}): {slicer['trim_tau_ns']:.2f} ns",
             f"sampling instant after the clock edge ({netlists['aperture']}): {slicer['aperture_ps']:.1f} ps",
             f"VGA mute isolation ({netlists['vga']}): {blocks['vga_mute_isolation_db']:.1f} dB",
             f"error retiming window, rswap low ({netlists['retime']}): "
             + window_text(blocks["retime_window_ps"]["plain"], "plain"),
             f"error retiming window, rswap high ({netlists['retime']}): "
             + window_text(blocks["retime_window_ps"]["swapped"], "swapped"),
             f"tap update delay and settling ({netlists['tap_update']}): " + ", ".join(
                 f"tap {k + 1} {d:.0f}/{r:.0f} ps" for k, (d, r) in
                 enumerate(zip(blocks["tap_update_ps"]["delay"], blocks["tap_update_ps"]["rise"]))),
             f"tap delay and rise after the deciding edge ({netlists['tap_timing']}): " + ", ".join(
                 f"tap {k + 1} {d:.0f}/{r:.0f} ps" for k, (d, r) in
                 enumerate(zip(blocks["tap_delay_ps"], blocks["tap_rise_ps"])))]
    for point in blocks["grid"]["points"]:
        trim = ", ".join(f"{mv:.2f}" for mv in point["trim"]["threshold_mv"])
        lines.append(f"grid {point['vdd']:.2f} V {point['temp']:.0f} C: tap 1 at +15 "
                     f"{point['taps']['1']['weight_mv'][-1]:.2f} mV ({netlists['taps']}), trim at "
                     f"{point['trim']['codes']} {trim} mV ({netlists['trim']}), data clock at code 0 "
                     f"{point['pi']['code0_ps']:.1f} ps ({netlists['pi']})")
    lines.append("block decks, CPU s: " + ", ".join(f"{name} {cpu:.1f}" for name, cpu in blocks["cpu_s"].items())
                 + f"; total {sum(blocks['cpu_s'].values()):.0f}")
    for line in lines:
        print(f"{bench}: {line}")
