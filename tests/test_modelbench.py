"""The model bench's edge search, phase choice, loop rates and drift run length."""
import asyncio
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import modelbench  # noqa: E402


def search(inside, start, outward, low=-20, high=20):
    """find_edge on a probe that says inside for the codes in the set, and the codes probed."""
    probed = []

    async def probe(code):
        probed.append(code)
        return code in inside

    edge = asyncio.run(modelbench.find_edge(probe, start, outward, low, high))
    return edge, probed


@pytest.mark.parametrize("start", [10, 9, 6, 5, 11, 13, 16])
def test_edge_found_from_any_start(start):
    edge, probed = search(set(range(-5, 11)), start, +1)
    assert (edge.inside, edge.found, edge.position) == (10, True, 10.5)
    assert 10 in probed and 11 in probed


@pytest.mark.parametrize("start", [-8, -7, -4, -12])
def test_edge_found_going_the_other_way(start):
    edge, _ = search(set(range(-8, 3)), start, -1)
    assert (edge.inside, edge.found, edge.position) == (-8, True, -8.5)


def test_a_right_prediction_costs_two_points():
    _, probed = search(set(range(-5, 11)), 10, +1)
    assert probed == [10, 11]
    _, probed = search(set(range(-5, 11)), 11, +1)
    assert probed == [11, 10]


def test_inward_steps_do_not_jump_a_narrow_contour():
    # inside only from 1 to 3, outside on both sides, as a threshold near the eye's corner
    edge, probed = search({1, 2, 3}, 9, +1)
    assert (edge.inside, edge.found) == (3, True)
    assert probed == [9, 8, 7, 6, 5, 4, 3]


def test_search_gives_up_after_its_points():
    edge, probed = search(set(range(-5, 11)), 19, +1)
    assert len(probed) == modelbench.SEARCH_POINTS
    assert not edge.found

    async def probe(code):
        probed.append(code)
        return code <= 10

    probed = []
    edge = asyncio.run(modelbench.find_edge(probe, 8, +1, -20, 20, points=2))
    assert probed == [8, 9] and not edge.found


def test_edge_beyond_the_range_is_a_bound():
    edge, _ = search(set(range(-20, 21)), 15, +1)
    assert (edge.inside, edge.found, edge.position) == (20, False, 20.5)
    edge, _ = search(set(), -15, -1)
    assert not edge.found


def test_phases_spread_inside_the_contour():
    assert modelbench.choose_phases(-13, 11, 9) == [-12, -9, -6, -4, -1, 2, 4, 7, 10]
    assert modelbench.choose_phases(-3, 4, 9) == [-2, -1, 0, 1, 2, 3]
    assert modelbench.choose_phases(2, 3, 9) == [2, 3]
    assert modelbench.choose_phases(5, 5, 9) == [5]
    with pytest.raises(ValueError):
        modelbench.choose_phases(4, 3, 9)


def test_loop_rates_from_the_limits():
    rates = modelbench.loop_rates()
    assert rates["gain"] == pytest.approx(7.5 / 128)
    assert rates["taps"] == pytest.approx(7.5 / 128)
    assert rates["midpoint"] == pytest.approx(1 / 512)
    assert rates["edge"] == pytest.approx(4 / 512)
    assert rates["cdr"] == pytest.approx(0.25)
    slower = modelbench.loop_rates({**modelbench.LIMITS, "gain_limit": 64, "track_shift": 3})
    assert slower["gain"] == pytest.approx(7.5 / 512)


def test_run_length_at_a_tenth_of_each_rate():
    rates = modelbench.loop_rates()
    quiet = {loop: 0.0 for loop in rates}
    changes = {"ramp": {**quiet, "midpoint": 1.0, "gain": 7.0}, "step": {**quiet, "gain": 2.0}}
    schedule = modelbench.schedule_for(changes, rates)
    assert schedule["ramp_words"] == 5120
    assert schedule["hold_words"] == modelbench.MIN_PART_WORDS
    changes["step"]["gain"] = 14.0
    assert modelbench.schedule_for(changes, rates)["hold_words"] == 2390
    nothing = modelbench.schedule_for({"ramp": quiet, "step": quiet}, rates)
    assert nothing["ramp_words"] == nothing["hold_words"] == modelbench.MIN_PART_WORDS


def test_changes_along_the_path(monkeypatch):
    import numpy as np

    targets = {"cold": {"gain": np.array([9]), "cdr": np.array([63]), "midpoint": np.array([-6, 4])},
               "hot": {"gain": np.array([13]), "cdr": np.array([1]), "midpoint": np.array([-6, 2])}}
    adapted = []

    def fake_targets(lane):
        adapted.append(lane)
        return targets[lane]

    monkeypatch.setattr(modelbench, "code_targets", fake_targets)
    cold, hot = "cold", "hot"
    changes = modelbench.changes_along({"train": cold, "ramped": hot, "stepped": hot})
    assert changes["ramp"] == {"gain": 4.0, "cdr": 2.0, "midpoint": 2.0}
    assert changes["step"] == {"gain": 0.0, "cdr": 0.0, "midpoint": 0.0}
    assert adapted == ["cold", "hot"]
    changes = modelbench.changes_along({"train": hot, "ramped": cold, "stepped": cold})
    assert changes["ramp"] == {"gain": 4.0, "cdr": 2.0, "midpoint": 2.0}


def test_garbled_offsets_fail():
    with pytest.raises(ValueError):
        modelbench.with_offsets(object(), [1.0, 2.0])
    with pytest.raises(ValueError):
        modelbench.with_offsets(object(), [1.0, 2.0, 3.0, 4.0, 5.0, float("nan")])


def test_one_lane_along_the_whole_path_is_not_adapted(monkeypatch):
    monkeypatch.setattr(modelbench, "code_targets", lambda lane: pytest.fail("adapted"))
    changes = modelbench.changes_along({"train": "corner", "ramped": "corner", "stepped": "corner"})
    assert set(changes["ramp"].values()) == set(changes["step"].values()) == {0.0}


# the words each scan point counted, and the edges predicted from them

def test_counted_words_after_the_blank_at_the_points_offset():
    clock = [(10, 0)] * 5 + [(11, -1), (11, -2), (12, -3)] + [(9 + k % 3, -3) for k in range(60)] + [(30, 0)] * 4
    counted = modelbench.counted_words(clock, 5, -3, 200)
    assert len(counted) == 25
    assert counted == [9 + k % 3 for k in range(15, 40)]
    # nothing from before the point's first word, nor from another offset
    assert modelbench.counted_words(clock, 60, -3, 200) == []
    assert modelbench.counted_words(clock, 0, 5, 200) == []


def test_words_at_codes_adds_the_points():
    points = [{"data_codes": {"10": 3, "11": 1}}, {"data_codes": {"11": 4, "63": 2}}]
    assert modelbench.words_at_codes(points) == {10: 3, 11: 5, 63: 2}
    assert modelbench.words_at_codes([]) == {}


def predicted(lane, scan):
    original = modelbench.NOISE_MV, modelbench.JITTER_PS
    from tests.test_contour import NOISE_MV
    modelbench.NOISE_MV, modelbench.JITTER_PS = NOISE_MV, 0.0
    try:
        modelbench.predict_edges(lane, scan)
    finally:
        modelbench.NOISE_MV, modelbench.JITTER_PS = original
    return [(edge["predicted"], edge["predicted_found"]) for edge in scan["edges"]]


def triangle_scan(upper_points):
    """A scan record on the triangle eye: the left phase edge and one upper side at offset 4."""
    return {"codes": {"gain": 8, "taps": [0, 0, 0], "dlev": 32, "offsets": [0, 0, -2, 2, 0, 0]},
            "trained_pi": 10, "trims": [-2, 2], "centre_codes": [1, 0],
            "points": [{"phase": -12, "threshold": 1, "data_codes": {"10": 500}},
                       {"phase": -13, "threshold": 1, "data_codes": {"10": 500}}] + upper_points,
            "edges": [{"kind": "phase", "half": 0, "phase": None, "start": -12.5, "outward": -1,
                       "point_numbers": [0, 1]},
                      {"kind": "upper", "half": 0, "phase": 4, "start": 20.5, "outward": 1,
                       "point_numbers": list(range(2, 2 + len(upper_points)))}]}


def test_predicted_edges_search_the_statistical_eye_again():
    from model import contour
    from tests.test_contour import NOISE_MV, TriangleLane, WanderingLane

    plain = TriangleLane()
    codes = modelbench.lane_codes({"gain": 8, "taps": [0, 0, 0], "dlev": 32, "offsets": [0, 0, -2, 2, 0, 0],
                                   "pi_data": 10})
    eye = contour.scan_eye(plain, codes, list(range(-32, 32)), noise_mv=NOISE_MV, jitter_ps=0.0)
    left, _, _ = contour.phase_edges(eye, plain, 0, -2, code=1)
    index = list(eye.offsets).index(4)
    upper = contour.threshold_edges(eye, plain, 0, -2)[0][index]

    # every word at the trained code: the edges of the plain eye, whatever the start
    points = [{"phase": 4, "threshold": upper.inside, "data_codes": {"10": 300}},
              {"phase": 4, "threshold": upper.inside + 1, "data_codes": {"10": 300}}]
    assert predicted(WanderingLane(), triangle_scan(points)) == [(left.position, True), (upper.position, True)]

    # the point at the edge's inside code was counted with the data clock two codes late, where
    # the triangle is lower, so the statistical side finds it outside as the scanner would have
    late = [{"phase": 4, "threshold": upper.inside, "data_codes": {"12": 300}},
            {"phase": 4, "threshold": upper.inside + 1, "data_codes": {"10": 300}}]
    scan = triangle_scan(late)
    (_, _), (position, found) = predicted(WanderingLane(), scan)
    assert found and position < upper.position
    assert scan["edges"][1]["data_phase_ps"] == pytest.approx(2 * 625.0 / 64)


class WindowLane:
    """Error samples 20 ps a code apart and given retiming windows."""

    def __init__(self, plain, swapped):
        self.retime_window_ps = {0: plain, 1: swapped}

    def error_offset_ps(self, code, offset):
        return 20.0 * offset + (2.0 if code % 2 else -2.0)


def test_retime_windows_hold_the_logics_samples():
    modelbench.check_retime_windows(WindowLane((-660.0, 39.0), (-110.0, 538.0)), span=(-24, 24))
    modelbench.check_retime_windows(WindowLane(None, None), span=(-24, 24))


@pytest.mark.parametrize("plain, swapped", [((-470.0, 39.0), (-110.0, 538.0)), ((-660.0, 1.0), (-110.0, 538.0)),
                                            ((-660.0, 39.0), (-110.0, 470.0)), ((-660.0, 39.0), (0.0, 538.0))])
def test_retime_window_short_of_the_logic_fails(plain, swapped):
    with pytest.raises(ValueError, match="does not hold"):
        modelbench.check_retime_windows(WindowLane(plain, swapped), span=(-24, 24))
