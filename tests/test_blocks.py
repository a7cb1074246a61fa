"""The block measurements' own arithmetic on made-up deck output with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import lanedecks  # noqa: E402
from blocks import SpiceError  # noqa: E402


# drift path

def test_drift_path_at_the_corners():
    assert blocks.drift_path(1.8, 27.0) == [(1.8, 27.0), (1.8, 125.0), (1.71, 125.0)]
    assert blocks.drift_path(1.71, -40.0) == [(1.71, -40.0), (1.71, 27.0), (1.71, 125.0), (1.89, 125.0)]
    assert blocks.drift_path(1.89, 125.0) == [(1.89, 125.0), (1.89, 27.0), (1.89, -40.0), (1.71, -40.0)]
    assert blocks.drift_path(1.71, 125.0)[-1] == (1.89, -40.0)


def test_drift_path_off_the_grid_fails():
    with pytest.raises(ValueError, match="not on the grid"):
        blocks.drift_path(1.75, 27.0)


# echoed lines

def test_echoed_reads_tagged_lines():
    log = "noise\ntapdc 0 1 15 1 0.1102\ntapdc 0 1 15 0 -1.102E-01\ntapdcx 9\n"
    assert blocks.echoed(log, "tapdc", 5) == [[0, 1, 15, 1, 0.1102], [0, 1, 15, 0, -0.1102]]


@pytest.mark.parametrize("line", ["tapdc 0 1 15 1", "tapdc 0 1 15 1 nan_value", "tapdc 0 1 15 1 0.1 7"])
def test_echoed_fails_on_garbled_lines(line):
    with pytest.raises(SpiceError):
        blocks.echoed(line + "\n", "tapdc", 5)


# taps

def rows_for(weights_mv, point=0):
    """Deck rows whose d = 1 and d = 0 outputs give the weights (positive subtracts from a one)."""
    rows = []
    for (tap, code), weight in weights_mv.items():
        rows += [[point, tap, code, 1, -weight / 1e3], [point, tap, code, 0, weight / 1e3]]
    return rows


def test_tap_weights_sign_and_size():
    weights = {(1, 15): 110.0, (1, -15): -108.0, (2, 15): 50.0}
    rows = rows_for(weights) + rows_for({(1, 15): 99.0}, point=1)
    found = blocks.tap_weights(rows, 0, {1: (15, -15), 2: (15,)})
    assert found == pytest.approx(weights)
    assert blocks.tap_weights(rows, 1, {1: (15,)})[1, 15] == pytest.approx(99.0)


def test_tap_weights_missing_code_fails():
    with pytest.raises(SpiceError, match="code 8"):
        blocks.tap_weights(rows_for({(1, 15): 110.0}), 0, {1: (8, 15)})


def test_corner_tap_table_interpolates_through_zero():
    step = {1: 7.3, 2: 7.2, 3: 7.1}
    weights = {(tap, code): step[tap] * code + 0.01 * code ** 2 * np.sign(code)
               for tap in (1, 2, 3) for code in (-15, -8, 8, 15)}
    table = blocks.corner_tap_table(weights)
    assert table.shape == (3, 31)
    assert table[:, 15] == pytest.approx([0, 0, 0])
    for tap in (1, 2, 3):
        assert table[tap - 1, 15 + 15] == pytest.approx(weights[tap, 15])
        assert table[tap - 1, 15 - 8] == pytest.approx(weights[tap, -8])
        # code 4 halfway between 0 and 8
        assert table[tap - 1, 15 + 4] == pytest.approx(weights[tap, 8] / 2)


# trim thresholds

def trim_rows(thresholds_mv, point=0, half_width_mv=0.1):
    return [[point, slicer, (t - half_width_mv) * 1e-3, (t + half_width_mv) * 1e-3]
            for slicer, t in enumerate(thresholds_mv)]


def test_trim_shifts_against_code_zero():
    corner = [-148.0, -37.0, 1.0, 38.0, 150.0]
    rows = trim_rows(corner) + trim_rows([-140.0, -35.0, 1.5, 36.0, 141.0], point=1)
    result = blocks.trim_thresholds(rows, 2)
    assert result[0]["codes"] == [-32, -8, 8, 32]
    assert result[0]["threshold_mv"] == pytest.approx([-149.0, -38.0, 37.0, 149.0])
    assert result[1]["threshold_mv"] == pytest.approx([-141.5, -36.5, 34.5, 139.5])


def test_trim_keeps_a_wrong_sign():
    # a DAC whose sign is inverted must reach the model as it is
    result = blocks.trim_thresholds(trim_rows([148.0, 37.0, 0.0, -37.0, -148.0]), 1)
    assert result[0]["threshold_mv"] == pytest.approx([148.0, 37.0, -37.0, -148.0])


def test_trim_at_the_end_of_its_search_fails():
    with pytest.raises(SpiceError, match="end of its search"):
        blocks.trim_thresholds(trim_rows([-249.95, -37.0, 0.0, 37.0, 148.0]), 1)
    rows = trim_rows([-148.0, -37.0, 0.0, 37.0, 148.0]) + trim_rows([-148.0, -37.0, 2.95, 37.0, 148.0], 1)
    with pytest.raises(SpiceError, match="point 1"):
        blocks.trim_thresholds(rows, 2)


@pytest.mark.parametrize("rows", [
    trim_rows([-148.0, -37.0, 0.0, 37.0]),
    trim_rows([-148.0, -37.0, 0.0, 37.0, 148.0])[:4] + [[0, 7, 0.1, 0.2]],
    [[0, i, 0.01, 0.01] for i in range(5)],
])
def test_trim_garbled_rows_fail(rows):
    with pytest.raises(SpiceError):
        blocks.trim_thresholds(rows, 1)


# thresholds at whole codes, and the dLev row's arithmetic

def test_thresholds_at_the_codes_loaded():
    assert blocks.thresholds_at(trim_rows([146.1, 136.8]), 2) == pytest.approx([146.1, 136.8])
    assert blocks.thresholds_at(trim_rows([136.8, 146.1])[::-1], 2) == pytest.approx([136.8, 146.1])


@pytest.mark.parametrize("rows", [
    trim_rows([146.1]),
    trim_rows([146.1, 249.97]),
    trim_rows([-249.97, 136.8]),
    trim_rows([146.1, 136.8], point=1),
    [[0, 0, 0.15, 0.14], [0, 1, 0.13, 0.14]],
])
def test_thresholds_garbled_or_at_the_end_fail(rows):
    with pytest.raises(SpiceError):
        blocks.thresholds_at(rows, 2)


class LineTrim:
    """The model's side of the dLev row: a straight trim table through its own offset."""

    def __init__(self, mv_per_code, offset_mv=0.0):
        self.mv_per_code = mv_per_code
        self.offset_mv = np.array([0.0, 0.0, offset_mv, -offset_mv, 0.0, 0.0])

    def trim_threshold_mv(self, code):
        return self.mv_per_code * np.asarray(code, dtype=float)


def test_threshold_error_in_steps():
    steps, model_mv, step = blocks.threshold_error_steps(LineTrim(4.6), 2, 32, 146.1)
    assert (model_mv, step) == pytest.approx((147.2, 4.6))
    assert steps == pytest.approx(1.1 / 4.6)
    # the model's offset counts, with its own sign for each slicer
    assert blocks.threshold_error_steps(LineTrim(4.6, 3.0), 3, 30, 137.0)[0] == pytest.approx(2.0 / 4.6)
    assert blocks.threshold_error_steps(LineTrim(4.6, 3.0), 2, 30, 137.0)[0] == pytest.approx(4.0 / 4.6)
    # a DAC of the wrong sign is about twice its threshold away
    assert blocks.threshold_error_steps(LineTrim(4.6), 2, 32, -147.2)[0] == pytest.approx(64.0)
    # a step of 2.3 mV doubles the error
    assert blocks.threshold_error_steps(LineTrim(2.3), 2, 32, 73.6 + 2.3)[0] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        blocks.threshold_error_steps(LineTrim(0.0), 2, 32, 0.0)


def test_retime_one_trial_ends_are_bounds_and_must_pass():
    upper = [[5e-11, 3.4e-11, 1]]
    lower = [[-6.5e-10, -6.6e-10, 1]]
    assert blocks.retime_limits(upper, lower) == pytest.approx([-660.0, 34.0])
    with pytest.raises(SpiceError, match="inside"):
        blocks.retime_limits([[5e-11, 3.4e-11, 0]], lower)


def test_retime_window_text_marks_checked_ends():
    assert blocks.window_text([-660.0, 34.0], "plain") == "at most -660.0 to at least +34.0 ps"


# ngspice logs

RECOVERED_OP = """Note: Starting source stepping
Warning: singular matrix:  check node xlane.cke

Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_singular_matrix_before_a_transient_operating_point_is_no_fault():
    assert blocks.log_trouble(RECOVERED_OP) == []


@pytest.mark.parametrize("log", [
    "Warning: singular matrix:  check node xlane.cke\nWarning: source stepping failed\n",
    "Note: Transient op finished successfully\nWarning: singular matrix:  check node a\n",
    RECOVERED_OP + "Error: timestep too small\n",
    RECOVERED_OP.replace("finished successfully", "failed"),
])
def test_unrecovered_or_other_faults_fail(log):
    assert blocks.log_trouble(log)


# trim DAC settling

def test_settling_time_constant_of_an_exponential():
    t = np.linspace(0, 60, 1201)
    v = np.where(t < 1.0, 2.0, 2.0 + 250.0 * (1 - np.exp(-(t - 1.05) / 17.0)))
    assert blocks.fit_settling(t, v, 1.0, 2.0) == pytest.approx(17.0, rel=1e-3)
    falling = np.where(t < 1.0, 2.0, 2.0 - 250.0 * (1 - np.exp(-(t - 1.05) / 8.5)))
    assert blocks.fit_settling(t, falling, 1.0, 2.0) == pytest.approx(8.5, rel=1e-3)


def test_settling_that_is_not_one_pole_fails():
    t = np.linspace(0, 60, 1201)
    ramp = np.where(t < 1.0, 0.0, np.minimum(t - 1.0, 30.0) * 8.0)
    with pytest.raises(SpiceError, match="single-pole"):
        blocks.fit_settling(t, ramp, 1.0, 0.0)
    with pytest.raises(SpiceError, match="moved"):
        blocks.fit_settling(t, np.zeros_like(t), 1.0, 0.0)


# tap update time

class Folder:
    def __init__(self, path):
        self.dir = path

    def path(self, name):
        return str(self.dir / name)


def write_update(folder, delays_ps, steps_mv, settle_ps=60.0):
    """tapupdate.txt with each wire stepping at its time and the output following after delays_ps."""
    t = np.arange(0.0, 4000.0, 1.0)
    starts = [400.0, 1600.0, 2800.0]
    out = np.zeros_like(t)
    wires = []
    for start, delay, step in zip(starts, delays_ps, steps_mv):
        wires.append(1.8 * np.clip((t - start + 25.0) / 50.0, 0, 1))
        out += step * 1e-3 * np.clip((t - start - delay) / settle_ps + 0.5, 0, 1)
    columns = [t * 1e-12]
    for values in [0.9 + out / 2, 0.9 - out / 2] + wires:
        columns += [t * 1e-12, values]
    table = np.column_stack(columns[1:])
    np.savetxt(folder / "tapupdate.txt", table)


def test_tap_update_delay_and_settling(tmp_path):
    write_update(tmp_path, [120.0, 90.0, 60.0], [-7.3, -7.2, 7.1])
    result = blocks.tap_update(Folder(tmp_path))
    assert result["delay"] == pytest.approx([120.0, 90.0, 60.0], abs=1.5)
    # 10 % to within 10 % of a linear 60 ps edge
    assert result["rise"] == pytest.approx([48.0, 48.0, 48.0], abs=2.0)


def test_tap_update_without_a_step_fails(tmp_path):
    write_update(tmp_path, [120.0, 90.0, 60.0], [-7.3, 0.5, 7.1])
    with pytest.raises(SpiceError, match="tap 2"):
        blocks.tap_update(Folder(tmp_path))


def test_tap_update_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.tap_update(Folder(tmp_path))


# retiming window

def test_retime_limits_between_last_pass_and_fail():
    upper = [(350e-12, 345e-12, 0.0), (225e-12, 220e-12, 1.0), (287e-12, 282e-12, 1.0), (318e-12, 313e-12, 0.0)]
    lower = [(-900e-12, -905e-12, 0.0), (-750e-12, -756e-12, 1.0), (-825e-12, -831e-12, 1.0)]
    assert blocks.retime_limits(upper, lower) == pytest.approx([(-905 - 831) / 2, (282 + 313) / 2])


def test_retime_limit_past_the_search_is_its_outermost_pass():
    upper = [(2e-10, 2.05e-10, 1.0), (3.5e-10, 3.52e-10, 1.0)]
    lower = [(-9e-10, -9.05e-10, 0.0), (-7e-10, -7.06e-10, 1.0)]
    assert blocks.retime_limits(upper, lower) == pytest.approx([(-905 - 706) / 2, 352.0])


@pytest.mark.parametrize("upper,lower", [
    ([(1e-10, 1e-10, 0.0)], [(-9e-10, -9e-10, 0.0), (-7e-10, -7e-10, 1.0)]),
    ([(1e-10, 1e-10, 1.0), (2e-10, 2e-10, 0.0)], []),
    ([(1e-10, 1e-10, 1.0), (2e-10, 2e-10, 0.5)], [(-9e-10, -9e-10, 0.0), (-7e-10, -7e-10, 1.0)]),
    ([(-1e-9, -1e-9, 1.0), (-9e-10, -9e-10, 0.0)], [(-9e-10, -9e-10, 0.0), (-7e-10, -7e-10, 1.0)]),
])
def test_retime_limits_outside_or_garbled_fail(upper, lower):
    with pytest.raises(SpiceError):
        blocks.retime_limits(upper, lower)


# aperture

def test_aperture_midpoint():
    assert blocks.aperture_from([[1.5e-9, 30.5e-12, 32.8e-12]]) == pytest.approx(31.65)


@pytest.mark.parametrize("rows", [[], [[1.5e-9, 30e-12, 40e-12]], [[1.5e-9, 147.7e-12, 150e-12]],
                                  [[1.5e-9, -150e-12, -147.7e-12]],
                                  [[1.5e-9, 3e-11, 3.2e-11], [1.5e-9, 3e-11, 3.2e-11]]])
def test_aperture_unfinished_search_fails(rows):
    with pytest.raises(SpiceError):
        blocks.aperture_from(rows)


# interpolator table

def pi_edges(delays, rise=50.0):
    """Rising edges of a clock whose code steps as blocks.measure_pi schedules it."""
    step = blocks.PERIOD / 64
    first = rise + blocks.PI_DELAY_GUESS_PS + 3 * blocks.PERIOD + blocks.UI / 2
    changes = [first + (code - 1) * (blocks.PERIOD + step) for code in range(1, 64)]
    settle = [rise + delays[0] + k * blocks.PERIOD for k in range(4)]
    rises = settle + [rise + delays[code] + (3 + code) * blocks.PERIOD for code in range(1, 64)]
    rises = np.array(rises)
    return rises, rises + blocks.UI, changes, changes[-1] + blocks.PERIOD


def test_pi_table_one_edge_a_code():
    delays = 500.0 + np.arange(64) * blocks.PERIOD / 64 + 3.0 * np.sin(np.arange(64))
    rises, falls, changes, stop = pi_edges(delays)
    table = blocks.pi_table(rises, falls, changes, stop, 50.0)
    assert table == pytest.approx(delays, abs=1e-9)


def test_pi_table_edge_near_a_change_fails():
    delays = 500.0 + np.arange(64) * blocks.PERIOD / 64
    rises, falls, changes, stop = pi_edges(delays)
    changes[10] = rises[13] + 50.0
    with pytest.raises(SpiceError):
        blocks.pi_table(rises, falls, changes, stop, 50.0)


def test_pi_table_missing_edge_fails():
    delays = 500.0 + np.arange(64) * blocks.PERIOD / 64
    rises, falls, changes, stop = pi_edges(delays)
    with pytest.raises(SpiceError, match="code 20"):
        blocks.pi_table(np.delete(rises, 23), falls, changes, stop, 50.0)


def test_pi_codes_between_the_measured_ones():
    codes = np.arange(0, 64, 2)
    step = blocks.PERIOD / 64
    # an error that is a cubic within each quadrant, turning at the quadrant's ends, is exact
    within = np.arange(64) % 16
    error = 0.004 * within * (within - 16) * (within - 7)
    delays = 480.0 + np.arange(64) * step + error
    assert blocks.pi_codes_between(codes, delays[codes]) == pytest.approx(delays, abs=1e-9)
    # a table that wraps past the period carries on
    assert blocks.pi_codes_between(codes, delays[codes] + 900.0)[63] == pytest.approx(delays[63] + 900.0)


@pytest.mark.parametrize("codes", [np.arange(0, 64, 4), np.arange(1, 64, 2), np.arange(0, 62, 2)])
def test_pi_codes_between_refuses_other_codes(codes):
    with pytest.raises(ValueError):
        blocks.pi_codes_between(codes, 500.0 + codes * 19.5)


# clocks

def test_rising_after_and_missing_edge():
    t = np.arange(0.0, 3000.0, 1.0)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * (t - 100.0) / 1250.0)
    assert blocks.rising_after(t, v, 0.9, 500.0, "test") == pytest.approx(1350.0, abs=0.1)
    with pytest.raises(SpiceError, match="no rising edge"):
        blocks.rising_after(t, v, 0.9, 2700.0, "test")


def test_error_clock_points_follow_the_bench_clock():
    points = blocks.clock_points(50.0, 4000.0)
    times, volts = np.array(points).T
    assert np.all(np.diff(times) >= 0)
    assert volts[0] == pytest.approx(1.25)
    # the p line crosses the middle rising at the bench crossings and falling half a period later
    middle = 1.25
    t = np.arange(0.0, 4000.0, 0.5)
    line = np.interp(t, times, volts)
    from model.measure import crossings
    rising = crossings(t, line - middle, 0.0)
    falling = crossings(t, line - middle, 0.0, rising=False)
    assert rising[1:4] == pytest.approx(50.0 + blocks.PERIOD * np.arange(1, 4), abs=0.5)
    assert falling[:3] == pytest.approx(50.0 + blocks.UI + blocks.PERIOD * np.arange(3), abs=0.5)


# decks

def test_pins_move_with_the_supply():
    pins = lanedecks.Pins({"g0": 1, "g1": 0})
    lines = pins.point(1.71, 125.0)
    assert lines == ["option temp=125", "alter Vdd dc = 1.71", "alter Vpin_g0 dc = 1.71"]
    assert pins.set({"g1": 1, "g0": 1}) == ["alter Vpin_g1 dc = 1.71"]
    with pytest.raises(KeyError):
        pins.set({"g5": 1})
