"""Scan contour of the statistical eye on an eye with a known shape."""
import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from model import contour
from model.eye import statistical_eye
from model.lane import Codes

UI = 625.0
CODE_PS = 2 * UI / 64
NOISE_MV = 2.0


class TriangleLane:
    """Eye with a triangular main cursor and no ISI, whose edges lie left_ps and right_ps from
    the data sample. Only the calls that model.contour makes are here."""

    def __init__(self, height_mv=120.0, left_ps=300.0, right_ps=200.0, offset_mv=3.0, trim_mv=4.0):
        self.height_mv = height_mv
        self.left_ps = left_ps
        self.right_ps = right_ps
        self.trim_mv = trim_mv
        self.offset_mv = np.array([0.0, 0.0, offset_mv, -offset_mv, 0.0, 0.0])
        self.scan_from = []

    def main(self, phase_ps):
        phase = np.asarray(phase_ps, dtype=float)
        return self.height_mv * np.where(phase < 0, 1 + phase / self.left_ps, 1 - phase / self.right_ps)

    def sample_phase(self, pi_code):
        return 0.0

    def error_offset_ps(self, pi_data, scan_offset=0):
        return scan_offset * CODE_PS

    def statistical_eye(self, codes, phases_ps, scan_from_ps=None, **options):
        self.scan_from.append(scan_from_ps)

        def cursors(phases):
            return self.main(phases), np.zeros((np.size(phases), 1))

        return statistical_eye(cursors, phases_ps, **options)


def eye_of(lane, offsets=range(-32, 32)):
    return contour.scan_eye(lane, Codes(), list(offsets), noise_mv=NOISE_MV, jitter_ps=0.0)


def test_threshold_contour_known_answer():
    lane = TriangleLane()
    trim = -2
    eye = eye_of(lane, [0, -5, 4])
    assert lane.scan_from == [0.0]
    upper, lower, crossings = contour.threshold_edges(eye, lane, 0, trim)

    # level of code t is 3 + 4 (t - 2) mV; the ones' 1e-3 point is the main cursor less 3.09 sigma
    quantile = lane.main(eye.phases_ps) - norm.isf(1e-3) * NOISE_MV
    expected_upper = (quantile - 3.0) / 4.0 - trim
    expected_lower = (-quantile - 3.0) / 4.0 - trim
    for i in range(3):
        assert crossings[i][0] == pytest.approx(expected_upper[i], abs=0.02)
        assert crossings[i][1] == pytest.approx(expected_lower[i], abs=0.02)
        assert upper[i].inside == int(np.floor(expected_upper[i]))
        assert upper[i].position == pytest.approx(np.floor(expected_upper[i]) + 0.5)
        assert lower[i].inside == int(np.ceil(expected_lower[i]))
        assert lower[i].position == pytest.approx(np.ceil(expected_lower[i]) - 0.5)
        assert upper[i].found and lower[i].found

    # the odd half's slicer has the opposite offset, so its codes move by 1.5 codes the other way
    upper_odd, _, crossings_odd = contour.threshold_edges(eye, lane, 1, trim)
    assert crossings_odd[0][0] == pytest.approx(expected_upper[0] + 1.5, abs=0.02)


def test_trim_of_the_wrong_sign_turns_the_contour_round():
    lane = TriangleLane(trim_mv=-4.0)
    trim = -2
    eye = eye_of(lane, [0])
    upper, lower, crossings = contour.threshold_edges(eye, lane, 0, trim)

    # level of code t is 3 - 4 (t - 2) mV, so the ones' side lies at negative codes
    quantile = lane.height_mv - norm.isf(1e-3) * NOISE_MV
    expected_upper = (3.0 - quantile) / 4.0 - trim
    assert crossings[0][0] == pytest.approx(expected_upper, abs=0.02)
    assert (upper[0].outward, lower[0].outward) == (-1, +1)
    assert upper[0].inside == int(np.ceil(expected_upper))
    assert lower[0].inside == int(np.floor((3.0 + quantile) / 4.0 - trim))


def test_centre_code():
    # levels 3 + 4 (t - 2): -1 mV at t = 1 and +3 mV at t = 2
    assert contour.centre_code(TriangleLane(), 0, -2) == 1
    # levels -3 + 4 (t - 2) and, with the sign wrong, 3 - 4 (t - 2): both cross 0 at t = 2.75
    assert contour.centre_code(TriangleLane(), 1, -2) == 3
    assert contour.centre_code(TriangleLane(trim_mv=-4.0), 0, -2) == 3


def test_threshold_contour_scales_with_trim_step():
    lane = TriangleLane(trim_mv=2.0)
    eye = eye_of(lane, [0])
    _, _, crossings = contour.threshold_edges(eye, lane, 0, 0)
    quantile = lane.height_mv - norm.isf(1e-3) * NOISE_MV
    assert crossings[0][0] == pytest.approx((quantile - 3.0) / 2.0, abs=0.02)
    assert crossings[0][1] == pytest.approx((-quantile - 3.0) / 2.0, abs=0.02)


def rate_at_zero_threshold(lane, phase_ps, level_mv):
    main = lane.main(phase_ps)
    return 0.5 * (norm.cdf((level_mv - main) / NOISE_MV) + norm.cdf((-level_mv - main) / NOISE_MV))


def test_phase_edges_known_answer():
    lane = TriangleLane()
    trim = 1
    eye = eye_of(lane)
    left, right, rates = contour.phase_edges(eye, lane, 0, trim)

    level = 3.0 + 4.0 * trim
    edge_left = brentq(lambda p: rate_at_zero_threshold(lane, p, level) - 1e-3, -lane.left_ps, 0)
    edge_right = brentq(lambda p: rate_at_zero_threshold(lane, p, level) - 1e-3, 0, lane.right_ps)
    assert left.inside == int(np.ceil(edge_left / CODE_PS))
    assert right.inside == int(np.floor(edge_right / CODE_PS))
    assert left.position == left.inside - 0.5 and right.position == right.inside + 0.5
    # the eye is wider on the left, so swapped edges would not match
    assert -left.inside > right.inside + 3
    assert rates[0] < 1e-9
    assert rates[left.inside - 1] > 1e-3 >= rates[left.inside]


def test_phase_edges_of_a_narrower_eye():
    wide, narrow = TriangleLane(), TriangleLane(left_ps=150.0, right_ps=100.0)
    edges_wide = contour.phase_edges(eye_of(wide), wide, 0, 0)
    edges_narrow = contour.phase_edges(eye_of(narrow), narrow, 0, 0)
    assert edges_narrow[0].inside > edges_wide[0].inside + 4
    assert edges_narrow[1].inside < edges_wide[1].inside - 3


def test_phase_edges_at_another_threshold_code():
    lane = TriangleLane()
    trim, code = 0, 10
    left, right, _ = contour.phase_edges(eye_of(lane), lane, 0, trim, code=code)
    level = 3.0 + 4.0 * (trim + code)
    edge_left = brentq(lambda p: rate_at_zero_threshold(lane, p, level) - 1e-3, -lane.left_ps, 0)
    edge_right = brentq(lambda p: rate_at_zero_threshold(lane, p, level) - 1e-3, 0, lane.right_ps)
    assert left.inside == int(np.ceil(edge_left / CODE_PS))
    assert right.inside == int(np.floor(edge_right / CODE_PS))


def test_lattice_edge_with_no_code_inside():
    codes = np.arange(-5, 6)
    edge = contour.lattice_edge(codes, np.zeros(codes.size, dtype=bool), +1)
    assert (edge.found, edge.position) == (False, -5.5)
    edge = contour.lattice_edge(codes, np.zeros(codes.size, dtype=bool), -1)
    assert (edge.found, edge.position) == (False, 5.5)


def test_edge_not_found_at_the_end_of_the_range():
    lane = TriangleLane(left_ps=2000.0, right_ps=2000.0)
    left, right, _ = contour.phase_edges(eye_of(lane, range(-8, 8)), lane, 0, 0)
    assert not left.found and not right.found
    assert (left.inside, right.inside) == (-8, 7)


def test_worst_difference_in_both_orders():
    assert contour.worst_difference([1.5, 4.5, -2.5], [1.5, 2.5, -2.5]) == (2.0, 1)
    assert contour.worst_difference([-2.5, 4.5, 1.5], [-2.5, 2.5, 1.5]) == (2.0, 1)
    assert contour.worst_difference([3.5, 0.5], [0.5, 0.5]) == (3.0, 0)
    assert contour.worst_difference([0.5, 3.5], [0.5, 0.5]) == (3.0, 1)
    edges = [contour.Edge(4, +1), contour.Edge(-6, -1)]
    assert contour.worst_difference(edges, [4.5, -4.5]) == (2.0, 1)


@pytest.mark.parametrize("measured, predicted", [
    ([1.0, 2.0], [1.0]),
    ([], []),
    ([1.0, float("nan")], [1.0, 2.0]),
])
def test_worst_difference_refuses_garbled_edges(measured, predicted):
    with pytest.raises(ValueError):
        contour.worst_difference(measured, predicted)


def test_garbled_input_fails():
    lane = TriangleLane()
    eye = eye_of(lane, [0, 1])
    with pytest.raises(ValueError):
        contour.scan_eye(lane, Codes(), [0.5, 1.5])
    with pytest.raises(ValueError):
        contour.scan_eye(lane, Codes(), [40])
    with pytest.raises(ValueError):
        contour.scan_eye(lane, Codes(), [])
    with pytest.raises(ValueError):
        contour.scan_eye(lane, Codes(), [0], data_phase_ps=float("nan"))
    with pytest.raises(ValueError):
        contour.threshold_edges(eye, lane, 2, 0)
    with pytest.raises(ValueError):
        contour.threshold_edges(eye, lane, 0, 64)
    with pytest.raises(ValueError):
        contour.threshold_edges(eye, lane, 0, 0, ber=0.0)
    with pytest.raises(ValueError):
        contour.phase_edges(eye_of(lane, [0, 2]), lane, 0, 0)
    lane.offset_mv[2] = float("nan")
    with pytest.raises(ValueError):
        contour.threshold_edges(eye, lane, 0, 0)


def test_closed_eye_fails():
    lane = TriangleLane(height_mv=4.0)
    with pytest.raises(ValueError):
        contour.phase_edges(eye_of(lane, range(-4, 4)), lane, 0, 0)


# the data clock as it wandered while the points were counted

class WanderingLane(TriangleLane):
    """The triangle eye with the data clock moving one PI code of phase for each code from 10."""

    def sample_phase(self, pi_code):
        return (pi_code - 10) * CODE_PS


def wandering(lane, offsets, words_at):
    """The scan eye with the data clock at each code for the given share of the words."""
    from dataclasses import replace

    eyes = [contour.scan_eye(lane, replace(Codes(), pi_data=code), list(offsets), lane.sample_phase(code),
                             noise_mv=NOISE_MV, jitter_ps=0.0) for code in words_at]
    return contour.WanderingScanEye(eyes, list(words_at.values()))


def test_wandering_eye_of_one_code_is_the_plain_eye():
    lane = TriangleLane()
    plain = eye_of(lane, [-6, 0, 5])
    mixed = wandering(lane, [-6, 0, 5], {3: 250})
    levels = np.linspace(-80.0, 80.0, 17)
    for index in range(3):
        for got, expected in zip(mixed.rates(index, levels), plain.rates(index, levels)):
            assert got == pytest.approx(expected, rel=1e-9)
        assert mixed.level(index, 1e-3) == pytest.approx(plain.level(index, 1e-3), abs=0.01)


@pytest.mark.parametrize("weights", [(1, 3), (3, 1)])
def test_wandering_eye_weights_each_code_by_its_words(weights):
    lane = WanderingLane()
    mixed = wandering(lane, [4], {9: weights[0], 11: weights[1]})
    # code 9 samples one code early and code 11 one code late, on the plain triangle
    early, late = eye_of(TriangleLane(), [3]), eye_of(TriangleLane(), [5])
    share = weights[0] / sum(weights)
    for level in (20.0, 60.0, 90.0):
        expected = share * early.ones_below(0, level) + (1 - share) * late.ones_below(0, level)
        assert mixed.ones_below(0, level) == pytest.approx(expected, rel=1e-6)
    rate = mixed.ones_below(0, mixed.level(0, 1e-3))
    assert rate == pytest.approx(1e-3, rel=0.02)


def test_wandering_eye_garbled_fails():
    lane = TriangleLane()
    with pytest.raises(ValueError):
        contour.WanderingScanEye([], [])
    with pytest.raises(ValueError):
        contour.WanderingScanEye([eye_of(lane, [0]), eye_of(lane, [1])], [1, 1])
    with pytest.raises(ValueError):
        contour.WanderingScanEye([eye_of(lane, [0])], [-1])
    with pytest.raises(ValueError):
        contour.WanderingScanEye([eye_of(lane, [0])], [1, 2])
