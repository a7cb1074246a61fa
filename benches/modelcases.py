"""Cases of the model bench, each a cocotb test that runner.run_case starts with its parameters."""
import pickle
import time
from pathlib import Path

import cocotb
import numpy as np

from cases import parameters, save
from logicbench import CONTROL_DEFAULT, FREEZE, PRBS_CLEAR, STEPS, LogicBench, ModelPlant, signed
from model import contour, prbs
from model.drift import AGGRESSOR_SEED
from model.lane import PI_CODES, UI_PS
from modelbench import (ADAPTED, GAIN_RAILS, LIMITS, MAX_SCAN_POINTS, SEARCH_POINTS, TAP_RAIL,
                        FAR_END_SEED, TRIM_RAIL, WORD_BITS, choose_phases, counted_words, find_edge, lane_codes,
                        words_at_codes)

TRACKING = STEPS.index("tracking")
TRAINED_WORDS = 256
PRBS31 = 2 << 8


def load(params):
    lane = pickle.loads(Path(params["lane"]).read_bytes())
    drift = pickle.loads(Path(params["drift"]).read_bytes())
    return lane, drift


class Timed:
    """A plant whose words are timed, so the session can say what the model cost."""

    def __init__(self, plant):
        self.plant = plant
        self.cpu_s = 0.0

    def word(self, codes, error_codes):
        started = time.process_time()
        out = self.plant.word(codes, error_codes)
        self.cpu_s += time.process_time() - started
        return out


def far_end(words):
    return prbs.prbs31(WORD_BITS * (words + 64), FAR_END_SEED)


def circular_mean(phases_ps):
    """Mean and rms spread of sampling phases, taken on the UI circle."""
    angles = 2 * np.pi * np.asarray(phases_ps) / UI_PS
    mean = np.angle(np.mean(np.exp(1j * angles))) * UI_PS / (2 * np.pi)
    spread = (np.asarray(phases_ps) - mean + UI_PS / 2) % UI_PS - UI_PS / 2
    return float(mean), float(np.sqrt(np.mean(spread ** 2)))


def clock_recorder(bench):
    """Data PI code and scan offset on the wires of every word, in the order the words ran."""
    words = []

    def watcher(word, wires):
        offset = (wires.pi_error - wires.pi_data + PI_CODES // 2) % PI_CODES - PI_CODES // 2
        words.append((wires.pi_data, offset))

    bench.watchers.append(watcher)
    return words


class Scanner:
    """Scan points through the registers with the loops frozen, and the record of each."""

    def __init__(self, bench, bits, ber, clock):
        self.bench = bench
        self.bits = bits
        self.ber = ber
        self.clock = clock
        self.points = []

    async def point(self, phase, threshold, half, kind):
        first = self.bench.words
        result = await self.bench.scan_point(phase, threshold, half, self.bits,
                                             control=CONTROL_DEFAULT | FREEZE, wait=True)
        counted, ones = result["counted"], result["ones"]
        base = {"upper": ones, "lower": counted - ones, "phase": counted}[kind]
        rate = result["mismatches"] / base if base else float("inf")
        codes = counted_words(self.clock, first, phase, self.bits)
        record = {"kind": kind, "phase": phase, "threshold": threshold, "half": half,
                  "mismatches": result["mismatches"], "counted": counted, "ones": ones,
                  "base": base, "rate": rate, "inside": rate <= self.ber,
                  "state": result["state"], "words": self.bench.words - first,
                  "data_codes": {int(code): int(n) for code, n in
                                 zip(*np.unique(codes, return_counts=True))}}
        self.points.append(record)
        return record


@cocotb.test()
async def scan(dut):
    """Start-up at 0 ppm, then the contour at the scan BER bisected point by point."""
    params = parameters()
    lane, _ = load(params)
    bits, ber = params["bits"], params["ber"]
    low, high = params["range"]
    plan_words = (MAX_SCAN_POINTS + 8) * (bits // 8 + 120)
    bits_sent = far_end(params["start_words"] + plan_words)
    plant = Timed(ModelPlant(lane, bits_sent, ppm=params["ppm"], noise_mv=params["noise_mv"],
                             jitter_ps=params["jitter_ps"], seed=params["seed"],
                             aggressor_bits=prbs.prbs31(bits_sent.size, AGGRESSOR_SEED)))
    bench = LogicBench(dut, plant)
    bench.start()
    clock = clock_recorder(bench)
    record = {"faults": [], "edges": [], "points": []}

    reached = await bench.start_up(params["start_words"])
    record["tracking_word"] = bench.words
    if not reached:
        record["error"] = f"no tracking in {params['start_words']} words ({STEPS[bench.wires.step]})"
        save(record)
        return
    await bench.run(TRAINED_WORDS)

    # codes frozen, then the statistical eye for the same codes and data phase
    await bench.write("control", CONTROL_DEFAULT | FREEZE)
    await bench.run(2)
    found = await bench.read_codes()
    record["codes"] = found
    record["faults"] = await bench.faults()
    trained = [code for code, _ in clock[-TRAINED_WORDS:]]
    record["trained_pi"] = int(np.bincount(trained, minlength=PI_CODES).argmax())
    record["trained_phase_ps"], _ = circular_mean([lane.sample_phase(code) for code in trained])
    record["trained_words"] = len(trained)
    codes = lane_codes({**found, "pi_data": record["trained_pi"]})
    trims = found["offsets"][2:4]
    centres = [contour.centre_code(lane, half, trims[half]) for half in (0, 1)]
    record["centre_codes"] = centres
    record["trims"] = list(trims)
    eye = contour.scan_eye(lane, codes, list(range(low, high + 1)), record["trained_phase_ps"],
                           noise_mv=params["noise_mv"], jitter_ps=params["jitter_ps"])
    try:
        predicted_left, _, zero_rates = contour.phase_edges(eye, lane, 0, trims[0], ber, centres[0])
        _, predicted_right, _ = contour.phase_edges(eye, lane, 1, trims[1], ber, centres[1])
    except ValueError as closed:
        # no contour to hold the scan to; the points are not measured, so the bench prints
        # no scan figure and says why
        record["no_contour"] = str(closed)
        await bench.scan_off()
        record["words"] = bench.words
        save(record)
        return
    phases = choose_phases(predicted_left.inside, predicted_right.inside, params["phases"])
    predicted = {half: contour.threshold_edges(eye, lane, half, trims[half], ber) for half in (0, 1)}
    index = {int(offset): i for i, offset in enumerate(eye.offsets)}
    record["contour"] = [{"offset": int(offset), "phase_ps": float(eye.phases_ps[i]),
                          "upper_mv": contour.level_at(eye, i, ber), "rate_at_centre": zero_rates[int(offset)]}
                         for i, offset in enumerate(eye.offsets)]

    scanner = Scanner(bench, bits, ber, clock)
    searches = [("phase", 0, None, predicted_left)]
    for number, phase in enumerate(phases):
        half = number // 2 % 2
        upper, lower, _ = predicted[half]
        if number % 2 == 0:
            searches.append(("upper", half, phase, upper[index[phase]]))
        else:
            searches.append(("lower", half, phase, lower[index[phase]]))
    searches.append(("phase", 1, None, predicted_right))

    # Left edge on the even half, then the phases from left to right, alternating the side of
    # the contour and, in pairs, the half, then the right edge on the odd half. Every search
    # keeps two points for each one after it, so a poor prediction cannot run the scan away.
    for number, (kind, half, phase, start) in enumerate(searches):
        first = len(scanner.points)
        later = len(searches) - number - 1
        allowed = max(2, min(SEARCH_POINTS, MAX_SCAN_POINTS - first - 2 * later))
        if kind == "phase":
            span = (low, high)

            async def probe(code, half=half):
                return (await scanner.point(code, centres[half], half, kind))["inside"]
        else:
            span = (-TRIM_RAIL - trims[half], TRIM_RAIL - trims[half])

            async def probe(code, half=half, phase=phase, kind=kind):
                return (await scanner.point(phase, code, half, kind))["inside"]
        measured = await find_edge(probe, start.inside, start.outward, *span, points=allowed)
        record["edges"].append({
            "kind": kind, "half": half, "phase": phase, "start": start.position,
            "outward": start.outward, "measured": measured.position, "found": measured.found,
            "point_numbers": list(range(first, len(scanner.points))),
            "points": [{"code": point["phase"] if kind == "phase" else point["threshold"],
                        "mismatches": point["mismatches"], "base": point["base"]}
                       for point in scanner.points[first:]]})

    after = await bench.read_codes()
    await bench.scan_off()
    held = all(found[key] == after[key] for key in ("gain", "taps", "offsets"))
    record["codes_held"] = held
    record["faults"] = await bench.faults()
    record["points"] = scanner.points
    record["words"] = bench.words
    counting = words_at_codes(scanner.points)
    record["scan_phase_ps"], record["scan_phase_rms_ps"] = circular_mean(
        np.repeat([lane.sample_phase(code) for code in counting], list(counting.values())))
    record["wire_break_count"] = len(bench.breaks)
    record["model_cpu_s"] = plant.cpu_s
    save(record)


class RailWatch:
    """Extremes of the adapted codes over the run, and the first word each reached a rail."""

    def __init__(self):
        self.rails = {}
        self.ranges = {}

    def see(self, word, name, value, tracking):
        at_rail = (value in GAIN_RAILS if name == "gain" else
                   abs(value) >= TAP_RAIL if name.startswith("tap") else abs(value) >= TRIM_RAIL)
        if at_rail and name not in self.rails:
            self.rails[name] = word
        if tracking:
            low, high = self.ranges.get(name, (value, value))
            self.ranges[name] = (min(low, value), max(high, value))

    def wires(self, word, wires):
        tracking = wires.step == TRACKING
        self.see(word, "gain", wires.gain, tracking)
        for k, tap in enumerate(wires.taps):
            self.see(word, f"tap{k + 1}", tap, tracking)
        for name, value in zip(ADAPTED[4:], wires.trims):
            if "error" not in name:
                self.see(word, name, value, tracking)


@cocotb.test()
async def drift(dut):
    """Start-up at +100 ppm, then tracking while the plant follows the drift path."""
    params = parameters()
    lane, model = load(params)
    schedule = params["schedule"]
    words = (params["start_words"] + schedule["settle_words"] + schedule["ramp_words"]
             + schedule["hold_words"] + 64)
    plant = model.plant(schedule, far_end(words), params["ppm"], params["noise_mv"],
                        params["jitter_ps"], params["seed"])
    timed = Timed(plant)
    bench = LogicBench(dut, timed)
    record = {"faults": []}
    rails = RailWatch()
    opening_cpu = [0.0]
    openings = {"count": 0, "least": None}
    marks = {}
    trace = []

    def watcher(word, wires):
        rails.wires(word, wires)
        if wires.step != TRACKING:
            return
        if "tracking" not in marks:
            marks["tracking"] = word
            marks["slips"] = plant.slips
            marks["path"] = word + schedule["settle_words"]
        if word == marks["path"]:
            plant.start_path()
        if (word - marks["tracking"]) % params["opening_words"] == 0:
            codes, _ = wires.codes()
            started = time.process_time()
            value = plant.opening_mv(codes)
            opening_cpu[0] += time.process_time() - started
            openings["count"] += 1
            if openings["least"] is None or value < openings["least"]["mv"]:
                openings["least"] = {"mv": value, "word": word, "gain": wires.gain,
                                     "taps": list(wires.taps), "pi_data": wires.pi_data}
        if word % 64 == 0:
            trace.append([word, wires.gain, *wires.taps, *wires.trims, wires.pi_data])

    bench.watchers.append(watcher)
    bench.start()
    await bench.power_on()
    await bench.run(8)
    record["limits"] = {name: await bench.read(name) for name in LIMITS}

    async def poll_error_trims(until):
        """Read the error slicers' own trims, which the wires only carry with the threshold added,
        for as long as until() holds."""
        while until():
            value = await bench.read("trim_error")
            tracking = bench.wires is not None and bench.wires.step == TRACKING
            for half, name in enumerate(("trim_error_even", "trim_error_odd")):
                rails.see(bench.words, name, signed(value >> (8 * half), 7), tracking)

    await poll_error_trims(lambda: bench.words < params["start_words"]
                           and (bench.wires is None or bench.wires.step != TRACKING))
    if "tracking" not in marks:
        record["error"] = f"no tracking in {params['start_words']} words"
        save(record)
        return
    await bench.write("control", CONTROL_DEFAULT | PRBS31)
    await bench.write("command", PRBS_CLEAR)
    end = marks["path"] + schedule["ramp_words"] + schedule["hold_words"]
    await poll_error_trims(lambda: bench.words < end)

    record["prbs_errors"] = await bench.read("prbs_errors")
    record["prbs_words"] = await bench.read("prbs_words")
    record["prbs_locked"] = (await bench.read("status")) >> 5 & 1
    record["faults"] = await bench.faults()
    record["codes"] = await bench.read_codes()
    record["step_at_end"] = STEPS[bench.wires.step]
    record.update({"tracking_word": marks["tracking"], "path_word": marks["path"], "words": bench.words,
                   "slips": plant.slips - marks["slips"], "least_opening": openings["least"],
                   "openings": openings["count"], "rails": rails.rails,
                   "ranges": {name: list(span) for name, span in rails.ranges.items()},
                   "trace": trace, "wire_break_count": len(bench.breaks), "model_cpu_s": timed.cpu_s,
                   "opening_cpu_s": opening_cpu[0], "opening_eyes": plant.opening_eyes()})
    save(record)
