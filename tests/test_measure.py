"""Known-answer and bad-input tests of the measurement code."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import measure as lane_measure
from model.measure import (align_and_compare, bytes_to_stream, energy_pj_per_bit, eye_at_clock,
                           place_words, read_wrdata, worse_eye)

UI = 625.0
CASES = Path(__file__).parent / "cases"
PHASES = np.arange(-400.0, 400.1, 2.5)


def nrz(bits, amplitude_mv=50.0, edge_ps=100.0, shift_ps=0.0, step_ps=1.0):
    """Linear-edged NRZ whose transitions are centred on the bit boundaries moved by shift_ps."""
    levels = amplitude_mv * (2.0 * np.asarray(bits) - 1.0)
    centres = (np.arange(1, len(bits)) * UI + np.broadcast_to(shift_ps, len(bits) - 1))
    knots_t = np.column_stack((centres - edge_ps / 2, centres + edge_ps / 2)).ravel()
    knots_v = np.column_stack((levels[:-1], levels[1:])).ravel()
    t = np.arange(0.0, len(bits) * UI, step_ps)
    return t, np.interp(t, knots_t, knots_v)


@pytest.fixture(scope="module")
def pattern():
    rng = np.random.default_rng(11)
    bits = rng.integers(0, 2, 200)
    shifts = rng.choice([-62.5, 62.5], size=199)
    return bits, shifts


def measure(t, v, bits, shift_edges_ps=0.0, invert=False):
    # half-rate even clock: every other bit, sampled 20 ps after the edge
    n = np.arange(4, len(bits) - 4, 2)
    edges = (n + 0.5) * UI - 20.0 + shift_edges_ps
    decided = 1 - bits[n] if invert else bits[n]
    return eye_at_clock(t, v, edges, decided, 20.0, PHASES)


# eye

def test_eye_height_and_width_known(pattern):
    bits, shifts = pattern
    t, v = nrz(bits, shift_ps=shifts)
    eye = measure(t, v, bits)
    assert eye.height_mv == pytest.approx(100.0, abs=1.0)
    # transitions move by up to 62.5 ps, so the eye is open over 625 - 2 * 62.5 ps
    assert eye.width_ui == pytest.approx(0.8, abs=0.01)


def test_eye_halved_amplitude_reads_half(pattern):
    bits, shifts = pattern
    t, v = nrz(bits, amplitude_mv=25.0, shift_ps=shifts)
    assert measure(t, v, bits).height_mv == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("shift", [UI / 2, UI, -UI / 2])
def test_eye_clock_moved_off_centre_fails(pattern, shift):
    bits, shifts = pattern
    t, v = nrz(bits, shift_ps=shifts)
    eye = measure(t, v, bits, shift_edges_ps=shift)
    assert eye.height_mv < 0
    assert eye.width_ui == 0.0


def test_eye_inverted_data_fails(pattern):
    bits, shifts = pattern
    t, v = nrz(bits, shift_ps=shifts)
    eye = measure(t, v, bits, invert=True)
    assert eye.height_mv == pytest.approx(-100.0, abs=1.0)
    assert eye.width_ui == 0.0


@pytest.mark.parametrize("order", ["taller_first", "taller_second"])
def test_worse_half_in_both_orders(pattern, order):
    bits, shifts = pattern
    # one half taller but narrower, the other shorter but wider
    tall = measure(*nrz(bits, amplitude_mv=50.0, shift_ps=shifts), bits)
    wide = measure(*nrz(bits, amplitude_mv=40.0, shift_ps=shifts / 2), bits)
    pair = (tall, wide) if order == "taller_first" else (wide, tall)
    worse = worse_eye(*pair)
    assert worse.height_mv == pytest.approx(80.0, abs=1.0)
    assert worse.width_ui == pytest.approx(0.8, abs=0.01)
    assert np.all(worse.opening_mv <= np.minimum(tall.opening_mv, wide.opening_mv))


def test_eye_open_at_grid_end_raises(pattern):
    bits, _ = pattern
    t, v = nrz(bits, edge_ps=20.0)
    n = np.arange(4, len(bits) - 4, 2)
    with pytest.raises(ValueError, match="end of the phase grid"):
        eye_at_clock(t, v, (n + 0.5) * UI, bits[n], 0.0, np.arange(-100.0, 100.1, 5.0))


def test_eye_bad_inputs_raise(pattern):
    bits, shifts = pattern
    t, v = nrz(bits, shift_ps=shifts)
    n = np.arange(4, len(bits) - 4, 2)
    edges = (n + 0.5) * UI
    broken = v.copy()
    broken[5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        eye_at_clock(t, broken, edges, bits[n], 0.0, PHASES)
    with pytest.raises(ValueError, match="outside the waveform"):
        eye_at_clock(t[: t.size // 2], v[: t.size // 2], edges, bits[n], 0.0, PHASES)
    with pytest.raises(ValueError, match="t_ps has"):
        eye_at_clock(t, v[:-1], edges, bits[n], 0.0, PHASES)
    with pytest.raises(ValueError, match="clock edges"):
        eye_at_clock(t, v, edges[:-1], bits[n], 0.0, PHASES)
    with pytest.raises(ValueError, match="both ones and zeros"):
        eye_at_clock(t, v, edges, np.ones(n.size), 0.0, PHASES)
    with pytest.raises(ValueError, match="contain 0"):
        eye_at_clock(t, v, edges, bits[n], 0.0, PHASES + 1.0)
    with pytest.raises(ValueError, match="only 0 and 1"):
        eye_at_clock(t, v, edges, 2 * bits[n], 0.0, PHASES)
    with pytest.raises(ValueError, match="increase"):
        eye_at_clock(t[::-1], v, edges, bits[n], 0.0, PHASES)


# alignment

@pytest.fixture(scope="module")
def sent():
    return np.random.default_rng(5).integers(0, 2, 250).astype(np.int8)


@pytest.mark.parametrize("offset", [3, 37, 38, 90])
def test_alignment_found(sent, offset):
    received = sent[offset:offset + 150].copy()
    result = align_and_compare(sent, received)
    assert (result.offset, result.bits, result.errors) == (offset, 150, 0)


def test_alignment_off_by_one_counts_errors(sent):
    received = sent[38:38 + 150].copy()
    flips = [10, 60, 149]
    received[flips] ^= 1
    result = align_and_compare(sent, received)
    assert (result.offset, result.errors) == (38, 3)
    assert align_and_compare(sent, sent[37:37 + 150]).offset == 37


def test_alignment_skips_leading_junk(sent):
    received = np.concatenate((np.ones(5, dtype=np.int8), sent[:150]))
    result = align_and_compare(sent, received)
    assert (result.offset, result.bits, result.errors) == (-5, 150, 0)


def test_alignment_repeated_pattern_is_one_alignment():
    period = np.random.default_rng(2).integers(0, 2, 127).astype(np.int8)
    sent = np.tile(period, 3)
    result = align_and_compare(sent, sent[60:60 + 130])
    assert result.errors == 0
    assert result.offset % 127 == 60


def test_alignment_unrelated_stream_raises(sent):
    other = np.random.default_rng(99).integers(0, 2, 150).astype(np.int8)
    with pytest.raises(ValueError, match="no clear alignment"):
        align_and_compare(sent, other)


def test_alignment_dead_lane_raises(sent):
    with pytest.raises(ValueError, match="no clear alignment"):
        align_and_compare(sent, np.zeros(150, dtype=np.int8))


def test_alignment_too_few_bits_raises(sent):
    with pytest.raises(ValueError, match="overlaps 127"):
        align_and_compare(sent, sent[10:100])


# byte format

def test_bytes_to_stream_q0_first():
    stream = bytes_to_stream([0b00000001, 0b10000000, 0b01010011])
    assert stream.tolist() == [1, 0, 0, 0, 0, 0, 0, 0,
                               0, 0, 0, 0, 0, 0, 0, 1,
                               1, 1, 0, 0, 1, 0, 1, 0]


@pytest.mark.parametrize("bad", [[256], [-1], [1.5], []])
def test_bytes_to_stream_bad_bytes_raise(bad):
    with pytest.raises(ValueError):
        bytes_to_stream(bad)


def test_place_words_formats():
    n = np.arange(40)
    data = (n % 3 == 0).astype(np.int8)
    error = (n % 5 == 0).astype(np.int8)
    edge = (n % 2 == 1).astype(np.int8)
    placed = place_words(data, edge, error, first_bit=8, loads=2)
    # bit 9 is the first 3k bit after bit 8 and lands in q1
    assert placed["data"][0] == 0b10010010
    assert placed["error"][0] == 0b10000100
    assert placed["edge"][0] == 0b10101010
    assert bytes_to_stream(placed["data"]).tolist() == data[8:24].tolist()
    assert bytes_to_stream(placed["edge"]).tolist() == edge[8:24].tolist()


def test_place_words_short_input_raises():
    bits = np.zeros(20, dtype=np.int8)
    with pytest.raises(ValueError, match="24 needed"):
        place_words(bits, bits, bits, first_bit=8, loads=2)


# energy

def test_energy_constant_supply():
    t = np.linspace(0.0, 10e-9, 1001)
    energy = energy_pj_per_bit(t, np.full(t.size, -10e-3), 1.8, 1.6e9, (1.25e-9, 8.75e-9))
    assert energy == pytest.approx(11.25, rel=1e-9)


def test_energy_pulsed_over_whole_bits():
    # 20 mA during the first half of every bit on a non-uniform grid
    edges = np.arange(1, 40) * 312.5e-12
    t = np.unique(np.concatenate((edges - 1e-15, edges + 1e-15, np.linspace(0, 20 * 625e-12, 997))))
    current = np.where(np.floor(t / 312.5e-12) % 2 == 0, -20e-3, 0.0)
    energy = energy_pj_per_bit(t, current, np.full(t.size, 1.8), 1.6e9, (625e-12, 15 * 625e-12))
    assert energy == pytest.approx(11.25, rel=1e-3)


def test_energy_from_ngspice_current(rc_wrdata):
    t, vectors = read_wrdata(rc_wrdata, ["v(in)", "v(out)", "i(vdd)"])
    assert vectors["i(vdd)"][0] == pytest.approx(-10e-3)
    energy = energy_pj_per_bit(t, vectors["i(vdd)"], 1.8, 1.6e9, (625e-12, 7 * 625e-12))
    assert energy == pytest.approx(11.25, rel=1e-6)


def test_energy_bad_inputs_raise():
    t = np.linspace(0.0, 10e-9, 1001)
    current = np.full(t.size, -10e-3)
    with pytest.raises(ValueError, match="must deliver power"):
        energy_pj_per_bit(t, -current, 1.8, 1.6e9, (0.0, 5e-9))
    with pytest.raises(ValueError, match="whole number"):
        energy_pj_per_bit(t, current, 1.8, 1.6e9, (0.0, 5.1e-9))
    with pytest.raises(ValueError, match="not inside"):
        energy_pj_per_bit(t, current, 1.8, 1.6e9, (5e-9, 15e-9))
    broken = current.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        energy_pj_per_bit(t, broken, 1.8, 1.6e9, (0.0, 5e-9))


# ngspice output, made fresh from tests/cases/wrdata_rc.cir for each test session

@pytest.fixture(scope="module")
def rc_wrdata(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrdata")
    shutil.copy(CASES / "wrdata_rc.cir", folder)
    result = subprocess.run(["ngspice", "-b", "wrdata_rc.cir"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "wrdata_rc.txt").exists():
        pytest.fail(f"ngspice could not run the wrdata case: {result.stderr[-500:]}")
    return folder / "wrdata_rc.txt"


def test_read_wrdata_case(rc_wrdata):
    t, vectors = read_wrdata(rc_wrdata, ["v(in)", "v(out)", "i(vdd)"])
    assert t[0] == 0.0 and t[-1] == pytest.approx(5e-9)
    assert np.all(np.diff(t) > 0)
    assert vectors["v(in)"].max() == pytest.approx(1.0)
    # the RC output lags its input
    assert 0 < vectors["v(out)"][np.searchsorted(t, 1.1e-9)] < 1.0


def test_read_wrdata_header(tmp_path, rc_wrdata):
    text = rc_wrdata.read_text()
    path = tmp_path / "named.txt"
    path.write_text(" time v(in) time v(out) time i(vdd)\n" + text)
    t, vectors = read_wrdata(path, ["v(in)", "v(out)", "i(vdd)"])
    assert t.size == text.count("\n")


def garble(tmp_path, source, change):
    lines = source.read_text().splitlines(keepends=True)
    path = tmp_path / "garbled.txt"
    path.write_text(change(lines))
    return path


@pytest.mark.parametrize("name,change,message", [
    ("empty", lambda lines: "", "empty file"),
    ("truncated", lambda lines: "".join(lines)[:-20], "truncated"),
    ("short line", lambda lines: "".join(lines[:-1]) + " ".join(lines[-1].split()[:4]) + "\n",
     "columns"),
    ("nan", lambda lines: "".join(lines[:9]) + lines[9].replace(lines[9].split()[3], "nan", 1)
     + "".join(lines[10:]), "NaN"),
    ("time back", lambda lines: "".join(lines[:9] + [lines[10], lines[9]] + lines[11:]),
     "does not increase"),
    ("garbage", lambda lines: "".join(lines[:9]) + lines[9].replace(lines[9].split()[3], "x1", 1)
     + "".join(lines[10:]), "unparsed"),
])
def test_read_wrdata_garbled_raises(tmp_path, rc_wrdata, name, change, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(garble(tmp_path, rc_wrdata, change), ["v(in)", "v(out)", "i(vdd)"])


def test_read_wrdata_wrong_columns_raises(rc_wrdata):
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(rc_wrdata, ["v(in)", "v(out)"])


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


# lane glue: clock edges, slicer decisions and the 48-bit word check

def test_crossings_finds_rising_and_falling_edges():
    t = np.arange(0.0, 10.0, 1.0)
    v = np.array([0, 0, 2, 2, 0, 0, 2, 2, 0, 0], dtype=float)
    assert np.allclose(lane_measure.crossings(t, v, 1.0), [1.5, 5.5])
    assert np.allclose(lane_measure.crossings(t, v, 1.0, rising=False), [3.5, 7.5])


def test_crossings_rejects_nan():
    with pytest.raises(ValueError):
        lane_measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)


def test_logic_at_reads_levels_and_refuses_times_outside():
    t = np.array([0.0, 10.0, 20.0])
    v = np.array([0.0, 1.8, 0.0])
    assert list(lane_measure.logic_at(t, v, [1.0, 10.0, 19.0], 0.9)) == [0, 1, 0]
    with pytest.raises(ValueError):
        lane_measure.logic_at(t, v, [25.0], 0.9)


def test_merge_halves_interleaves_in_time():
    times, bits, half = lane_measure.merge_halves([0.0, 2.0, 4.0], [1, 0, 1], [1.0, 3.0], [0, 0])
    assert list(times) == [0.0, 1.0, 2.0, 3.0, 4.0]
    assert list(bits) == [1, 0, 0, 0, 1]
    assert list(half) == [0, 1, 0, 1, 0]


def test_merge_halves_refuses_halves_that_do_not_alternate():
    with pytest.raises(ValueError):
        lane_measure.merge_halves([0.0, 1.0], [1, 0], [3.0, 4.0], [0, 1])


def test_edge_stream_places_each_edge_before_its_bit():
    data_times = np.array([0.0, 10.0, 20.0, 30.0])
    stream = lane_measure.edge_stream(data_times, [5.0, 15.0, 25.0], [1, 0, 1])
    assert list(stream) == [-1, 1, 0, 1]
    # an edge sample moved by a whole UI lands on the neighbouring bit
    moved = lane_measure.edge_stream(data_times, [15.0, 25.0], [1, 0])
    assert list(moved) == [-1, -1, 1, 0]


def _words(data, edge, error, first, loads):
    placed = lane_measure.place_words(data, edge, error, first, loads)
    return placed["data"], placed["edge"], placed["error"]


def test_word_mismatches_counts_zero_for_the_format_and_catches_a_shift():
    rng = np.random.default_rng(3)
    data, error, edge = (rng.integers(0, 2, 80).astype(np.int8) for _ in range(3))
    edge[0] = -1
    qd, qe, qr = _words(data, np.clip(edge, 0, 1), error, 9, 6)
    assert lane_measure.word_mismatches(data, edge, error, 9, qd, qe, qr) == 0
    # the edge byte one bit late, as a deserialiser that pairs the wrong edges would give
    late_qd, late_qe, late_qr = _words(data, np.clip(edge, 0, 1), error, 10, 6)
    count = lane_measure.word_mismatches(data, edge, error, 9, qd, late_qe, qr)
    assert count == lane_measure.word_mismatches(data, edge, error, 9, qd, late_qe, qr) > 10
    # one wrong error bit counts exactly one
    qr_bad = qr.copy()
    qr_bad[2] ^= 1 << 5
    assert lane_measure.word_mismatches(data, edge, error, 9, qd, qe, qr_bad) == 1


def test_word_mismatches_refuses_missing_edges_and_short_streams():
    data = np.zeros(40, dtype=np.int8)
    data[::3] = 1
    edge = data.copy()
    edge[10] = -1
    qd, qe, qr = _words(data, np.clip(edge, 0, 1), data, 8, 3)
    with pytest.raises(ValueError):
        lane_measure.word_mismatches(data, edge, data, 8, qd, qe, qr)
    with pytest.raises(ValueError):
        lane_measure.word_mismatches(data, data, data, 8, qd, qe[:2], qr)
