#!/usr/bin/env python3
"""Lane bench: measure the blocks at the corner, adapt on the model, then run PRBS7 through the transistor lane."""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lanedecks as decks  # noqa: E402
from model import channel as channel_model  # noqa: E402
from model import measure, plots, prbs, stimulus  # noqa: E402
from model.adapt import adapt  # noqa: E402
from model.lane import Lane  # noqa: E402
from model.measure import crossings  # noqa: E402

UI = decks.UI_PS
LANE_BITS = 250
PRBS_SEED = 0x5A
T0_PS = 2000.0
POR_RELEASE_PS = 5000.0
SETTLING_BITS = 60


# log lines that make a run's results worthless
FATAL = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|singular matrix|could not find|"
                   r"interrupted due to error|unable to open|too (few|many) parameters|undefined parameter|"
                   r"no such command|aborted", re.IGNORECASE)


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
            raise SystemExit(f"lane: {missing} is not set; run this bench through signoff")
        self.cpu = {}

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
        trouble = [line for line in log.splitlines() if FATAL.search(line)]
        if result.returncode != 0 or trouble:
            raise SpiceError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(trouble[:5]))
        return log

    def path(self, name):
        return str(self.dir / name)


def clock_text():
    """The bench's quadrature clocks and the time of the I clock's first rising crossing."""
    text_i, rise_i = stimulus.clock_lines("ckip", "ckin", "ckip", "ckin", 0.0)
    text_q, _ = stimulus.clock_lines("ckqp", "ckqn", "ckqp", "ckqn", 90.0)
    return text_i + text_q, rise_i * 1e12


# block measurements

def measure_ac(run, codes):
    run.spice("ac", decks.ac_deck(codes, run.vdd, "ac.txt"))
    zin, vga, summer = None, [], None
    names = ["padp", "padn", "srcp", "srcn", "vgap", "vgan", "sep", "sen", "sop", "son"]
    for gain in range(16):
        freq, v = measure.read_wrdata(run.path(f"ac.txt.g{gain}"), names, complex_values=True)
        pads = v["padp"] - v["padn"]
        current = (v["srcp"] - v["padp"]) / 50.0
        if zin is None:
            zin = pads / current
        vga.append((v["vgap"] - v["vgan"]) / pads)
        if gain == 8:
            summer = (v["sep"] - v["sen"]) / (v["vgap"] - v["vgan"])
    return {
        "frontend": {"freq_hz": freq.tolist(), "zin_re": zin.real.tolist(), "zin_im": zin.imag.tolist()},
        "vga": {"freq_hz": freq.tolist(), "h_re": [h.real.tolist() for h in vga],
                "h_im": [h.imag.tolist() for h in vga]},
        "summer": {"freq_hz": freq.tolist(), "h_re": summer.real.tolist(), "h_im": summer.imag.tolist()},
    }


def measure_taps(run):
    log = run.spice("taps", decks.tap_dc_deck(run.vdd))
    values = np.array([float(line.split()[1]) for line in log.splitlines() if line.startswith("tapdc ")]) * 1e3
    if values.size != 186:
        raise SpiceError(f"taps: {values.size} operating points, expected 186")
    pairs = values.reshape(3, 31, 2)
    # feedback weight: half the output change between d = 1 and d = 0, positive when it subtracts from a one
    return {"weight_mv": (-(pairs[:, :, 0] - pairs[:, :, 1]) / 2).tolist()}


def measure_pi(run, clocks, clock_rise):
    run.spice("pi", decks.pi_deck(clocks, run.vdd, "pi_code"))
    edges = []
    for code in range(64):
        t, v = measure.read_wrdata(run.path(f"pi_code{code}"), ["ck"])
        rises = crossings(t * 1e12, v["ck"], run.vdd / 2)
        late = rises[rises > 1600.0]
        if late.size == 0:
            raise SpiceError(f"pi: no clock edge at code {code}")
        edges.append((late[0] - clock_rise) % decks.CLOCK_PERIOD_PS)
    return np.unwrap(np.array(edges) * 2 * np.pi / decks.CLOCK_PERIOD_PS) * decks.CLOCK_PERIOD_PS / (2 * np.pi)


def measure_calibration(run, clocks, clock_rise):
    """Clock delays in the whole lane at code 0 for all three interpolators."""
    codes = decks.Codes(pi_data=0, pi_edge=0, pi_error=0)
    run.spice("calibration", decks.calibration_deck(codes, clocks, "calibration.txt"))
    names = ["ckd", "ckdb", "cke", "ckeb", "ckr", "ckrb"]
    t, v = measure.read_wrdata(run.path("calibration.txt"), names)
    t = t * 1e12
    first = {}
    for name in names:
        rises = crossings(t, v[name], run.vdd / 2)
        late = rises[rises > 3000.0]
        if late.size == 0:
            raise SpiceError(f"calibration: {name} does not run")
        first[name] = (late[0] - clock_rise) % decks.CLOCK_PERIOD_PS
    return first


def measure_aperture(run, clocks, clock_rise):
    """Sampling instant after the slicer's clock: an input step swept across the third clock edge.

    A first run with the step held off finds that edge at the slicer, whose delay from the bench
    clock differs a lot between corners; the sweep then straddles it.
    """
    late = clock_rise + 20 * decks.CLOCK_PERIOD_PS
    run.spice("aperture_edge", decks.aperture_deck(clocks, run.vdd, [late], "aperture_edge"))
    t, v = measure.read_wrdata(run.path("aperture_edge0"), ["ck", "q"])
    rises = crossings(t * 1e12, v["ck"], run.vdd / 2)
    edge = rises[rises > clock_rise + 1.5 * decks.CLOCK_PERIOD_PS][0]

    steps = [edge - 150 + 10 * k for k in range(31)]
    run.spice("aperture", decks.aperture_deck(clocks, run.vdd, steps, "aperture"))
    results = []
    for index, step in enumerate(steps):
        t, v = measure.read_wrdata(run.path(f"aperture{index}"), ["ck", "q"])
        t, ck, q = t * 1e12, v["ck"], v["q"]
        rises = crossings(t, ck, run.vdd / 2)
        sampled = rises[np.argmin(abs(rises - edge))]
        decided = np.interp(sampled + 500, t, q) > run.vdd / 2
        results.append((step - sampled, decided))
    # the step moves the input from low to high: the decision is high while the step comes before sampling
    highs = [offset for offset, decided in results if decided]
    lows = [offset for offset, decided in results if not decided]
    if not highs or not lows or max(highs) > min(lows):
        raise SpiceError(f"aperture: no single change of decision over the sweep ({results})")
    return 0.5 * (max(highs) + min(lows))


def measure_tap_timing(run, clocks, clock_rise):
    """Delay and rise of each tap's step on the odd summer after the clock edge that decided it.

    The flip comes four clock periods after the clocks start, so that the decision before it has
    reached tap 3 through the deserialiser's flip-flops and the latch's power-up state has gone.
    """
    even_edge = clock_rise + 4 * decks.CLOCK_PERIOD_PS
    flips = [("e", even_edge - UI / 2, 1), ("o", even_edge + UI / 2, 2), ("e", even_edge - UI / 2, 3)]
    run.spice("tapstep", decks.tap_step_deck(clocks, run.vdd, flips, "tapstep"))
    delays, rises = [], []
    for index, (slicer, flip_ps, tap) in enumerate(flips):
        t, v = measure.read_wrdata(run.path(f"tapstep{index}"), ["ck", "ckb", "sp", "sn"])
        t = t * 1e12
        edges = crossings(t, v["ck"] if slicer == "e" else v["ckb"], run.vdd / 2)
        deciding = edges[edges > flip_ps][0]
        out = (v["sp"] - v["sn"]) * 1e3
        before = np.median(out[(t > deciding - 300) & (t < deciding)])
        after = np.median(out[t > t[-1] - 300])
        if abs(after - before) < 20:
            raise SpiceError(f"tapstep: tap {tap} made no step ({after - before:.1f} mV)")
        share = (out - before) / (after - before)
        late = t > deciding
        t10 = crossings(t[late], share[late], 0.1, rising=True)[0]
        t50 = crossings(t[late], share[late], 0.5, rising=True)[0]
        t90 = crossings(t[late], share[late], 0.9, rising=True)[0]
        delays.append(t50 - deciding)
        rises.append(t90 - t10)
    return delays, rises


# lane run

def lane_run(run, codes, clocks, bits):
    driver = stimulus.driver_lines(bits, T0_PS, "txp", "txn")
    stop = T0_PS + (len(bits) + 2) * UI
    run.spice("lane", decks.lane_deck(codes, driver, clocks, ROOT, POR_RELEASE_PS, stop, "lane.txt"))
    names = decks.LANE_ANALOG + decks.LANE_DIGITAL + ["i(vdd)"]
    t, v = measure.read_wrdata(run.path("lane.txt"), names)
    return t * 1e12, v


def main():
    run = Run()
    started = time.process_time()
    clocks, clock_rise = clock_text()
    print(f"lane: corner {run.corner}, {run.vdd} V, {run.temp} C; measuring the blocks")

    blocks = {"corner": run.corner, "vdd": run.vdd, "temp": run.temp, "bit_rate": 1.6e9,
              "bench": {"t0_ps": T0_PS, "clock_i_rise_ps": clock_rise}}
    blocks.update(measure_ac(run, decks.Codes()))
    blocks["taps"] = measure_taps(run)
    small = measure_pi(run, clocks, clock_rise)
    lane_clocks = measure_calibration(run, clocks, clock_rise)
    shift = ((lane_clocks["ckd"] - small[0] + decks.CLOCK_PERIOD_PS / 2) % decks.CLOCK_PERIOD_PS
             - decks.CLOCK_PERIOD_PS / 2)
    blocks["pi"] = {"data_ck_ps": (small + shift).tolist()}
    blocks["clock_skew_ps"] = {"edge": lane_clocks["cke"] - lane_clocks["ckd"],
                               "error": lane_clocks["ckr"] - lane_clocks["ckd"]}
    blocks["slicer"] = {"trim_mv_per_code": 4.0, "aperture_ps": measure_aperture(run, clocks, clock_rise)}
    delays, rises = measure_tap_timing(run, clocks, clock_rise)
    blocks["tap_delay_ps"], blocks["tap_rise_ps"] = delays, rises
    (run.dir / "blocks.json").write_text(json.dumps(blocks, indent=1))

    lane = Lane.from_blocks(blocks, channel_model.load())
    codes, trace = adapt(lane, seed=1)
    print("lane: codes from the model's reference adaptation (the logic takes this over later): "
          f"gain {codes.gain}, taps {codes.taps}, dlev {codes.dlev}, "
          f"pi {codes.pi_data}/{codes.pi_edge}/{codes.pi_error}")
    plots.training_plot(run.dir / "training.png", trace,
                        f"Reference adaptation on the model, {run.corner} (benches/lane.py)")

    bits = prbs.prbs7(LANE_BITS, PRBS_SEED)
    offsets = dict(zip(decks.SLICERS, codes.offsets))
    offsets["re"] += codes.dlev
    offsets["ro"] += codes.dlev
    spice_codes = decks.Codes(gain=codes.gain, taps=codes.taps, offsets=offsets,
                              pi_data=codes.pi_data, pi_edge=codes.pi_edge, pi_error=codes.pi_error)
    cpu_before = sum(run.cpu.values())
    t, v = lane_run(run, spice_codes, clocks, bits)
    lane_cpu = sum(run.cpu.values()) - cpu_before
    report(run, lane, codes, bits, t, v, lane_cpu)
    print(f"lane: bench CPU {time.process_time() - started + sum(run.cpu.values()):.0f} s")


def report(run, lane, codes, bits, t, v, lane_cpu):
    vdd = run.vdd
    threshold = vdd / 2
    begin = POR_RELEASE_PS + 20 * UI

    # word clock after power-on
    print(f"word_clock_edges = {np.count_nonzero(crossings(t, v['ck8'], threshold) > POR_RELEASE_PS)}")

    # bytes as the logic captures them, on ck4 rising
    loads = crossings(t, v["ck4"], threshold)
    loads = loads[(loads > begin) & (loads < t[-1] - UI)]
    weights = 1 << np.arange(8)
    captured = {byte: weights @ np.array([measure.logic_at(t, v[f"{byte}{k}"], loads, threshold)
                                          for k in range(8)])
                for byte in ("qd", "qe", "qr")}
    received = measure.bytes_to_stream(captured["qd"])

    # data bits against those sent, after settling
    compared = measure.align_and_compare(bits[SETTLING_BITS:], received, min_bits=127)
    print(f"errors = {compared.errors}")
    print(f"bits = {compared.bits}")

    # each slicer's own decision, read one UI after its clock edge
    def decided(clock, node):
        edges = crossings(t, v[f"xlane.{clock}"], threshold)
        edges = edges[(edges > begin - 4 * UI) & (edges < t[-1] - 2 * UI)]
        return edges, measure.logic_at(t, v[f"xlane.{node}"], edges + UI, threshold)

    data_times, data, half = measure.merge_halves(*decided("ckd", "dq_e"), *decided("ckdb", "dq_o"))
    error_times, error, _ = measure.merge_halves(*decided("ckr", "rq_e"), *decided("ckrb", "rq_o"))
    edge_times, edge_bits, _ = measure.merge_halves(*decided("cke", "eq_e"), *decided("ckeb", "eq_o"))
    error = error[np.clip(np.searchsorted(error_times, data_times - UI / 2), 0, error.size - 1)]
    edge = measure.edge_stream(data_times, edge_times, edge_bits)

    # all 48 bits of every load against the slicers' decisions placed in the word format
    # PRBS7 repeats every 127 bits, so the deserialiser's latency is taken from the load times: the
    # first compared load must hold decisions taken within the four bytes before it
    valid = np.flatnonzero(edge >= 0)
    first_load = int(np.searchsorted(loads, data_times[max(1, valid[0])] + 32 * UI))
    window = np.flatnonzero((data_times > loads[first_load] - 32 * UI) & (data_times < loads[first_load]))
    offsets = [start - 8 * first_load for start in window]
    scores = [np.count_nonzero(received[8 * first_load:8 * first_load + 64] != data[o + 8 * first_load:o + 8 * first_load + 64])
              if o + 8 * first_load + 64 <= data.size else 64 for o in offsets]
    offset = offsets[int(np.argmin(scores))]
    skip = max(first_load, int(np.ceil((max(1, valid[0]) - offset) / 8)))
    first = offset + 8 * skip
    usable = min(len(loads) - skip, (min(data.size, valid[-1] + 1) - first) // 8)
    mismatches = measure.word_mismatches(data, edge, error, first,
                                         captured["qd"][skip:skip + usable],
                                         captured["qe"][skip:skip + usable],
                                         captured["qr"][skip:skip + usable])
    print(f"word_bits_checked = {48 * usable}")
    print(f"word_bit_mismatches = {mismatches}")

    # summer eye, each half at its own clock edges against the bits sent, the worse half reported
    sent = measure.align_and_compare(bits, data, min_bits=127)
    phases = np.arange(-UI, UI + 1.0, 5.0)
    number = np.arange(data.size) + sent.offset
    keep = (number >= SETTLING_BITS) & (number < bits.size)
    eyes = []
    for h, (p, n) in enumerate((("sep", "sen"), ("sop", "son"))):
        mine = keep & (half == h)
        eyes.append(measure.eye_at_clock(t, 1e3 * (v[f"xlane.{p}"] - v[f"xlane.{n}"]), data_times[mine],
                                         bits[number[mine]], lane.aperture_ps,
                                         phases))
    eye = measure.worse_eye(*eyes)

    # the model's summer, same pattern and codes, measured alike
    grid = np.arange(T0_PS, t[-1], 2.0)
    model_even, model_odd = lane.summer_waveform(bits, codes, grid)
    numbers = np.arange(SETTLING_BITS, bits.size)
    numbers = numbers[lane.t_sample(codes.pi_data, numbers) + 2 * UI < grid[-1]]
    instants = lane.t_sample(codes.pi_data, numbers) - lane.aperture_ps
    model_half = (numbers + lane.first_half(codes.pi_data)) % 2
    model_eye = measure.worse_eye(*[
        measure.eye_at_clock(grid, wave, instants[model_half == h], bits[numbers[model_half == h]],
                             lane.aperture_ps, phases)
        for h, wave in enumerate((model_even, model_odd))])
    print(f"summer_eye_mv = {eye.height_mv:.1f}")
    print(f"summer_eye_width_ui = {eye.width_ui:.3f}")
    print(f"model_summer_eye_mv = {model_eye.height_mv:.1f}")
    print(f"model_summer_eye_width_ui = {model_eye.width_ui:.3f}")
    print(f"eye_height_error_pct = {100 * abs(model_eye.height_mv - eye.height_mv) / abs(eye.height_mv):.1f}")
    plots.eye_plot(run.dir / "summer_eye.png", t, 1e3 * (v["xlane.sep"] - v["xlane.sen"]),
                   data_times[keep & (half == 0)],
                   f"Even summer output, schematic, lane bench at {run.corner} (benches/lane.py)")

    # energy of the whole IP over the compared bits
    window_bits = int((t[-1] - UI - (T0_PS + SETTLING_BITS * UI)) // UI)
    window = (T0_PS + SETTLING_BITS * UI, T0_PS + (SETTLING_BITS + window_bits) * UI)
    energy = measure.energy_pj_per_bit(t * 1e-12, v["i(vdd)"], vdd, 1.6e9, (window[0] * 1e-12, window[1] * 1e-12))
    print(f"energy_pj_per_bit = {energy:.2f}")
    print(f"cpu_s_per_bit = {lane_cpu / LANE_BITS:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError) as failure:
        print(f"lane: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
