#!/usr/bin/env python3
"""Model bench: rx_logic on the model of one corner, through a drift run and an eye scan.

The logic runs from power-on under cocotb with the far end live, closing every loop through the
model's sample-level path, in two sessions. The drift session trains under PRBS31 at +100 ppm,
reaches tracking and stays in it while the plant follows the drift path: it starts at the
corner's own supply and temperature, ramps the temperature to the far end of -40 to 125 C and
then steps the supply to the other end of its 5 %. The scan session trains at 0 ppm and bisects
the eye-scan contour at 1e-3 through the registers, which is then held against the statistical
eye of the same lane and codes (model/contour.py). Both use 1 mV rms noise, 10 ps rms jitter and
fixed seeds. All figures are from the model.

How long the drift run must be. Each loop's fastest rate follows from its limits in the tracking
step (doc/logic.md):

- gain and taps step once their votes reach the limit, 32 shifted left by 2 in tracking, so 128.
  A word gives one vote for each usable error sample, the 8 or so of its 16 samples whose data
  decision has the frame's sign, and 16 words of every 256-word frame are blanked, so at most
  7.5 votes a word and 0.059 codes a word.
- the midpoint loop moves the data and error trims of a half by one code at the end of each pair
  of frames, 1/512 code a word.
- the edge-offset loop steps at 512 votes, of at most about 4 transitions a word in each half,
  0.0078 codes a word.
- the CDR's proportional path moves a quarter code for each word's vote, 0.25 codes a word,
  while the integral path carries the 100 ppm.

How fast they must move comes from the parameters' change along the path. The reference
adaptation (model.adapt) is run on the lane at each of the path's three points (trained, end of
the ramp, after the supply step, the last two with the slicers' whole drift), and each loop's code
change between two points is the distance it has to travel. The ramp lasts long enough that each loop needs at most a tenth of its fastest
rate, ramp words = max over the loops of 10 x change / rate. A step cannot be followed at any
rate, so after it the run holds for ten times the words that each loop needs to travel the
step's change. Neither part is shorter than 1024 words (two midpoint decisions). For example a
data slicer whose trim code moves by one over the ramp needs 5120 words, and 7 gain codes (5.6 dB
at 0.8 dB a code) need 1190, so the midpoint loop sets the length.
"""

import copy
import json
import math
import os
import pickle
import resource
import sys
import time
from pathlib import Path

# one BLAS thread, set before NumPy loads it
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
for entry in (ROOT, ROOT / "logic" / "tb", ROOT / "benches"):
    if str(entry) not in sys.path:
        sys.path.insert(0, str(entry))

import runner  # noqa: E402
from model import contour, plots  # noqa: E402
from model.lane import UI_PS  # noqa: E402

BLOCKS = ROOT / "tests" / "cases" / "blocks_tt.json"

NOISE_MV = 1.0
JITTER_PS = 10.0
SEED = 1

# The far end's PRBS31 starts from this state, the first 32 bits of the fractional part of the
# square root of 2. From the all-ones state the first million bits hold two to four times as many
# runs of 12 or more as independent bits, which the statistical eye assumes, and an error sample
# 12 codes before the data sample then mismatched eight times as often as the eye predicts.
FAR_END_SEED = 0x6A09E667
DRIFT_PPM = 100.0
SCAN_PPM = 0.0
# the sequencer's time-outs add up to 5696 words, so tracking comes within this however it goes
START_WORDS = 6144
SETTLE_WORDS = 512
MIN_PART_WORDS = 1024
OPENING_WORDS = 8
SEARCH_POINTS = 8
MAX_SCAN_POINTS = 32
# points the statistical side may take to find an edge again; it costs no scan words
REPLAY_POINTS = 64
SCAN_BITS = 20000
SCAN_PHASES = 9
SCAN_RANGE = (-24, 24)
OPENING_BER = 1e-12
WIDTH_BER = 1e-15
# the eye plot's contours besides WIDTH_BER
PLOT_BERS = (1e-3, 1e-6, 1e-9, 1e-12)

# The logic bench's slicer offsets (data, error, edge; even, odd), within the 33 mV that the
# slicer bench measured before trim, so that every slicer has to be trimmed.
OFFSETS_MV = [23.0, -17.5, 31.2, -8.4, 12.7, -26.3]

# bound on a trimmed slicer's drift over the supply and temperature grid, the slicer_drift row
SLICER_DRIFT_MV = 8.0

# loop defaults of rx_logic, which the drift session reads back from the registers
LIMITS = {"gain_limit": 32, "tap_limit": 32, "offset_limit": 512, "track_shift": 2,
          "frame_words": 256, "cdr_gains": 1024 | 2 << 16}
# words the logic blanks after a threshold change, and the scanner after reaching a point's offset
BLANK_WORDS = 16
WORD_BITS = 16

# rails of the adapted codes
GAIN_RAILS = (0, 15)
TAP_RAIL = 15
TRIM_RAIL = 63
ADAPTED = ("gain", "tap1", "tap2", "tap3", "trim_data_even", "trim_data_odd", "trim_error_even",
           "trim_error_odd", "trim_edge_even", "trim_edge_odd")


def loop_rates(limits=LIMITS):
    """Fastest tracking rate of each loop in codes a word."""
    shift = limits["track_shift"]
    frame = limits["frame_words"]
    votes = WORD_BITS / 2 * (frame - BLANK_WORDS) / frame
    return {"gain": votes / (limits["gain_limit"] << shift),
            "taps": votes / (limits["tap_limit"] << shift),
            "midpoint": 1 / (2 * frame),
            "edge": (WORD_BITS / 4) / limits["offset_limit"],
            "cdr": (limits["cdr_gains"] & 0xFFF) / 4096}


def code_targets(lane):
    """Codes that each loop settles at on a lane, from the reference adaptation."""
    from model.adapt import adapt

    codes, _ = adapt(lane, seed=SEED, noise_mv=NOISE_MV, jitter_ps=JITTER_PS)
    return {"gain": np.array([codes.gain]), "taps": np.array(codes.taps),
            "midpoint": np.array(codes.offsets[:4]), "edge": np.array(codes.offsets[4:]),
            "cdr": np.array([codes.pi_data])}


def changes_along(points):
    """Largest code change of each loop over the ramp and over the supply step.

    points holds the lanes at "train", "ramped" and "stepped". A lane given at two points as the
    same object is adapted once, and one lane at all three has no change to adapt for.
    """
    lanes = [points[name] for name in ("train", "ramped", "stepped")]
    if all(lane is lanes[0] for lane in lanes):
        return {part: dict.fromkeys(("gain", "taps", "midpoint", "edge", "cdr"), 0.0)
                for part in ("ramp", "step")}
    targets = {}
    for name in ("train", "ramped", "stepped"):
        lane = points[name]
        known = [other for other in targets if points[other] is lane]
        targets[name] = targets[known[0]] if known else code_targets(lane)
    changes = {}
    for part, (start, end) in (("ramp", ("train", "ramped")), ("step", ("ramped", "stepped"))):
        changes[part] = {}
        for loop in targets[start]:
            difference = targets[end][loop] - targets[start][loop]
            if loop == "cdr":
                difference = (difference + 32) % 64 - 32
            changes[part][loop] = float(np.max(np.abs(difference)))
    return changes


def schedule_for(changes, rates):
    """Words of the ramp and of the hold after the step, each loop at a tenth of its rate."""
    def words(part):
        return max([MIN_PART_WORDS] + [math.ceil(10 * change / rates[loop])
                                       for loop, change in changes[part].items()])
    return {"settle_words": SETTLE_WORDS, "ramp_words": words("ramp"), "hold_words": words("step")}


async def find_edge(probe, start, outward, low, high, points=SEARCH_POINTS):
    """Edge on whole codes along one direction, searched from a predicted inside code.

    probe(code) measures one point and says whether it lies inside the contour. From an inside
    start the steps go outward, one code for two steps and doubling after, and the bracket is
    then bisected. From an outside start they go inward one code at a time, because the rate
    rises again past the far side of a narrow contour. After the given number of points, or at
    the end of the range, an edge not yet bracketed is a bound.
    """
    code = min(max(start, low), high)
    inside = outside = None
    step, probes = 1, 0
    while True:
        if await probe(code):
            inside = code
        else:
            outside = code
        probes += 1
        if inside is not None and outside is not None:
            break
        direction = outward if outside is None else -outward
        following = min(max(code + direction * step, low), high)
        if following == code or probes >= points:
            last = code if inside is not None else code - outward
            return contour.Edge(int(last), outward, found=False)
        code = following
        if outside is None and probes >= 2:
            step *= 2
    while abs(outside - inside) > 1 and probes < points:
        middle = inside + outward * (abs(outside - inside) // 2)
        if await probe(middle):
            inside = middle
        else:
            outside = middle
        probes += 1
    return contour.Edge(int(inside), outward, found=abs(outside - inside) == 1)


def choose_phases(left, right, count):
    """Up to count scan offsets spread over the inside of the predicted contour, its outermost
    offsets left out unless it is too narrow for anything else."""
    if right < left:
        raise ValueError(f"contour from offset {left} to {right}")
    inner = (left + 1, right - 1) if right - left >= 2 else (left, right)
    chosen = np.unique(np.round(np.linspace(*inner, count)).astype(int))
    return [int(offset) for offset in chosen]


def with_offsets(lane, offsets_mv):
    """A copy of the lane whose six slicers carry the given offsets."""
    if offsets_mv is None:
        return lane
    offsets = np.asarray(offsets_mv, dtype=float)
    if offsets.shape != (6,) or not np.all(np.isfinite(offsets)):
        raise ValueError(f"slicer offsets {offsets_mv!r} must be six finite values in mV")
    lane = copy.copy(lane)
    lane.offset_mv = offsets
    return lane


def check_retime_windows(lane, span=SCAN_RANGE):
    """Fails unless each retiming window holds every error sample that the logic can set with its
    rswap setting: low from the scan range's start up to offset 0, high from offset 0 (where the
    scanner switches it) to the range's end. The block decks only check the windows that far, and
    the sample path would take a bit outside them for the slicer's previous decision."""
    from model.lane import PI_CODES

    for rswap, offsets in ((0, range(span[0], 1)), (1, range(0, span[1] + 1))):
        window = lane.retime_window_ps[rswap]
        if window is None:
            continue
        samples = [lane.error_offset_ps(code, offset) for code in range(PI_CODES) for offset in offsets]
        if min(samples) < window[0] or max(samples) > window[1]:
            raise ValueError(f"the retiming window with rswap {'high' if rswap else 'low'}, "
                             f"{window[0]:.0f} to {window[1]:.0f} ps, does not hold the logic's error "
                             f"samples from {min(samples):.0f} to {max(samples):.0f} ps")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(lane, folder, drift, offsets_mv=OFFSETS_MV):
    """Drift run and eye scan of the logic on a corner's model; prints the figures and returns them.

    lane is the corner's model.lane.Lane, given the slicer offsets offsets_mv unless that is None.
    drift is the drift model (model.drift.DriftModel): points() gives the lanes at "train",
    "ramped" and "stepped", and plant(schedule, bits, ppm, noise_mv, jitter_ps, seed) the drift
    plant, with word, start_path, opening_mv and slips. It is pickled into folder for the
    simulator's Python, so it must be importable there. Raises runner.CaseError when a session
    cannot run, after printing what it has.
    """
    started, children = time.process_time(), children_cpu()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lane = with_offsets(lane, offsets_mv)
    check_retime_windows(lane)
    cpu = {}

    # run length from the path
    clock = time.process_time()
    rates = loop_rates()
    changes = changes_along(drift.points())
    schedule = schedule_for(changes, rates)
    cpu["run length"] = time.process_time() - clock
    print(f"model: drift plant: {type(drift).__name__}, slicer drift bound "
          f"{getattr(drift, 'mismatch_mv', 0.0):g} mV")
    for part in ("ramp", "step"):
        print(f"model: code changes over the {part}: " + ", ".join(
            f"{loop} {change:g} (at most {rates[loop]:.4g} a word)"
            for loop, change in changes[part].items()))
    print(f"model: drift run: {schedule['settle_words']} words in tracking, {schedule['ramp_words']} "
          f"words of temperature ramp, supply step, {schedule['hold_words']} words held")

    (folder / "lane.pickle").write_bytes(pickle.dumps(lane))
    (folder / "drift.pickle").write_bytes(pickle.dumps(drift))
    common = {"lane": str(folder / "lane.pickle"), "drift": str(folder / "drift.pickle"),
              "noise_mv": NOISE_MV, "jitter_ps": JITTER_PS, "seed": SEED, "start_words": START_WORDS}

    clock = children_cpu()
    simulation = runner.build(folder / "sim")
    cpu["Icarus build"] = children_cpu() - clock
    figures, failures = {}, []

    try:
        scan = runner.run_case(folder / "sim", "scan", {
            **common, "ppm": SCAN_PPM, "bits": SCAN_BITS, "phases": SCAN_PHASES,
            "range": SCAN_RANGE, "ber": contour.SCAN_BER},
            runner=simulation, module="modelcases", paths=[ROOT / "benches"])
        cpu["scan session"] = scan["cpu_s"]
        cpu["of which model path"] = scan.get("model_cpu_s", float("nan"))
        if "error" in scan:
            raise runner.CaseError(f"scan session: {scan['error']}")
        clock = time.process_time()
        figures.update(report_scan(scan, lane))
        cpu["scan prediction"] = time.process_time() - clock
        clock = time.process_time()
        eye = statistical_eye(lane, scan["codes"])
        figures["eye_width_1e15_ui"] = eye.width_ui(WIDTH_BER)
        cpu["eye width"] = time.process_time() - clock
        plot_scan(folder, scan, eye)
    except runner.CaseError as failure:
        failures.append(failure)

    try:
        run_drift = runner.run_case(folder / "sim", "drift", {
            **common, "ppm": DRIFT_PPM, "schedule": schedule, "opening_words": OPENING_WORDS},
            runner=simulation, module="modelcases", paths=[ROOT / "benches"])
        cpu["drift session"] = run_drift["cpu_s"]
        cpu["of which drift plant"] = run_drift.get("model_cpu_s", float("nan"))
        cpu[f"and its openings ({run_drift.get('opening_eyes', 0)} eyes)"] = run_drift.get("opening_cpu_s",
                                                                                       float("nan"))
        if "error" in run_drift:
            raise runner.CaseError(f"drift session: {run_drift['error']}")
        figures.update(report_drift(run_drift))
        if run_drift["limits"] != LIMITS:
            # the run length was worked out from the defaults
            failures.append(runner.CaseError(f"the logic's loop limits {run_drift['limits']} are "
                                             f"not the defaults {LIMITS}"))
    except runner.CaseError as failure:
        failures.append(failure)

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")
    total = time.process_time() - started + children_cpu() - children
    print("model: CPU s: " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in cpu.items())
          + f", drift run and scan {total:.1f}")
    if failures:
        raise runner.CaseError("; ".join(str(failure) for failure in failures))
    return figures


def lane_codes(found):
    from model.lane import Codes

    taps = found["taps"]
    return Codes(gain=found["gain"], tap1=taps[0], tap2=taps[1], tap3=taps[2], dlev=found["dlev"],
                 offsets=tuple(found["offsets"]), pi_data=found["pi_data"])


def statistical_eye(lane, found):
    """Statistical eye at the trained codes with the data clock moving, at 1e-3 to WIDTH_BER."""
    codes = lane_codes(found)
    phases = np.arange(-0.75 * UI_PS, 0.75 * UI_PS, 2.5)
    return lane.statistical_eye(codes, phases, noise_mv=NOISE_MV, jitter_ps=JITTER_PS,
                                bers=PLOT_BERS + (WIDTH_BER,), step_ps=2.5)


def plot_scan(folder, scan, eye):
    """The eye's contours by BER and the scan's edges against the statistical prediction."""
    corner = folder.parent.name
    plots.eye_contour_plot(folder / "eye_contours.png", eye,
                           f"Statistical eye at the trained codes, {corner} (model, benches/modelbench.py)")
    if "no_contour" not in scan:
        plots.scan_plot(folder / "scan.png", scan["edges"],
                        f"rx_logic eye scan at 1e-3 against the statistical eye, {corner} (model, benches/modelbench.py)")


def counted_words(clock, first, phase, bits):
    """Data PI codes of the words that a scan point counted. clock holds (data PI code, scan offset)
    of every word; the point's words are those from first on whose error clock sat at the point's
    offset, after the scanner's blanked words, for as many words as the count of one half's bits
    takes."""
    settled = [code for code, offset in clock[first:] if offset == phase][BLANK_WORDS:]
    return settled[:-(-bits // (WORD_BITS // 2))]


def words_at_codes(points):
    """Counted words at each data PI code over the given scan points."""
    total = {}
    for point in points:
        for code, count in point["data_codes"].items():
            total[int(code)] = total.get(int(code), 0) + count
    return total


def predict_edges(lane, scan, ber=contour.SCAN_BER, span=SCAN_RANGE):
    """Each scanned edge where the statistical eye puts it under the conditions of the scan.

    The statistical side searches each edge again from the same start and in the same way, each
    point at its own code taking the data clock spread over the PI codes that the scan's point
    there counted with (a point that the scan did not measure takes the spread of all the edge's
    points). Adds "predicted", "predicted_found" and the data clock's mean and spread to each edge.
    """
    import asyncio
    from dataclasses import replace

    codes = lane_codes({**scan["codes"], "pi_data": scan["trained_pi"]})
    trims, centres = scan["trims"], scan["centre_codes"]
    eyes = {}

    def rate(kind, half, offset, threshold, words_at):
        for code in words_at:
            if (code, offset) not in eyes:
                eyes[code, offset] = contour.scan_eye(lane, replace(codes, pi_data=code), [offset],
                                                      lane.sample_phase(code), noise_mv=NOISE_MV,
                                                      jitter_ps=JITTER_PS)
        mixed = contour.WanderingScanEye([eyes[code, offset] for code in words_at], list(words_at.values()))
        ones, zeros, both = mixed.rates(0, contour.error_threshold_mv(lane, half, trims[half], threshold))
        return float({"upper": ones, "lower": zeros, "phase": both}[kind])

    for edge in scan["edges"]:
        points = [scan["points"][number] for number in edge["point_numbers"]]
        kind, half = edge["kind"], edge["half"]
        pooled = words_at_codes(points)
        own = {(point["phase"] if kind == "phase" else point["threshold"]): words_at_codes([point])
               for point in points}

        async def probe(code, kind=kind, half=half, edge=edge, own=own, pooled=pooled):
            words_at = own.get(code, pooled)
            if kind == "phase":
                return rate(kind, half, code, centres[half], words_at) <= ber
            return rate(kind, half, edge["phase"], code, words_at) <= ber

        bounds = span if kind == "phase" else (-TRIM_RAIL - trims[half], TRIM_RAIL - trims[half])
        start = int(round(edge["start"] - edge["outward"] / 2))
        predicted = asyncio.run(find_edge(probe, start, edge["outward"], *bounds, points=REPLAY_POINTS))
        edge["predicted"] = predicted.position
        edge["predicted_found"] = predicted.found
        phases = np.repeat([lane.sample_phase(code) for code in pooled], list(pooled.values()))
        edge["data_phase_ps"] = float(np.mean(phases))
        edge["data_phase_rms_ps"] = float(np.std(phases))
    return len(eyes)


def report_scan(scan, lane):
    codes = scan["codes"]
    print(f"model: scan: trained at 0 ppm, gain {codes['gain']}, taps {codes['taps']}, trims "
          f"{codes['offsets']}, data PI {scan['trained_pi']}, fault flags "
          f"{', '.join(scan['faults']) or 'none'}")
    if "no_contour" in scan:
        print(f"model: scan: the statistical eye has no contour at the trained codes "
              f"({scan['no_contour']}), so no point was scanned and no scan figure is printed")
        return {}
    eyes = predict_edges(lane, scan)
    print(f"model: scan: data phase {scan['trained_phase_ps']:+.1f} ps from the cursor over the "
          f"{scan['trained_words']} words before the scan, {scan['scan_phase_ps']:+.1f} ps "
          f"({scan['scan_phase_rms_ps']:.1f} ps rms) while counting; phase edges at threshold "
          f"codes {scan['centre_codes']} (even, odd)")
    print(f"model: scan: statistical side searched again with each point's own data clock ({eyes} eyes)")
    print("model: scan: edge, half, at, search start (trained phase), predicted (data clock as counted), "
          "measured, difference, data phase while counted, points (code: mismatches/base)")
    for edge in scan["edges"]:
        where = f"offset {edge['phase']:+d}" if edge["kind"] != "phase" else "centre"
        points = " ".join(f"{point['code']:+d}:{point['mismatches']}/{point['base']}"
                          for point in edge["points"])
        print(f"model: scan: {edge['kind']:5s} {edge['half']} {where:11s} {edge['start']:+6.1f} "
              f"{edge['predicted']:+6.1f}{'' if edge['predicted_found'] else ' (bound)'} "
              f"{edge['measured']:+6.1f}{'' if edge['found'] else ' (bound)'} "
              f"{abs(edge['measured'] - edge['predicted']):4.1f}  "
              f"{edge['data_phase_ps']:+.1f}/{edge['data_phase_rms_ps']:.1f} ps  {points}")
    counted = [point["counted"] for point in scan["points"]]
    print(f"model: scan: {len(counted)} points, {scan['words']} words in the session; gain, taps "
          f"and trims {'held' if scan['codes_held'] else 'MOVED'} while scanning; "
          f"{scan['wire_break_count']} wire rule breaks; fault flags after the scan "
          f"{', '.join(scan['faults']) or 'none'}")

    figures = {"scan_bits_per_point": int(min(counted))}
    for figure, kinds in (("scan_phase_error_codes", ("phase",)),
                          ("scan_threshold_error_steps", ("upper", "lower"))):
        edges = [edge for edge in scan["edges"] if edge["kind"] in kinds]
        worst, _ = contour.worst_difference([edge["measured"] for edge in edges],
                                            [edge["predicted"] for edge in edges])
        if all(edge["found"] and edge["predicted_found"] for edge in edges):
            figures[figure] = worst
        else:
            # a bound is the least the difference can be, so it can prove no pass
            print(f"model: scan: {figure} is not printed: an edge was not bracketed within the "
                  f"search's points or the scan range, and the difference is at least {worst:.1f}")
    return figures


def report_drift(drift):
    print(f"model: drift: tracking from word {drift['tracking_word']}, {drift['words']} words in all, "
          f"step {drift['step_at_end']} at the end, fault flags {', '.join(drift['faults']) or 'none'}")
    low = drift["least_opening"]
    print(f"model: drift: least opening {low['mv']:.1f} mV at word {low['word']} (gain {low['gain']}, "
          f"taps {low['taps']}, data PI {low['pi_data']}), from {drift['openings']} samples")
    rails = drift["rails"]
    print("model: drift: codes at a rail: " + (", ".join(f"{name} at word {word}" for name, word
                                                          in rails.items()) or "none"))
    print(f"model: drift: code ranges from tracking on: " + ", ".join(
        f"{name} {low}..{high}" for name, (low, high) in drift["ranges"].items()))
    print(f"model: drift: PRBS31 checker {drift['prbs_errors']} errors in {16 * drift['prbs_words']} "
          f"bits, {'locked' if drift['prbs_locked'] else 'not locked'} at the end")
    return {"drift_opening_mv": low["mv"], "drift_codes_at_rail": len(rails),
            "drift_cdr_slips": int(drift["slips"])}


def main():
    from model import channel as channel_model
    from model.drift import DriftModel
    from model.lane import Lane

    blocks_file = Path(sys.argv[1]) if len(sys.argv) > 1 else BLOCKS
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "modelbench"))
    blocks = json.loads(blocks_file.read_text())
    print(f"model: blocks of {blocks.get('corner', 'an unnamed corner')} from {blocks_file}")
    started, children = time.process_time(), children_cpu()
    try:
        run(Lane.from_blocks(blocks, channel_model.load()), folder,
            DriftModel(blocks, offsets_mv=OFFSETS_MV, mismatch_mv=SLICER_DRIFT_MV))
    finally:
        print(f"cpu_s = {time.process_time() - started + children_cpu() - children:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (runner.CaseError, OSError, KeyError, ValueError) as failure:
        print(f"model: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
