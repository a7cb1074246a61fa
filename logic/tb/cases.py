"""Cases of the logic bench, each a cocotb test that runner.run_case starts with its parameters."""
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from logicbench import (CONTROL_DEFAULT, FAULTS, PRBS_CLEAR, STEPS, WORD_BITS, LogicBench,
                        ModelPlant, Wires)
from model import channel as channel_model
from model import prbs
from model.drift import AGGRESSOR_SEED
from model.lane import SLICERS, Lane

STEP_TRIM, STEP_UNMUTE, STEP_TRACKING = 1, 2, 6
TRIMMED_OFFSET_MV = 12.0
REFERENCE_CODES = 2
PRBS_ORDERS = {7: prbs.prbs7, 15: prbs.prbs15, 31: prbs.prbs31}


class Checks:
    """Named pass or fail results of one case, printed as they are made."""

    def __init__(self, case):
        self.case = case
        self.items = []

    def add(self, name, passed, detail=""):
        passed = bool(passed)
        self.items.append({"name": name, "passed": passed, "detail": detail})
        cocotb.log.info("%s %s: %s %s", "PASS" if passed else "FAIL", self.case, name, detail)
        return passed

    @property
    def failures(self):
        return sum(not item["passed"] for item in self.items)


def parameters():
    return json.loads(Path(os.environ["NIPE_LOGIC_PARAMS"]).read_text())


def save(results):
    Path(os.environ["NIPE_LOGIC_RESULTS"]).write_text(json.dumps(results, indent=1))


def model_lane(params):
    blocks = json.loads(Path(params["blocks"]).read_text())
    if params.get("offsets_mv") is not None:
        blocks.setdefault("slicer", {})["offset_mv"] = list(params["offsets_mv"])
    return Lane.from_blocks(blocks, channel_model.load(params.get("channel")))


def model_plant(lane, params, words):
    bits = prbs.prbs31(WORD_BITS * (words + 64))
    aggressor = prbs.prbs31(bits.size, AGGRESSOR_SEED) if params.get("fext", True) else None
    return ModelPlant(lane, bits, ppm=params.get("ppm", 0.0), noise_mv=params.get("noise_mv", 1.0),
                      jitter_ps=params.get("jitter_ps", 10.0), seed=params.get("seed", 1),
                      aggressor_bits=aggressor)


def follow_words(params):
    return params.get("follow_words", 3072) if params.get("shift_mv") else 0


def trim_residuals(lane, trims):
    """Offset left at each slicer: its own offset plus the trim code's threshold shift, in mV."""
    return {name: float(lane.offset_mv[i] + lane.trim_threshold_mv(code))
            for i, (name, code) in enumerate(zip(SLICERS, trims))}


def watch_trim(bench):
    """Record the trim codes on the wires in the word the sequencer leaves the trim step."""
    record = {}

    def watcher(word, wires):
        if "trims" not in record and wires.step > STEP_TRIM:
            record["trims"] = list(wires.trims)
            record["word"] = word

    bench.watchers.append(watcher)
    return record


def watch_codes(bench):
    """Gain, taps, data PI code and step on the wires, a list each, one entry a word."""
    trace = {name: [] for name in ("gain", "tap1", "tap2", "tap3", "pi_data", "step")}

    def watcher(word, wires):
        for name, value in (("gain", wires.gain), ("tap1", wires.taps[0]), ("tap2", wires.taps[1]),
                            ("tap3", wires.taps[2]), ("pi_data", wires.pi_data), ("step", wires.step)):
            trace[name].append(value)

    bench.watchers.append(watcher)
    return trace


async def bring_up(dut, params, checks, reference=False):
    """Power on with the far end live and run to tracking; the codes and a record of the run."""
    limit = params.get("words", 4000)
    lane = model_lane(params)
    scan_words = 8 * (params.get("scan_bits", 2048) // 8 + 200) if params.get("scan") else 0
    bench = LogicBench(dut, model_plant(lane, params, limit + params.get("track_words", 256)
                                        + scan_words + follow_words(params) + 512))
    bench.start()
    trim = watch_trim(bench)
    trace = watch_codes(bench) if params.get("trace") else None
    reached = await bench.start_up(limit)
    checks.add("reaches tracking", reached, f"step {STEPS[bench.wires.step]} after {bench.words} words")
    await bench.run(params.get("track_words", 256))

    codes = await bench.read_codes()
    faults = await bench.faults()
    checks.add("no fault flag", not faults, ", ".join(faults) or "none")
    checks.add("still tracking", bench.wires.step == STEP_TRACKING, STEPS[bench.wires.step])

    # registers against the wires, each read in the same word
    read = {"gain": codes["gain"], "taps": codes["taps"],
            "trims": codes["offsets"][0:2] + codes["error_codes"] + codes["offsets"][4:6],
            "pi_data": codes["pi_data"], "pi_edge": codes["pi_edge"], "pi_error": codes["pi_error"]}
    differ = [f"{key} {read[key]} against {codes['wires'][key]}" for key in read
              if read[key] != codes["wires"][key]]
    checks.add("registers read the codes on the wires", not differ, "; ".join(differ) or
               f"gain {read['gain']}, taps {read['taps']}, trims {read['trims']}, pi {read['pi_data']}")

    record = {"codes": codes, "faults": faults, "words": bench.words,
              "step_words": {STEPS[step]: word for step, word in sorted(bench.step_words.items())},
              "wire_breaks": [f"word {word}: {text}" for word, text in bench.breaks[:20]],
              "wire_break_count": len(bench.breaks)}
    if trace is not None:
        record["trace"] = trace
    if "trims" in trim:
        record["trim_codes"] = dict(zip(SLICERS, trim["trims"]))
        record["trim_residual_mv"] = trim_residuals(lane, trim["trims"])
    return bench, lane, record


def compare_reference(lane, params, codes, checks):
    """Gain and taps against model.adapt.adapt on the same lane, bits and frequency offset."""
    from model.adapt import Settings, adapt

    settings = Settings()
    bits = prbs.prbs31(settings.words * WORD_BITS + 64)
    reference, _ = adapt(lane, bits=bits, seed=params.get("seed", 1), ppm=params.get("ppm", 0.0),
                         noise_mv=params.get("noise_mv", 1.0), jitter_ps=params.get("jitter_ps", 10.0))
    ours = [codes["gain"]] + list(codes["taps"])
    theirs = [reference.gain] + list(reference.taps)
    worst = max(abs(a - b) for a, b in zip(ours, theirs))
    checks.add("gain and taps within 2 codes of the reference adaptation", worst <= REFERENCE_CODES,
               f"logic {ours}, reference {theirs}")
    return {"gain": reference.gain, "taps": list(reference.taps), "pi_data": reference.pi_data,
            "worst_difference": worst}


@cocotb.test()
async def startup(dut):
    """Start-up with the far end live through the mute, to tracking, against the reference."""
    params = parameters()
    checks = Checks(f"startup {params.get('ppm', 0.0):+g} ppm")
    bench, lane, record = await bring_up(dut, params, checks)

    checks.add("no wire rule broken", record["wire_break_count"] == 0,
               "; ".join(record["wire_breaks"][:3]))
    residuals = record.get("trim_residual_mv")
    checks.add("trim step ended", residuals is not None)
    if residuals is not None:
        worst = max(abs(value) for value in residuals.values())
        checks.add(f"offset after trim within {TRIMMED_OFFSET_MV:g} mV", worst <= TRIMMED_OFFSET_MV,
                   f"worst {worst:.2f} mV")
    if params.get("reference", True):
        record["reference"] = compare_reference(lane, params, record["codes"], checks)
    if params.get("scan"):
        record["scan"] = await scan_points(bench, params, checks)
    if params.get("shift_mv"):
        record["tracking"] = await follow_offsets(bench, lane, params, record["codes"], checks)

    record["checks"] = checks.items
    save(record)


@cocotb.test()
async def train(dut):
    """Start-up alone: the codes that the logic finds on the model."""
    params = parameters()
    checks = Checks("train")
    _, _, record = await bring_up(dut, params, checks)
    record["checks"] = checks.items
    save(record)


@cocotb.test()
async def calibration_fault(dut):
    """One slicer's offset beyond the trim range must raise that slicer's fault flag."""
    params = parameters()
    checks = Checks("calibration fault")
    slicer = params["slicer"]
    lane = model_lane(params)
    bench = LogicBench(dut, model_plant(lane, params, 1024))
    bench.start()
    trim = watch_trim(bench)
    await bench.power_on()

    ended = await bench.until(lambda wires: wires.step > STEP_TRIM, 600)
    await bench.run(4)
    faults = await bench.faults()
    flag = FAULTS[SLICERS.index(slicer)]
    others = [name for name in faults if name.startswith("trim_") and name != flag]
    checks.add("trim step ends", ended, f"after {bench.words} words")
    flagged = checks.add(f"{flag} raised", flag in faults, ", ".join(faults) or "no flag")
    checks.add("no other trim flag", not others, ", ".join(others) or "none")
    checks.add("code left at the rail", abs(trim.get("trims", [0] * 6)[SLICERS.index(slicer)]) == 63,
               f"codes {trim.get('trims')}")
    save({"flagged": int(flagged), "faults": faults, "trim_codes": trim.get("trims"),
          "checks": checks.items})


@cocotb.test()
async def word_clock_reset(dut):
    """The word clock stops while por_n holds the divider in reset; the logic must start again."""
    params = parameters()
    checks = Checks("word clock held in reset")
    lane = model_lane(params)
    bench = LogicBench(dut, model_plant(lane, params, 2048))
    bench.start()
    await bench.power_on()
    await bench.until(lambda wires: wires.step >= STEP_UNMUTE, 600)
    checks.add("first start-up leaves the trim step", bench.wires.step >= STEP_UNMUTE,
               STEPS[bench.wires.step])

    # hold reset mid-sequence, and count word-clock edges meanwhile
    await FallingEdge(dut.ck8)
    dut.por_n.value = 0
    edges = 0
    for _ in range(40):
        await Timer(10, "ns")
        edges += int(dut.ck8.value)
    held = Wires.decode(dut.observed.value.to_unsigned())
    checks.add("word clock stopped while held", edges == 0, f"{edges} high samples in 400 ns")
    checks.add("muted and back in reset at once", held.mute == 1 and held.step == 0,
               f"mute {held.mute}, step {STEPS[held.step]}")

    dut.por_n.value = 1
    released = bench.words
    reached = await bench.until(lambda wires: wires.step == STEP_TRIM, 16)
    checks.add("offset trim step after release", reached,
               f"step {STEPS[bench.wires.step]} {bench.words - released} words after release")
    done = await bench.until(lambda wires: wires.step >= STEP_UNMUTE, 600)
    checks.add("trim step completes after the restart", done, f"step {STEPS[bench.wires.step]}")
    save({"checks": checks.items})


class PrbsPlant:
    """Far end sending PRBS of a chosen order with chosen bits flipped; codes are ignored."""

    def __init__(self):
        self.bits = np.zeros(0, dtype=np.int8)
        self.word_index = 0
        self.flips = set()

    def send(self, order, words):
        self.bits = PRBS_ORDERS[order](WORD_BITS * words, 0x5A)
        self.word_index = 0
        self.flips = set()

    def word(self, codes, error_codes):
        start = WORD_BITS * self.word_index
        bits = np.zeros(WORD_BITS, dtype=np.int8)
        sent = self.bits[start:start + WORD_BITS]
        bits[:sent.size] = sent
        for bit in range(WORD_BITS):
            if (self.word_index, bit) in self.flips:
                bits[bit] ^= 1
        self.word_index += 1
        return {"data": bits, "edge": bits, "error": bits}


def is_prbs(bits, order):
    length, tap = {7: (7, 6), 15: (15, 14), 31: (31, 28)}[order]
    bits = np.asarray(bits, dtype=np.int8)
    return bool(np.all(bits[length:] == bits[:-length] ^ bits[length - tap:-tap]))


@cocotb.test()
async def prbs_checker(dut):
    """PRBS7, 15 and 31 through the checker with planted errors; the counts must be exact."""
    checks = Checks("prbs")
    plant = PrbsPlant()
    bench = LogicBench(dut, plant)
    bench.start()
    await bench.power_on()
    await bench.run(8)
    counts = {}

    # word offsets after the clear and the bits flipped in them: singles, a pair in one word,
    # errors in neighbouring words and one in the last bit of a word
    planted = [(10, 3), (20, 0), (20, 1), (30, 15), (31, 7), (32, 8), (50, 9), (70, 15), (71, 0),
               (90, 4)]
    for order, code in ((7, 0), (15, 1), (31, 2)):
        plant.send(order, 400)
        plant.flips = {(2, 5)}
        await bench.write("control", CONTROL_DEFAULT | code << 8)
        locked = False
        for _ in range(40):
            if (await bench.read("status")) >> 5 & 1:
                locked = True
                break
        checks.add(f"PRBS{order} checker locks", locked, f"after {plant.word_index} words")

        await bench.write("command", PRBS_CLEAR)
        await bench.run(4)
        base = plant.word_index + 4
        plant.flips = {(base + word, bit) for word, bit in planted}
        await bench.run(110)
        errors = await bench.read("prbs_errors")
        words = await bench.read("prbs_words")
        checks.add(f"PRBS{order} error count exact", errors == len(planted),
                   f"{errors} counted, {len(planted)} planted, over {words} words")
        still = (await bench.read("status")) >> 5 & 1
        checks.add(f"PRBS{order} stays locked", still == 1)
        counts[order] = {"errors": errors, "planted": len(planted), "words": words}

        # generator of the same order
        pattern = []
        for _ in range(8):
            await RisingEdge(dut.ck8)
            await FallingEdge(dut.ck8)
            value = dut.prbs_pattern.value.to_unsigned()
            pattern += [(value >> bit) & 1 for bit in range(WORD_BITS)]
        checks.add(f"PRBS{order} generator follows its polynomial", is_prbs(pattern, order))

    save({"counts": counts, "checks": checks.items})


async def follow_offsets(bench, lane, params, codes, checks):
    """In tracking, the even half's data and error slicers and the even edge slicer move up
    together; the midpoint and edge loops must follow them and leave the others alone."""
    shift = params["shift_mv"]
    moved = [SLICERS.index(name) for name in ("data_even", "error_even", "edge_even")]
    for index in moved:
        lane.offset_mv[index] += shift
    await bench.run(follow_words(params))
    before, after = codes["offsets"], (await bench.read_codes())["offsets"]

    expected = -shift / lane.trim_mv
    for index, name in enumerate(SLICERS):
        change = after[index] - before[index]
        detail = f"code {before[index]} to {after[index]}"
        if index in moved:
            checks.add(f"{name} follows {shift:+g} mV in tracking",
                       np.sign(change) == np.sign(expected) and 2 <= abs(change) <= abs(expected) + 1,
                       f"{detail}, {expected:+.1f} in full")
        else:
            checks.add(f"{name} holds in tracking", abs(change) <= 1, detail)
    faults = await bench.faults()
    checks.add("no fault flag while following", not faults, ", ".join(faults) or "none")
    return {"shift_mv": shift, "before": before, "after": after}


async def scan_points(bench, params, checks):
    """Scan points with known answers on the trained lane."""
    bits = params.get("scan_bits", 2048)
    points = []

    async def point(phase, threshold, half):
        result = await bench.scan_point(phase, threshold, half, bits)
        points.append(result)
        return result

    # the codes are read once the scanner holds them
    for half in (0, 1):
        centre = await point(0, 0, half)
        checks.add(f"scan at the eye centre, half {half}: no mismatch", centre["mismatches"] == 0,
                   f"{centre['mismatches']} of {centre['counted']}")
        if half == 0:
            before = await bench.read_codes()
    high = await point(0, 63, 0)
    checks.add("scan above every one: every one mismatches", high["mismatches"] == high["ones"] and
               0.4 < high["ones"] / high["counted"] < 0.6,
               f"{high['mismatches']} mismatches, {high['ones']} ones of {high['counted']}")
    low = await point(0, -63, 1)
    checks.add("scan below every zero: every zero mismatches",
               low["mismatches"] == low["counted"] - low["ones"],
               f"{low['mismatches']} mismatches, {low['counted'] - low['ones']} zeros of {low['counted']}")
    for phase, half in ((4, 0), (-4, 1)):
        near = await point(phase, 0, half)
        swap = near["state"] >> 8 & 1
        checks.add(f"scan {phase:+d} codes inside the eye, half {half}",
                   near["mismatches"] <= near["counted"] // 1000 and swap == (phase > 0),
                   f"{near['mismatches']} of {near['counted']}, rswap {swap}")

    after = await bench.read_codes()

    await bench.scan_off()
    state = await bench.read("scan_state")
    frozen = all(before[key] == after[key] for key in ("gain", "taps", "offsets"))
    checks.add("codes held while scanning", frozen,
               f"before {before['gain']} {before['taps']}, after {after['gain']} {after['taps']}")
    checks.add("scanner back to offset 0 without swap", state == 0, f"state {state:#x}")
    checks.add("tracking after the scan", bench.wires.step == STEP_TRACKING)
    return points
