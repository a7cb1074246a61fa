#!/usr/bin/env python3
"""Lane and model benches: the blocks measured at the corner, then the transistor lane or the model's runs.

Without an argument it is the lane bench, which trains the logic on the model and runs PRBS7 through
the transistor lane. With the argument "model" it is the model bench, which runs the logic through
the drift run and the eye scan on the model built from the same measurements.
"""

import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "logic" / "tb"))

import blocks as block_measurements  # noqa: E402
import lanedecks as decks  # noqa: E402
import modelbench  # noqa: E402
import runner as logic_runner  # noqa: E402
from blocks import Run, SpiceError  # noqa: E402
from model import channel as channel_model  # noqa: E402
from model import measure, plots, prbs, stimulus  # noqa: E402
from model.drift import DriftModel  # noqa: E402
from model.lane import Lane  # noqa: E402
from model.measure import crossings  # noqa: E402

UI = decks.UI_PS
WORD_PS = 16 * UI
PRBS_SEED = 0x5A
T0_PS = 2000.0

# lane run length
# The deck's operating point already holds every code on its wires, so the trim DACs start at their
# loaded thresholds and the run needs no wait for them. The power-on pin is released once the data
# clock runs, so the divider still leaves reset on a live clock (R1).
POR_RELEASE_PS = 2000.0

# The bench driver holds the first bit's level before T0_PS, and the channel's long tail remembers
# it for tens of bits. From bit 16 on the summer eye is within 3 % of the settled one at tt (198.8
# against 204.1 mVppd from bit 60), and the model, which pads with the same level, sees the same.
SETTLING_BITS = 16

# bits compared by the prbs_bits row, up to a byte lost to the deserialiser's boundary, and the
# bits still in flight when the run stops: about 7.3 ns of channel and 3.5 ns from the pads to
# the byte load at tt, with a bit to spare for the slow corners
COMPARED_BITS = 127
BYTE_BITS = 8
LATENCY_BITS = 18
LANE_BITS = SETTLING_BITS + COMPARED_BITS + BYTE_BITS + LATENCY_BITS

# The word-clock row counts 10 rising edges after the power-on pin, and the divider's first one
# comes about 3 ns after the release, so ten whole words after it are enough. The bits above
# already last that long.
WORD_CLOCK_EDGES = 10


def clock_text():
    """The bench's quadrature clocks and the time of the I clock's first rising crossing."""
    text_i, rise_i = stimulus.clock_lines("ckip", "ckin", "ckip", "ckin", 0.0)
    text_q, _ = stimulus.clock_lines("ckqp", "ckqn", "ckqp", "ckqn", 90.0)
    return text_i + text_q, rise_i * 1e12


# lane run

def lane_stop_ps(bits):
    stop = T0_PS + (bits + 2) * UI
    if stop < POR_RELEASE_PS + WORD_PS * WORD_CLOCK_EDGES:
        raise ValueError(f"a lane run of {bits} bits ends before the word clock can show {WORD_CLOCK_EDGES} edges")
    return stop


def lane_run(run, codes, clocks, bits):
    driver = stimulus.driver_lines(bits, T0_PS, "txp", "txn")
    stop = lane_stop_ps(len(bits))
    run.spice("lane", decks.lane_deck(codes, driver, clocks, ROOT, POR_RELEASE_PS, stop, "lane.txt"))
    names = decks.LANE_ANALOG + decks.LANE_DIGITAL + ["i(vdd)"] + decks.DOMAIN_CURRENTS
    t, v = measure.read_wrdata(run.path("lane.txt"), names)
    return t * 1e12, v


def main(mode):
    run = Run()
    print(f"{mode}: corner {run.corner}, {run.vdd} V, {run.temp} C; measuring the blocks")
    blocks = block_measurements.measure_blocks(run, T0_PS)
    (run.dir / "blocks.json").write_text(json.dumps(blocks, indent=1))
    block_measurements.report(blocks, mode)
    if mode == "model":
        model_bench(run, blocks)
    else:
        lane_bench(run, blocks)
    print(f"cpu_s = {bench_cpu():.1f}")


def bench_cpu():
    """CPU seconds of this process and every simulator it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def model_bench(run, blocks):
    lane = Lane.from_blocks(blocks, channel_model.load())
    drift = DriftModel(blocks, offsets_mv=modelbench.OFFSETS_MV, mismatch_mv=modelbench.SLICER_DRIFT_MV)
    decks_cpu = sum(run.cpu.values())
    try:
        modelbench.run(lane, run.dir / "model", drift=drift)
    finally:
        print(f"model: CPU s: block decks {decks_cpu:.0f}, whole bench {bench_cpu():.0f}")


def lane_bench(run, blocks):
    started = time.process_time()
    clocks, _ = clock_text()
    lane = Lane.from_blocks(blocks, channel_model.load())
    codes, record = logic_runner.train(blocks, run.dir / "logic", seed=1, trace=True)
    print(f"lane: codes that rx_logic found on the model ({record['cpu_s']:.1f} CPU s, tracking from word "
          f"{record['step_words'].get('tracking')}): gain {codes.gain}, taps {codes.taps}, dlev {codes.dlev}, "
          f"trims {list(codes.offsets)}, pi {codes.pi_data}/{codes.pi_edge}/{codes.pi_error}")
    print(f"lane: fault flags after training: {', '.join(record['faults']) or 'none'}")
    print(f"training_cpu_s = {record['cpu_s']:.1f}")
    plots.training_plot(run.dir / "training.png", record["trace"],
                        f"rx_logic training on the model, {run.corner} (benches/lane.py)")
    dlev_check(run, blocks, lane, codes)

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


def dlev_check(run, blocks, lane, codes):
    """The error slicers' thresholds at the whole codes that the lane loads (own trim plus dLev),
    transistors behind their trim DACs against the model at the same codes (R20)."""
    whole = [int(np.clip(trim + codes.dlev, -63, 63)) for trim in codes.offsets[2:4]]
    measured = block_measurements.measure_thresholds(run, whole, blocks["grid"]["points"][0]["summer_cm"], "dlev")
    errors = []
    for half, (code, circuit_mv) in enumerate(zip(whole, measured)):
        steps, model_mv, step = block_measurements.threshold_error_steps(lane, 2 + half, code, circuit_mv)
        errors.append(steps)
        print(f"lane: error slicer {'even' if half == 0 else 'odd'} at code {code:+d}: {circuit_mv:.2f} mV "
              f"(schematic) against {model_mv:.2f} mV (model), {steps:.2f} steps of {step:.2f} mV")
    print(f"dlev_error_steps = {max(errors):.2f}")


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

    data_times, data, half = measure.merge_halves(*decided("ckd", "xdfe.dq_e"), *decided("ckdb", "xdfe.dq_o"))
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
                   f"Even summer output, {run.sources.get('rx_dfe', 'schematic')} DFE core, "
                   f"lane bench at {run.corner} (benches/lane.py)")

    # energy of the whole IP over the compared bits
    window_bits = int((t[-1] - UI - (T0_PS + SETTLING_BITS * UI)) // UI)
    window = (T0_PS + SETTLING_BITS * UI, T0_PS + (SETTLING_BITS + window_bits) * UI)
    window_s = (window[0] * 1e-12, window[1] * 1e-12)
    energy = measure.energy_pj_per_bit(t * 1e-12, v["i(vdd)"], vdd, 1.6e9, window_s)
    print(f"energy_pj_per_bit = {energy:.2f}")
    by_group = {domain: measure.energy_pj_per_bit(t * 1e-12, v[current], vdd, 1.6e9, window_s)
                for domain, current in zip(decks.LANE_DOMAINS, decks.DOMAIN_CURRENTS)}
    print("lane: " + energy_text(by_group))
    print(f"cpu_s_per_bit = {lane_cpu / LANE_BITS:.2f}")


def energy_text(by_group):
    """The energy a bit by block, from each supply group's own current. The core's summers and data
    slicers share one pin, so its two data slicers are taken as half the other four slicers' energy."""
    data_slicers = by_group["slicer"] / 2
    parts = [("bias", by_group["bias"]), ("pads and termination", by_group["front"]), ("VGA", by_group["vga"]),
             ("summers", by_group["dfe"] - data_slicers), ("data slicers (estimated)", data_slicers),
             ("error and edge slicers", by_group["slicer"]), ("trim DACs", by_group["trim"]),
             ("interpolators", by_group["pi"]), ("clock buffers", by_group["clock"]),
             ("deserialisers and scan mux", by_group["deser"]), ("divider", by_group["div"])]
    listed = ", ".join(f"{name} {value:.2f}" for name, value in parts)
    return f"energy by block, pJ/bit: {listed}; sum of the groups {sum(by_group.values()):.2f}"


if __name__ == "__main__":
    chosen = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if chosen not in ("lane", "model"):
        print(f"lane: unknown bench {chosen!r}; give none for the lane bench or 'model'", file=sys.stderr)
        sys.exit(2)
    try:
        main(chosen)
    except (SpiceError, ValueError, KeyError, OSError, logic_runner.CaseError) as failure:
        print(f"{chosen}: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
