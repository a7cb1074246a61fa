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


# tap DC deck

def tap_waves(weights_mv, offsets_mv=(3.0, -2.0), held=(1, 0), states=((1, 15), (2, -8)), vdd=1.8):
    """The tap DC deck's output at one point: the odd summer holds a one and the even summer a zero,
    each with its own offset, stepped through states as tap_dc_schedule times them."""
    _, reads, stop, _ = lanedecks.tap_dc_schedule(list(states))
    t = np.arange(0.0, stop + 1000.0, 500.0)
    odd, even = np.full(t.size, offsets_mv[0]), np.full(t.size, offsets_mv[1])
    for read in reads[1:]:
        here = (t > read.at_ps - lanedecks.TAP_WINDOW_PS) & (t <= read.at_ps)
        weight = weights_mv[read.tap, read.code]
        odd[here] -= weight
        even[here] += weight
    v = {"sop": 0.9 + odd / 2e3, "son": 0.9 - odd / 2e3, "sep": 0.9 + even / 2e3, "sen": 0.9 - even / 2e3,
         "db_e": np.full(t.size, vdd * held[0]), "db_o": np.full(t.size, vdd * held[1])}
    return t, v, reads


def test_tap_rows_give_each_weight_against_code_zero():
    weights = {(1, 15): 102.9, (2, -8): -58.4}
    t, v, reads = tap_waves(weights)
    rows = blocks.tap_rows(t, v, reads, 0, 1.8)
    found = blocks.tap_weights(rows, 0, {1: (15,), 2: (-8,)})
    assert found == pytest.approx(weights, abs=1e-6)


def test_tap_rows_keep_a_swapped_sign():
    t, v, reads = tap_waves({(1, 15): -102.9, (2, -8): 58.4})
    found = blocks.tap_weights(blocks.tap_rows(t, v, reads, 0, 1.8), 0, {1: (15,), 2: (-8,)})
    assert found[1, 15] == pytest.approx(-102.9, abs=1e-6)


@pytest.mark.parametrize("held", [(0, 0), (1, 1), (0, 1)])
def test_tap_rows_fail_when_a_decision_is_lost(held):
    t, v, reads = tap_waves({(1, 15): 102.9, (2, -8): -58.4}, held=held)
    with pytest.raises(SpiceError, match="holds"):
        blocks.tap_rows(t, v, reads, 0, 1.8)


def test_tap_rows_fail_on_a_short_run():
    t, v, reads = tap_waves({(1, 15): 102.9, (2, -8): -58.4})
    keep = t < reads[-1].at_ps - 1000
    with pytest.raises(SpiceError, match="before its last read"):
        blocks.tap_rows(t[keep], {k: x[keep] for k, x in v.items()}, reads, 0, 1.8)


def test_tap_dc_schedule_writes_both_halves_then_steps_the_codes():
    schedule, reads, stop, update = lanedecks.tap_dc_schedule([(1, 15), (3, -8)], update=True)
    assert [(r.tap, r.code) for r in reads] == [(0, 0), (1, 15), (3, -8)]
    set_at = reads[0].at_ps - lanedecks.TAP_WINDOW_PS
    # even slicer clocked on a positive input, odd on a negative one, both before the windows
    assert schedule.level("ckd", 1200) == 1 and schedule.level("ckdb", 3200) == 1
    assert schedule.level("vgap", 1200) > 0 > schedule.level("vgap", 3200)
    assert schedule.level("ckd", set_at) == schedule.level("ckdb", set_at) == 0
    last = reads[2].at_ps - 1
    assert schedule.level("t3s", last) == 1 and schedule.level("t3c7", last) == 1
    assert schedule.level("t3c8", last) == 0 and schedule.level("t1c0", last) == 0
    assert schedule.level("t2e", set_at) == 0 and schedule.level("t2o", set_at) == 1
    assert schedule.level("t1c8", update + lanedecks.TAP_UPDATE_AT[0] + 100) == 1
    assert schedule.level("t2c8", update + lanedecks.TAP_UPDATE_AT[0] + 100) == 0
    assert stop > update + lanedecks.TAP_UPDATE_AT[-1] + lanedecks.TAP_UPDATE_AFTER[1]


# tap update time

def update_waves(delays_ps, steps_mv, settle_ps=60.0, start=1000.0):
    """The tap DC deck's update: each wire steps at its time after start and the output follows after
    delays_ps, sampled unevenly as long integration steps leave it."""
    t = np.concatenate((np.arange(0.0, start, 400.0), np.arange(start, start + 20000.0, 7.0)))
    out = np.zeros_like(t)
    v = {}
    for tap, at, delay, step in zip((1, 2, 3), lanedecks.TAP_UPDATE_AT, delays_ps, steps_mv):
        wire_at = start + at
        v[f"t{tap}c{lanedecks.TAP_UPDATE_WIRE}"] = 1.8 * np.clip((t - wire_at + 25.0) / 50.0, 0, 1)
        out += step * 1e-3 * np.clip((t - wire_at - delay) / settle_ps + 0.5, 0, 1)
    v["sep"], v["sen"] = 0.9 + out / 2, 0.9 - out / 2
    return t, v, start


def test_tap_update_delay_and_settling():
    result = blocks.tap_update(*update_waves([850.0, 90.0, 270.0], [-7.3, -7.2, 7.1]))
    assert result["delay"] == pytest.approx([850.0, 90.0, 270.0], abs=1.5)
    # 10 % to within 10 % of a linear 60 ps edge
    assert result["rise"] == pytest.approx([48.0, 48.0, 48.0], abs=2.0)


def test_tap_update_without_a_step_fails():
    with pytest.raises(SpiceError, match="tap 2"):
        blocks.tap_update(*update_waves([120.0, 90.0, 60.0], [-7.3, 0.5, 7.1]))


def test_tap_update_run_that_ends_early_fails():
    t, v, start = update_waves([120.0, 90.0, 60.0], [-7.3, -7.2, 7.1])
    keep = t < start + lanedecks.TAP_UPDATE_AT[-1] + 1000
    with pytest.raises(SpiceError, match="ends before"):
        blocks.tap_update(t[keep], {k: x[keep] for k, x in v.items()}, start)


# tap step timing

def test_tap_step_plan_sets_the_deciding_slicer_at_its_margin():
    taps_1_3, tap_2 = blocks.tap_step_plan(1600.0, {1: 100.0, 2: 110.0, 3: 105.0}, 0.9, margin_mv=40.0)
    assert taps_1_3.codes == (15, 0, 15) and tap_2.codes == (0, 15, 0)
    # the even summer sees the input less taps 1 and 3 of the odd ones: +40 mV, then -40 mV
    assert [0.9 * x * 1e3 - 205.0 for x in taps_1_3.inputs] == pytest.approx([40.0, -40.0])
    assert [0.9 * x * 1e3 for x in tap_2.inputs] == pytest.approx([150.0, -150.0])
    even = 1600.0 + 2 * blocks.PERIOD
    assert taps_1_3.steps[0][:2] == (1, even) and tap_2.steps[0][:2] == (2, even + blocks.UI)
    # each flip falls between the edge before and the deciding edge
    assert even - blocks.UI < taps_1_3.flip_ps < even - 300
    assert even + blocks.UI - blocks.PERIOD < tap_2.flip_ps < even


@pytest.mark.parametrize("weights,gain", [({1: 30.0, 2: 110.0, 3: 105.0}, 0.9), ({1: 100.0, 2: 110.0, 3: 105.0}, 0.0)])
def test_tap_step_plan_without_margin_fails(weights, gain):
    with pytest.raises(SpiceError, match="margin"):
        blocks.tap_step_plan(1600.0, weights, gain)


def step_waves(section, edge_ps, delays, rises, vdd=1.8, steps_mv=(210.0, 215.0)):
    """A tap step transient: data clocks with a rising ckd at edge_ps, the odd summer stepping by
    steps_mv after each planned step, and the decisions that the plan checks."""
    t = np.arange(0.0, section.stop_ps, 2.0)
    phase = (t - edge_ps) % blocks.PERIOD
    ckd = vdd * (phase < blocks.UI)
    ckdb = vdd - ckd
    out = np.zeros_like(t)
    for (tap, planned, _, _), delay, rise, step in zip(section.steps, delays, rises, steps_mv):
        # the rising edge of the deciding clock nearest the planned one
        first = edge_ps + (blocks.UI if tap == 2 else 0.0)
        deciding = first + blocks.PERIOD * round((planned - first) / blocks.PERIOD)
        out += step * np.clip((t - deciding - delay) / (rise / 0.8) + 0.5, 0, 1)
    v = {"ckd": ckd, "ckdb": ckdb, "sop": 0.9 + out / 2e3, "son": 0.9 - out / 2e3}
    for node in ("db_e", "db_o"):
        v[node] = np.full(t.size, vdd)
    for node, at, level in section.checks:
        if level == 0:
            v[node] = np.where(t >= at - 200, 0.0, v[node])
    return t, v


def test_tap_steps_delay_and_rise():
    taps_1_3, _ = blocks.tap_step_plan(1600.0, {1: 100.0, 2: 110.0, 3: 105.0}, 0.9)
    t, v = step_waves(taps_1_3, 1590.0, [450.0, 1480.0], [200.0, 220.0])
    found = blocks.tap_steps(t, v, taps_1_3, 1.8)
    assert [tap for tap, _, _ in found] == [1, 3]
    assert [delay for _, delay, _ in found] == pytest.approx([450.0, 1480.0], abs=2.0)
    assert [rise for _, _, rise in found] == pytest.approx([200.0, 220.0], abs=3.0)


def test_tap_steps_fail_when_the_core_decides_otherwise():
    taps_1_3, _ = blocks.tap_step_plan(1600.0, {1: 100.0, 2: 110.0, 3: 105.0}, 0.9)
    t, v = step_waves(taps_1_3, 1590.0, [450.0, 1480.0], [200.0, 220.0])
    v["db_o"] = np.where(t > taps_1_3.flip_ps + 500, 0.0, v["db_o"])
    with pytest.raises(SpiceError, match="db_o"):
        blocks.tap_steps(t, v, taps_1_3, 1.8)


def test_tap_steps_fail_on_an_edge_far_from_the_plan():
    taps_1_3, _ = blocks.tap_step_plan(1600.0, {1: 100.0, 2: 110.0, 3: 105.0}, 0.9)
    t, v = step_waves(taps_1_3, 1600.0 + 300.0, [450.0, 1480.0], [200.0, 220.0])
    with pytest.raises(SpiceError):
        blocks.tap_steps(t, v, taps_1_3, 1.8)


def test_bias_started_at_its_reference_only():
    blocks.bias_started(np.array([0.5979, 0.5982]), "calibration")
    for loop_v in (np.array([0.377, 0.385]), np.array([0.598, 0.56]), np.array([np.nan]), np.array([])):
        with pytest.raises(SpiceError, match="not started"):
            blocks.bias_started(loop_v, "calibration")


def test_summer_dc_gain():
    assert blocks.summer_dc_gain({"freq_hz": [1e7], "h_re": [0.91], "h_im": [0.002]}) == pytest.approx(0.91)
    for re, im in ((-0.91, 0.0), (0.91, 0.2)):
        with pytest.raises(SpiceError, match="not a DC gain"):
            blocks.summer_dc_gain({"freq_hz": [1e7], "h_re": [re], "h_im": [im]})


# netlists

NETLIST = """* The cells of bench model
* rx_dfe, extracted by Magic
.subckt rx_dfe a b vdd vss
C0 a vss 1f
.ends
* rx_slicer
.subckt rx_slicer inp inn vdd vss
* the slicer's circuit
.ends
"""


def test_netlist_sources_from_the_headings():
    assert blocks.netlist_sources(NETLIST) == {"rx_dfe": "extracted", "rx_slicer": "schematic"}


@pytest.mark.parametrize("text", ["* rx_dfe, drawn by hand\n.subckt rx_dfe a b\n.ends\n",
                                  ".subckt rx_dfe a b\n.ends\n"])
def test_netlist_sources_unknown_or_missing_fail(text):
    with pytest.raises(SpiceError):
        blocks.netlist_sources(text)


def test_figure_netlists_name_each_cell_and_fail_on_a_missing_one():
    sources = {cell: "schematic" for cells in blocks.FIGURE_CELLS.values() for cell in cells}
    sources["rx_dfe"] = "extracted"
    netlists = blocks.figure_netlists(sources)
    assert netlists["taps"] == "rx_dfe extracted"
    assert netlists["tap_timing"] == "rx_dfe extracted, rx_deser schematic"
    del sources["rx_pi"]
    with pytest.raises(SpiceError, match="rx_pi"):
        blocks.figure_netlists(sources)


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

def test_aperture_midpoint_and_edge():
    assert blocks.aperture_from([[1.5e-9, 30.5e-12, 32.8e-12]]) == pytest.approx((31.65, 1500.0))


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


def test_schedule_corners_follow_the_supply_and_the_base():
    schedule = lanedecks.Schedule({"ck": 0}, analog={"vin": 0.1})
    schedule.set(1000, {"ck": 1, "vin": -0.1})
    schedule.set(3000, {"ck": 0}, edge_ps=500)
    assert schedule.corners("ck", 1.71) == [(0.0, 0.0), (1000, 0.0), (1050, 1.71), (3000, 1.71), (3500, 0.0)]
    assert np.array(schedule.corners("vin", 1.71, base=1.3)) == pytest.approx(
        np.array([(0.0, 1.4), (1000, 1.4), (1050, 1.2)]))
    assert schedule.level("ck", 2000) == 1 and schedule.level("vin", 500) == 0.1
    lines = schedule.alters(1.71, {"vin": 1.3})
    assert "alter @vpin_ck[pwl] = pwl_ck" in lines and lines[0] == "setplot const"


def test_schedule_refuses_a_change_within_an_edge_or_an_unknown_source():
    schedule = lanedecks.Schedule({"ck": 0}, analog={"vin": 0.0})
    schedule.set(1000, {"ck": 1}, edge_ps=500)
    with pytest.raises(ValueError, match="within its edge"):
        schedule.set(1200, {"ck": 0})
    with pytest.raises(KeyError):
        schedule.set(2000, {"nowhere": 1})
    with pytest.raises(KeyError, match="vin"):
        schedule.alters(1.8)


# summer load

SUMMER_LOADS = """.subckt rx_dfe_cell c s m vb vdd vss
XRx vdd outp vss sky130_fd_pr__res_high_po w=1 l=1 $ 999 ohm, not the summer
.ends rx_dfe_cell
.subckt rx_dfe_summer inp inn outp outn vdd vss
XRlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3.65 $ 560 ohm, 7.3 mV a cell
XRln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=3.65 $ 560 ohm
.ends rx_dfe_summer
"""


def test_summer_load_read_from_the_summer_only(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(SUMMER_LOADS)
    assert lanedecks.summer_load_ohm(str(path)) == 560.0


def test_summer_load_of_the_schematic_is_the_deck_source():
    assert lanedecks.SUMMER_OHM == lanedecks.summer_load_ohm()
    assert 200 < lanedecks.SUMMER_OHM < 2000


@pytest.mark.parametrize("text", [SUMMER_LOADS.replace("$ 560 ohm, 7.3", "$ 7.3"),
                                  SUMMER_LOADS.replace("XRlp vdd outp", "XRlp vdd outn")])
def test_summer_load_unstated_or_missing_fails(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        lanedecks.summer_load_ohm(str(path))
