"""Drift path, grid lanes and the drift plant on the synthetic channel of test_model."""
import copy

import numpy as np
import pytest

from model.drift import DRIFT_SIGNS, DriftPath, DriftPlant, grid_blocks
from model.lane import UI_PS, Codes, Lane
from tests.test_model import TwoPoleChannel, driver, synthetic_blocks

POINTS = [(1.8, 27.0), (1.8, 125.0), (1.71, 125.0)]
GAINS = [0, 5, 10, 15]


def grid_point(blocks, vdd, temp, vga_scale, tap_scale, trim_scale, clock_ps):
    vga = np.array(blocks["vga"]["h_re"]) + 1j * np.array(blocks["vga"]["h_im"])
    chosen = vga[GAINS] * vga_scale
    summer = np.array(blocks["summer"]["h_re"]) + 1j * np.array(blocks["summer"]["h_im"])
    return {"vdd": vdd, "temp": temp,
            "vga": {"gains": GAINS, "h_re": chosen.real.tolist(), "h_im": chosen.imag.tolist()},
            "summer": {"gain": 10, "h_re": summer.real.tolist(), "h_im": summer.imag.tolist()},
            "taps": {"1": {"codes": [-15, 15], "weight_mv": [-105.0 * tap_scale, 105.0 * tap_scale]},
                     "2": {"codes": [15], "weight_mv": [105.0 * tap_scale]},
                     "3": {"codes": [15], "weight_mv": [105.0 * tap_scale]}},
            "trim": {"codes": [-32, -8, 8, 32],
                     "threshold_mv": (trim_scale * np.array([-150.0, -37.0, 37.0, 150.0])).tolist()},
            "pi": {"code0_ps": 500.0 + clock_ps}}


def drifting_blocks():
    blocks = synthetic_blocks()
    blocks["vdd"], blocks["temp"] = 1.8, 27.0
    blocks["slicer"] = {"trim_codes": [-32, -8, 8, 32], "trim_threshold_mv": [-150.0, -37.0, 37.0, 150.0],
                        "aperture_ps": 30.0}
    blocks["grid"] = {"freq_hz": blocks["vga"]["freq_hz"], "points": [
        grid_point(blocks, 1.8, 27.0, 1.0, 1.0, 1.0, 0.0),
        grid_point(blocks, 1.8, 125.0, 0.8, 0.96, 0.95, 12.0),
        grid_point(blocks, 1.71, 125.0, 0.7, 0.94, 0.94, 36.0)]}
    return blocks


@pytest.fixture(scope="module")
def lanes():
    return [Lane.from_blocks(entry, TwoPoleChannel(), driver=driver) for entry in grid_blocks(drifting_blocks())]


# grid lanes

def test_grid_lanes_move_the_corner(lanes):
    corner = Lane.from_blocks(drifting_blocks(), TwoPoleChannel(), driver=driver)
    assert np.max(np.abs(lanes[0].pulse(8) - corner.pulse(8))) < 1e-9
    assert np.max(lanes[1].pulse(3)) == pytest.approx(0.8 * np.max(corner.pulse(3)), rel=1e-6)
    assert lanes[2].tap_weights((15, 15, -15)) == pytest.approx(
        0.94 * corner.tap_weights((15, 15, -15)))
    assert lanes[1].trim_threshold_mv(32) == pytest.approx(0.95 * 150.0)
    assert lanes[2].data_ck_ps == pytest.approx(corner.data_ck_ps + 36.0)


def test_grid_without_its_points_raises():
    blocks = drifting_blocks()
    del blocks["grid"]
    with pytest.raises(KeyError, match="grid"):
        grid_blocks(blocks)
    blocks = drifting_blocks()
    blocks["grid"]["points"] = blocks["grid"]["points"][1:]
    with pytest.raises(ValueError, match="corner"):
        grid_blocks(blocks)
    blocks = drifting_blocks()
    blocks["grid"]["points"][1]["vga"]["gains"] = [0, 5, 10, 14]
    with pytest.raises(ValueError, match="gain codes"):
        grid_blocks(blocks)


# drift path

def test_drift_path_train_ramp_step():
    path = DriftPath([(1.71, -40.0), (1.71, 27.0), (1.71, 125.0), (1.89, 125.0)], 10, 165, 5, 20)
    assert path.words == 200
    assert path.at(9) == (1.71, -40.0, [(0, 1.0)], 0.0)
    vdd, temp, weights, progress = path.at(10 + 66)
    assert temp == pytest.approx(27.0) and progress == pytest.approx(67 / 165)
    assert dict(weights)[1] == pytest.approx(1.0)
    vdd, temp, weights, _ = path.at(10 + 66 + 49)
    assert temp == pytest.approx(27.0 + 49 * 165 / 165)
    assert dict(weights) == pytest.approx({1: 1 - 49 / 98, 2: 49 / 98})
    vdd, temp, weights, progress = path.at(10 + 165 + 1)
    assert (temp, progress) == (125.0, 1.0) and vdd == pytest.approx(1.71 + 0.4 * 0.18)
    assert dict(weights) == pytest.approx({2: 0.6, 3: 0.4})
    assert path.at(199)[:2] == (1.89, 125.0)


def test_drift_path_that_is_not_a_ramp_then_a_step_raises():
    with pytest.raises(ValueError):
        DriftPath([(1.8, 27.0), (1.71, 125.0), (1.8, 125.0)], 10, 10)
    with pytest.raises(ValueError):
        DriftPath(POINTS, 0, 10)


# plant

def test_plant_words_follow_the_contract():
    path = DriftPath(POINTS, 20, 40, 1, 20)
    plant = DriftPlant(drifting_blocks(), TwoPoleChannel(), path, ppm=0.0, mismatch_mv=3.0)
    codes = Codes(gain=8, tap1=8, tap2=2, pi_data=40)
    for _ in range(path.words):
        out = plant.word(codes, (32, -32))
        assert all(len(out[name]) == 16 for name in ("data", "edge", "error"))
        assert out["half"][0] == 0
    assert plant.lane.offset_mv == pytest.approx(3.0 * DRIFT_SIGNS)
    assert plant.conditions()["vdd"] == pytest.approx(1.71)
    with pytest.raises(ValueError, match="ends"):
        plant.word(codes, (32, -32))


def test_plant_counts_a_slip_each_bit_of_drift():
    # no CDR and a 1000 ppm far end: the phase moves 10 ps a word, a whole UI every 62.5 words
    path = DriftPath(POINTS, 250, 10, 1, 10)
    plant = DriftPlant(drifting_blocks(), TwoPoleChannel(), path, ppm=1000.0, fext=False)
    codes = Codes(gain=8, tap1=8, tap2=2, pi_data=40)
    for _ in range(250):
        plant.word(codes, (32, -32))
    drift_ui = 1000e-6 * 16 * 250
    assert abs(plant.slips - drift_ui) <= 1


def test_plant_opening_falls_with_the_gain():
    # only the VGA's gain halves along the path, so without taps the whole eye halves
    blocks = drifting_blocks()
    blocks["grid"]["points"][1:] = [grid_point(blocks, vdd, temp, 0.5, 1.0, 1.0, 0.0)
                                    for vdd, temp in POINTS[1:]]
    path = DriftPath(POINTS, 5, 5, 1, 5)
    plant = DriftPlant(blocks, TwoPoleChannel(), path, ppm=0.0, noise_mv=0.1, jitter_ps=1.0)
    codes = Codes(gain=8, pi_data=40)
    plant.word(codes, (32, -32))
    corner = plant.opening_mv()
    for _ in range(path.words - 1):
        plant.word(codes, (32, -32))
    assert plant.opening_mv() == pytest.approx(0.5 * corner, rel=0.05)
    # a data slicer left 5 mV off takes 10 mV of the opening
    lane = plant.lane
    phase = plant.sampling_phase_ps()
    eye = lane.statistical_eye(codes, np.array([phase]), noise_mv=0.1, jitter_ps=1.0, bers=(1e-12,),
                               step_ps=0.5).opening_mv[1e-12][0]
    lane.offset_mv = np.array([5.0, -2.0, 0, 0, 0, 0])
    assert plant.opening_mv() == pytest.approx(eye - 10.0, abs=0.05)
    lane.offset_mv = np.array([2.0, -5.0, 0, 0, 0, 0])
    assert plant.opening_mv() == pytest.approx(eye - 10.0, abs=0.05)


def test_plant_needs_the_grid_order():
    path = DriftPath([(1.8, 27.0), (1.8, 125.0), (1.89, 125.0)], 5, 5)
    with pytest.raises(ValueError, match="order"):
        DriftPlant(drifting_blocks(), TwoPoleChannel(), path)


def test_plant_phase_follows_the_clock_delay():
    # no CDR, no ppm: the 36 ps slower clock path moves the sampling instant by 36 ps
    path = DriftPath(POINTS, 5, 5, 1, 5)
    plant = DriftPlant(drifting_blocks(), TwoPoleChannel(), path, ppm=0.0, jitter_ps=0.0, noise_mv=0.0)
    codes = Codes(gain=8, tap1=8, tap2=2, pi_data=40)
    plant.word(codes, (32, -32))
    before = plant.path.phase_ps
    for _ in range(path.words - 1):
        plant.word(codes, (32, -32))
    assert plant.path.phase_ps - before == pytest.approx(36.0, abs=1e-6)
    assert abs(plant.sampling_phase_ps()) <= UI_PS / 2


# the drift model as the model bench takes it

def test_drift_model_holds_the_corner_until_the_path_starts():
    import pickle
    from model.drift import DriftModel
    from model.prbs import prbs31

    model = pickle.loads(pickle.dumps(DriftModel(drifting_blocks(), offsets_mv=[1, -1, 2, -2, 3, -3])))
    points = model.points()
    assert points["train"].offset_mv == pytest.approx([1, -1, 2, -2, 3, -3])
    assert np.max(points["stepped"].pulse(3)) == pytest.approx(0.7 * np.max(points["train"].pulse(3)), rel=1e-6)
    plant = model.plant({"settle_words": 5, "ramp_words": 20, "hold_words": 10}, prbs31(16 * 200), 0.0,
                        1.0, 10.0, 1)
    codes = Codes(gain=8, tap1=8, tap2=2, pi_data=40)
    for _ in range(30):
        plant.word(codes, (32, -32))
    assert plant.conditions() == {"vdd": 1.8, "temp": 27.0, "progress": 0.0}
    plant.start_path()
    for _ in range(10):
        plant.word(codes, (32, -32))
    assert plant.conditions()["temp"] == pytest.approx(27.0 + 11 / 20 * 98.0)
    for _ in range(60):
        plant.word(codes, (32, -32))
    assert plant.conditions()["vdd"] == pytest.approx(1.71)
    assert np.isfinite(plant.opening_mv(codes)) and plant.slips == 0


def test_drift_model_points_carry_the_slicer_drift():
    from model.drift import DriftModel

    offsets = [1.0, -1.0, 2.0, -2.0, 3.0, -3.0]
    points = DriftModel(drifting_blocks(), offsets_mv=offsets, mismatch_mv=8.0).points()
    assert points["train"].offset_mv == pytest.approx(offsets)
    for name in ("ramped", "stepped"):
        assert points[name].offset_mv == pytest.approx(np.array(offsets) + 8.0 * DRIFT_SIGNS)
    # the lanes at the ends keep their own block parameters
    assert points["ramped"].trim_threshold_mv(32) == pytest.approx(0.95 * 150.0)


def test_plant_opening_between_the_grid_blends():
    path = DriftPath(POINTS, 1, 40, 1, 5)
    plant = DriftPlant(drifting_blocks(), TwoPoleChannel(), path, ppm=0.0, noise_mv=0.5, jitter_ps=2.0)
    codes = Codes(gain=8, tap1=8, tap2=2, pi_data=40)
    for words in (7, 11):
        for _ in range(words):
            plant.word(codes, (32, -32))
        lane = plant.lane
        eye = lane.statistical_eye(codes, np.array([plant.sampling_phase_ps()]), noise_mv=0.5, jitter_ps=2.0,
                                   bers=(1e-12,), step_ps=0.5).opening_mv[1e-12][0]
        dac = plant.path.dac
        residual = np.max(np.abs(lane.offset_mv[:2] + lane.trim_threshold_mv(dac[:2])))
        assert plant.opening_mv(codes) == pytest.approx(eye - 2 * residual, abs=0.1)
