"""Lane model, statistical eye, reference adaptation and plots on a synthetic channel with known answers."""
import copy
import itertools
import struct

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from model.adapt import Settings, adapt
from model.eye import pulse_cursors, quantised_taps, statistical_eye
from model.lane import HISTORY, Codes, Lane, SamplePath, raised_cosine_step, transfer_on_grid
from model.measure import eye_at_clock
from model.plots import eye_contour_plot, eye_plot, scan_plot, training_plot

UI = 625.0
CHANNEL_DELAY_PS = 3000.0
TAP_STEP_MV = 7.0


class TwoPoleChannel:
    """Test channel: two real poles and a flat delay, driven from 100 ohm differential."""

    def __init__(self, pole_hz=372e6):
        self.pole_hz = pole_hz

    def sdd21(self, freq_hz):
        freq_hz = np.asarray(freq_hz, dtype=float)
        return (np.exp(-2j * np.pi * freq_hz * CHANNEL_DELAY_PS * 1e-12)
                / (1 + 1j * freq_hz / self.pole_hz) ** 2)

    def pad_transfer(self, freq_hz, zin_rx=None):
        zin = 100.0 if zin_rx is None else np.asarray(zin_rx)
        return self.sdd21(freq_hz) * zin / (zin + 100.0)


def driver(bits):
    """1.6 Vppd open circuit with 3.5 dB one-tap de-emphasis, in volts."""
    symbols = 2.0 * np.asarray(bits) - 1.0
    previous = np.concatenate(([symbols[0]], symbols[:-1]))
    main, post = 0.8 * (1 + 10 ** (-3.5 / 20)) / 2, -0.8 * (1 - 10 ** (-3.5 / 20)) / 2
    return main * symbols + post * previous


def prbs7(count):
    state, out = 0x7F, np.empty(count, dtype=np.int8)
    for i in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[i] = bit
    return out


def synthetic_blocks():
    freq = np.logspace(6, np.log10(20e9), 60)
    zin = 1 / (1 / 100 + 2j * np.pi * freq * 100e-15)
    gains = 10 ** ((-6 + 12 * np.arange(16) / 15) / 20)
    vga = [g / (1 + 1j * freq / 3e9) * np.exp(-2j * np.pi * freq * 30e-12) for g in gains]
    summer = np.exp(-2j * np.pi * freq * 20e-12) / (1 + 1j * freq / 4e9)
    codes = np.arange(-15, 16)
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27, "bit_rate": 1.6e9,
        "bench": {"t0_ps": 1000.0, "clock_i_rise_ps": 1100.0},
        "frontend": {"freq_hz": freq.tolist(), "zin_re": zin.real.tolist(), "zin_im": zin.imag.tolist()},
        "vga": {"freq_hz": freq.tolist(), "h_re": [v.real.tolist() for v in vga],
                "h_im": [v.imag.tolist() for v in vga]},
        "summer": {"freq_hz": freq.tolist(), "h_re": summer.real.tolist(), "h_im": summer.imag.tolist()},
        "taps": {"weight_mv": [(TAP_STEP_MV * codes).tolist()] * 3},
        "tap_delay_ps": [450.0, 1000.0, 1600.0],
        "tap_rise_ps": [80.0, 80.0, 80.0],
        "slicer": {"trim_mv_per_code": 4.0, "aperture_ps": 30.0},
        "pi": {"data_ck_ps": ((400 + np.arange(64) * 1250 / 64) % 1250).tolist()},
        "clock_skew_ps": {"edge": 5.0, "error": 3.0},
    }


@pytest.fixture(scope="module")
def lane():
    return Lane.from_blocks(synthetic_blocks(), TwoPoleChannel(), driver=driver)


@pytest.fixture(scope="module")
def trained(lane):
    return adapt(lane, bits=prbs7(127), seed=3)


# pulse responses

def test_driver_fir_from_levels(lane):
    ratio = 10 ** (-3.5 / 20)
    assert lane.fir_mv[:2] == pytest.approx([400 * (1 + ratio), -400 * (1 - ratio)], abs=1e-6)
    assert np.all(np.abs(lane.fir_mv[2:]) < 1e-6)


def test_pulse_sums_to_dc_gain(lane):
    # the samples of a pulse one UI apart add up to its DC response at any phase
    dc_gain = 0.5 * 10 ** ((-6 + 12 * 8 / 15) / 20)
    for phase in (-200.0, 0.0, 150.0):
        assert lane.cursors(8, np.array([phase]))[0].sum() == pytest.approx(
            dc_gain * lane.fir_mv.sum(), rel=2e-3)


def test_pulse_is_causal_and_delayed(lane):
    pulse = lane.pulse(8)
    peak = np.max(pulse)
    assert np.max(np.abs(pulse[lane.t_ps < CHANNEL_DELAY_PS - 100])) < 1e-3 * peak
    assert CHANNEL_DELAY_PS < lane.cursor_ps < CHANNEL_DELAY_PS + 4 * UI
    assert lane.cursor_vga_ps < lane.cursor_ps


def test_gain_codes_span_12_db(lane):
    ratio = np.max(lane.pulse(15)) / np.max(lane.pulse(0))
    assert 20 * np.log10(ratio) == pytest.approx(12.0, abs=0.05)


def test_transfer_interpolation_and_roll_off():
    freq = np.logspace(6, 10, 80)
    pole = 2e9

    def exact(f):
        return np.exp(-2j * np.pi * f * 50e-12) / (1 + 1j * f / pole)

    grid = np.linspace(0, 40e9, 4001)
    moved = transfer_on_grid(freq, exact(freq), grid)
    inside = grid <= 1e10
    assert np.max(np.abs(moved[inside] - exact(grid[inside]))) < 2e-3
    assert np.all(np.diff(np.abs(moved[~inside])) < 0)
    assert moved[0] == pytest.approx(1.0, abs=1e-3)


# DFE and waveforms

def test_waveform_matches_sample_path_with_partial_tap(lane):
    # tap 1 reaching the summer 655 ps after its clock lands halfway up its edge at the sample
    blocks = synthetic_blocks()
    blocks["tap_delay_ps"][0] = UI + 30.0
    late = Lane.from_blocks(blocks, TwoPoleChannel(), driver=driver)
    codes = Codes(gain=8, tap1=10, tap2=3, tap3=1, pi_data=40)
    kernel = late.feedback_kernel(codes.taps)
    assert kernel[:3] == pytest.approx([35.0, 21.0, 7.0 + 35.0])

    bits = prbs7(200)
    decided = SamplePath(late, bits, noise_mv=0.0, jitter_ps=0.0).run(codes, bits.size)
    n = np.arange(20, 180)
    t = np.linspace(late.t_sample(40, 15), late.t_sample(40, 185), 20001)
    even, odd = late.summer_waveform(bits, codes, t)
    times = late.t_sample(40, n)
    waveform = np.where(decided["half"][n] == 0, np.interp(times, t, even), np.interp(times, t, odd))
    assert np.max(np.abs(waveform - decided["summer_mv"][n])) < 0.05


def test_tap_steps_at_its_delay(lane):
    bits = prbs7(120)
    codes = Codes(gain=8, tap1=10, pi_data=40)
    t = lane.t_sample(40, 60) + np.arange(0.0, 4 * UI, 1.0)
    with_tap = lane.summer_waveform(bits, codes, t)
    without = lane.summer_waveform(bits, Codes(gain=8, pi_data=40), t)
    decided = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0).run(codes, bits.size)["data"]

    # the odd decision of bit 61 steps the even summer's tap 1 at its clock edge plus 450 ps
    target = 1 - (61 + lane.first_half(40)) % 2
    difference = without[target] - with_tap[target]
    centre = lane.t_sample(40, 61) - 30.0 + 450.0
    settled = np.interp(centre + 100.0, t, difference)
    assert settled == pytest.approx(70.0 * (2 * decided[61] - 1))
    if decided[61] != decided[59]:
        assert np.interp(centre, t, difference) == pytest.approx(0.0, abs=1e-6)


def test_raised_cosine_edge_10_90():
    x = np.linspace(-200, 200, 400001)
    duration = 80.0 / 0.5903
    step = raised_cosine_step(x, duration)
    rise = x[np.argmax(step >= 0.9)] - x[np.argmax(step >= 0.1)]
    assert rise == pytest.approx(80.0, abs=0.1)
    assert raised_cosine_step(0.0, duration) == pytest.approx(0.5)


def test_model_eye_measured_like_transistors(lane, trained):
    codes, _ = trained
    bits = prbs7(300)
    path = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0)
    decided = path.run(codes, bits.size)
    n = np.arange(40, 260)
    t = np.arange(lane.t_sample(codes.pi_data, 30), lane.t_sample(codes.pi_data, 270), 2.0)
    waves = lane.summer_waveform(bits, codes, t)
    for half in (0, 1):
        mine = n[decided["half"][n] == half]
        edges = lane.t_sample(codes.pi_data, mine) - lane.aperture_ps
        eye = eye_at_clock(t, waves[half], edges, bits[mine], lane.aperture_ps,
                           np.arange(-400.0, 400.1, 5.0))
        samples = decided["summer_mv"][mine]
        expected = samples[bits[mine] == 1].min() - samples[bits[mine] == 0].max()
        assert eye.height_mv == pytest.approx(expected, abs=0.1)
        assert eye.height_mv > 100.0


# adaptation

def test_adaptation_cancels_post_cursors(lane, trained):
    codes, trace = trained
    phase = lane.sample_phase(codes.pi_data)
    cursors = lane.cursors(codes.gain, np.array([phase]))[0]
    zero = np.searchsorted(lane.k, 0)
    expected = cursors[zero + 1:zero + 4] / TAP_STEP_MV
    assert np.all(np.abs(np.array(codes.taps) - expected) <= 2.0)
    assert abs(codes.tap1 - expected[0]) <= 1.5
    # gain sets the level of ones near dLev, within 1.5 gain steps of 0.8 dB
    assert abs(20 * np.log10(cursors[zero] / (4.0 * codes.dlev))) < 1.2
    assert len(trace["gain"]) == Settings().words


def test_cdr_locks_near_eye_centre(lane, trained):
    codes, trace = trained
    eye = lane.statistical_eye(codes, np.arange(-300.0, 300.1, 5.0))
    locked = lane.sample_phase(codes.pi_data)
    assert abs(locked - eye.best_phase_ps(1e-12)) < 40.0
    assert np.ptp(trace["pi_data"][-500:] % 64) <= 3 or np.ptp((trace["pi_data"][-500:] + 32) % 64) <= 3


def test_cdr_tracks_100_ppm(lane):
    _, trace = adapt(lane, bits=prbs7(127), seed=4, ppm=100.0, settings=Settings(words=3000))
    phase = trace["phase_ps"][1000:]
    assert np.max(np.abs(phase)) < UI / 4
    assert np.mean(trace["integral"][-200:]) == pytest.approx(-100e-6 * 16 * UI / (1250 / 64) * 4096,
                                                              rel=0.15)


def test_codes_wrap_edge_clock():
    codes = Codes(pi_data=50)
    assert (codes.pi_edge, codes.pi_error) == (2, 50)
    assert codes.as_dict()["offsets"]["edge_odd"] == 0
    assert (Codes(pi_data=60, scan_offset=-3).pi_error, Codes(pi_data=60, scan_offset=7).pi_error) == (57, 3)


# sample path as the logic drives it

def test_muted_path_sees_only_thresholds(lane):
    # muted, taps at zero: every slicer compares its noise with its own threshold
    bits = prbs7(127)
    path = SamplePath(lane, np.resize(bits, 4000), noise_mv=1.0, jitter_ps=0.0, seed=5)
    codes = Codes(offsets=(2, -2, 1, -1, -3, 3), mute=1)
    out = path.run(codes, 2000, error_codes=(1, -1))
    even = out["half"] == 0
    assert np.mean(out["data"][even]) < 1e-3 and np.mean(out["data"][~even]) > 1 - 1e-3
    assert np.mean(out["error"][even]) < 0.25 and np.mean(out["error"][~even]) > 0.75
    assert 0.9 < np.mean(out["edge"][out["half"] == 1]) and np.mean(out["edge"][even]) < 0.1


def test_error_codes_replace_dlev(lane, trained):
    codes, _ = trained
    bits = np.resize(prbs7(127), 3000)
    by_sign = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0).run(codes, 2000, error_sign=-1)
    whole = [codes.offsets[2] - codes.dlev, codes.offsets[3] - codes.dlev]
    by_code = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0).run(codes, 2000, error_codes=whole)
    assert np.array_equal(by_sign["error"], by_code["error"])
    high = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0).run(codes, 2000, error_codes=(63, 63))
    assert not np.any(high["error"])


def test_rswap_delays_error_bits_by_one(lane, trained):
    codes, _ = trained
    bits = np.resize(prbs7(127), 3000)
    plain = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0)
    swapped = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0)
    swap = Codes(**{**codes.__dict__, "rswap": 1})
    first, second = plain.run(codes, 500), plain.run(codes, 500)
    late_first, late_second = swapped.run(swap, 500), swapped.run(swap, 500)
    assert np.array_equal(late_first["error"][1:], first["error"][:-1])
    assert late_second["error"][0] == first["error"][-1]
    assert np.array_equal(late_second["error"][1:], second["error"][:-1])
    assert np.array_equal(late_first["data"], first["data"])


def test_scan_offset_moves_error_sample(lane):
    # the synthetic table steps exactly 1250/64 ps a code, so the offset is the code count times that
    for offset in (-20, -1, 0, 5, 31, 40):
        expected = offset * 1250 / 64 + 3.0
        assert lane.error_offset_ps(10, offset) == pytest.approx(expected, abs=1e-9)


# statistical eye

def flat(main, isi=()):
    def cursors(phases):
        phases = np.asarray(phases)
        return np.full(phases.size, main), np.tile(np.asarray(isi, dtype=float), (phases.size, 1))
    return cursors


@pytest.mark.parametrize("ber", [1e-12, 1e-15])
def test_stat_eye_single_cursor(ber):
    eye = statistical_eye(flat(100.0), np.array([0.0]), noise_mv=1.0, jitter_ps=10.0, bers=(ber,))
    assert eye.opening_mv[ber][0] == pytest.approx(200.0 - 2 * norm.isf(ber), abs=0.1)


def test_stat_eye_single_cursor_7_03_sigma():
    eye = statistical_eye(flat(100.0), np.array([0.0]), noise_mv=2.0, jitter_ps=0.0, bers=(1e-12,))
    assert eye.opening_mv[1e-12][0] == pytest.approx(200.0 - 2 * 7.034 * 2.0, abs=0.1)


def test_stat_eye_one_isi_cursor():
    # half of the ones sit 20 mV low, so the quantile is taken at twice the BER
    eye = statistical_eye(flat(100.0, [20.0]), np.array([0.0]), noise_mv=1.0, jitter_ps=0.0,
                          bers=(1e-12,))
    assert eye.opening_mv[1e-12][0] == pytest.approx(2 * (80.0 - norm.isf(2e-12)), abs=0.1)


def test_stat_eye_jitter_through_slope():
    slope = 0.5

    def ramp(phases):
        phases = np.asarray(phases)
        return 100.0 + slope * phases, np.zeros((phases.size, 0))

    eye = statistical_eye(ramp, np.array([0.0, 40.0]), noise_mv=1.0, jitter_ps=10.0, bers=(1e-12,))
    sigma = np.hypot(1.0, slope * 10.0)
    expected = 2 * (100.0 + slope * np.array([0.0, 40.0])) - 2 * norm.isf(1e-12) * sigma
    assert eye.opening_mv[1e-12] == pytest.approx(expected, abs=0.3)


def test_stat_eye_width_of_triangle():
    height, half_width = 100.0, 300.0
    t = np.arange(-2000.0, 2000.0, 1.0)
    pulse = height * np.clip(1 - np.abs(t) / half_width, 0, None)
    eye = statistical_eye(pulse_cursors(t, pulse, 0.0, span=(-2, 3)), np.arange(-500.0, 500.1, 2.0),
                          noise_mv=1.0, jitter_ps=0.0, bers=(1e-12,))
    expected = 2 * half_width * (1 - norm.isf(1e-12) / height) / UI
    assert eye.width_ui(1e-12) == pytest.approx(expected, abs=0.005)
    assert eye.best_phase_ps(1e-12) == pytest.approx(0.0, abs=2.0)


def test_stat_eye_taps_cancel_post_cursors():
    t = np.arange(-2000.0, 4000.0, 1.0)
    post = [40.0, 20.0, 10.0]
    pulse = sum(h * np.clip(1 - np.abs(t - m * UI) / 200.0, 0, None)
                for m, h in enumerate([120.0] + post))
    weights = TAP_STEP_MV * np.tile(np.arange(-15, 16), (3, 1))
    codes = quantised_taps(post, weights)
    assert codes == [6, 3, 1]
    taps_mv = [TAP_STEP_MV * c for c in codes]
    eye = statistical_eye(pulse_cursors(t, pulse, 0.0, taps_mv), np.array([0.0]), noise_mv=1.0,
                          jitter_ps=0.0, bers=(1e-12,))
    residual = np.abs(np.array(post) - taps_mv)
    # worst residual pattern has probability 1/8, so its quantile is taken at 8 times the BER
    assert eye.opening_mv[1e-12][0] == pytest.approx(
        2 * (120.0 - residual.sum() - norm.isf(8e-12)), abs=0.2)


@pytest.mark.parametrize("ber", [1e-12, 1e-15])
def test_stat_eye_matches_enumeration(ber):
    isi = np.random.default_rng(4).uniform(-25.0, 25.0, 12)
    levels = np.array(list(itertools.product([-1, 1], repeat=12))) @ isi + 150.0
    exact = 2 * brentq(lambda v: np.log(np.mean(norm.cdf(v - levels))) - np.log(ber),
                       levels.min() - 20.0, 150.0)
    eye = statistical_eye(flat(150.0, isi), np.array([0.0]), noise_mv=1.0, jitter_ps=0.0,
                          bers=(ber,))
    assert eye.opening_mv[ber][0] == pytest.approx(exact, abs=0.1)


def test_stat_eye_tail_on_wide_grid():
    # the main cursor moves 1.2 V across the phases, so one shared grid would be long
    def ramp(phases):
        phases = np.asarray(phases)
        return 100.0 + 2.0 * phases, np.tile([0.5, 0.3], (phases.size, 1))

    phases = np.arange(-40.0, 301.0, 10.0)
    eye = statistical_eye(ramp, phases, noise_mv=1.0, jitter_ps=0.0, bers=(1e-15,))
    expected = 2 * (100.0 + 2.0 * phases - 0.8) - 2 * norm.isf(4e-15)
    assert eye.opening_mv[1e-15] == pytest.approx(expected, abs=0.1)


def test_stat_eye_needs_noise():
    with pytest.raises(ValueError, match="noise"):
        statistical_eye(flat(100.0), np.array([0.0]), noise_mv=0.0)


# blocks file

def test_blocks_missing_key_raises():
    blocks = synthetic_blocks()
    del blocks["pi"]
    with pytest.raises(KeyError, match="pi"):
        Lane.from_blocks(blocks, TwoPoleChannel(), driver=driver)


@pytest.mark.parametrize("change,message", [
    (lambda b: b["taps"].update(weight_mv=b["taps"]["weight_mv"][:2]), "shape"),
    (lambda b: b["pi"].update(data_ck_ps=b["pi"]["data_ck_ps"][:63]), "shape"),
    (lambda b: b["vga"].update(h_re=b["vga"]["h_re"][:15]), "vga response"),
    (lambda b: b.update(tap_rise_ps=[900.0, 80.0, 80.0]), "two UI"),
    (lambda b: b.update(tap_delay_ps=[450.0, 10.0, 1600.0]), "tap 2"),
    (lambda b: b["pi"]["data_ck_ps"].__setitem__(5, float("nan")), "NaN"),
])
def test_blocks_garbled_raise(change, message):
    blocks = copy.deepcopy(synthetic_blocks())
    change(blocks)
    with pytest.raises((ValueError, KeyError), match=message):
        Lane.from_blocks(blocks, TwoPoleChannel(), driver=driver)


# plots

def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plots_written(tmp_path, lane, trained):
    codes, trace = trained
    bits = prbs7(200)
    t = np.arange(lane.t_sample(codes.pi_data, 20), lane.t_sample(codes.pi_data, 180), 2.0)
    even, _ = lane.summer_waveform(bits, codes, t)
    edges = lane.clock_i_rise_ps + lane.data_ck_ps[codes.pi_data] + 1250.0 * np.arange(10, 90)
    eye_plot(tmp_path / "eye.png", t, even, edges, "summer even, model, synthetic channel test")
    training_plot(tmp_path / "training.png", trace, "training, model, synthetic channel test")
    assert png_size(tmp_path / "eye.png") == (800, 500)
    assert png_size(tmp_path / "training.png") == (800, 500)


def test_eye_contour_and_scan_plots_written(tmp_path, lane, trained):
    codes, _ = trained
    phases = np.arange(-300.0, 300.0, 5.0)
    eye = lane.statistical_eye(codes, phases, noise_mv=1.0, jitter_ps=10.0, bers=(1e-3, 1e-12), step_ps=5.0)
    eye_contour_plot(tmp_path / "contour.png", eye, "statistical eye, model, synthetic channel test")
    edges = [{"kind": "phase", "phase": None, "measured": -12.5, "predicted": -13.5},
             {"kind": "upper", "phase": -4, "measured": 10.5, "predicted": 11.5},
             {"kind": "lower", "phase": 3, "measured": -9.5, "predicted": -9.5}]
    scan_plot(tmp_path / "scan.png", edges, "eye scan, model, synthetic channel test")
    assert png_size(tmp_path / "contour.png") == (800, 450)
    assert png_size(tmp_path / "scan.png") == (800, 450)


def test_plot_title_must_name_source(tmp_path):
    with pytest.raises(ValueError, match="model, schematic or extracted"):
        eye_plot(tmp_path / "eye.png", [0, 1], [0, 1], [0.5], "summer eye")


# far-end crosstalk

K_FEXT = 10 ** (-30 / 20)
FEXT_REF_HZ = 800e6


def test_fext_pulse_is_the_scaled_derivative(lane):
    # -K j f / f_ref is -K / (2 pi f_ref) d/dt, so the aggressor's pulse is the victim's slope scaled
    for node in ("summer", "vga"):
        victim = lane.pulse(8, node)
        slope = np.gradient(victim, lane.t_ps) * 1e12
        expected = -K_FEXT / (2 * np.pi * FEXT_REF_HZ) * slope
        aggressor = lane.pulse(8, "fext_" + node)
        assert np.max(np.abs(aggressor - expected)) < 0.01 * np.max(np.abs(expected))


def test_fext_30db_below_in_the_responses(lane):
    dt = (lane.t_ps[1] - lane.t_ps[0]) * 1e-12
    freq = np.fft.rfftfreq(lane.t_ps.size, dt)
    at = np.argmin(np.abs(freq - FEXT_REF_HZ))
    victim = np.fft.rfft(lane.unit(8, "summer"))[at]
    aggressor = np.fft.rfft(lane.unit(8, "fext_summer"))[at]
    expected_db = -30.0 + 20 * np.log10(freq[at] / FEXT_REF_HZ)
    assert 20 * np.log10(abs(aggressor / victim)) == pytest.approx(expected_db, abs=0.1)


def test_eye_with_fext_known_answer(lane, trained):
    codes, _ = trained
    phase = lane.sample_phase(codes.pi_data)
    zero = np.searchsorted(lane.k, 0)
    offset = lane.fext_offset_ps
    victim = lane.pulse(codes.gain, "summer")
    slope = np.gradient(victim, lane.t_ps) * 1e12
    derivative_pulse = -K_FEXT / (2 * np.pi * FEXT_REF_HZ) * slope

    def cursors(phases):
        coefficients = lane.cursors(codes.gain, phases)
        coefficients[:, zero + 1:][:, :HISTORY] -= lane.feedback_kernel(codes.taps)
        times = lane.cursor_ps + np.asarray(phases)[:, None] - offset + lane.k * UI
        aggressor = np.interp(times, lane.t_ps, derivative_pulse, left=0.0, right=0.0)
        return coefficients[:, zero], np.hstack((np.delete(coefficients, zero, axis=1), aggressor))

    expected = statistical_eye(cursors, np.array([phase]), bers=(1e-12,)).opening_mv[1e-12][0]
    with_fext = lane.statistical_eye(codes, np.array([phase]), bers=(1e-12,)).opening_mv[1e-12][0]
    without = lane.statistical_eye(codes, np.array([phase]), bers=(1e-12,), fext=False).opening_mv[1e-12][0]
    assert with_fext == pytest.approx(expected, abs=0.2)
    assert with_fext < without - 0.5


def test_aggressor_in_the_sample_path(lane, trained):
    codes, _ = trained
    bits = np.resize(prbs7(127), 4000)
    aggressor = np.random.default_rng(9).integers(0, 2, 4000)
    plain = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0).run(codes, 3000)
    crossed = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0, aggressor_bits=aggressor).run(codes, 3000)
    difference = (crossed["summer_mv"] - plain["summer_mv"])[200:]
    # independent +-1 symbols through the aggressor's pulse: the rms is the root of its summed squares
    phase = lane.sample_phase(codes.pi_data)
    expected = np.sqrt(np.sum(lane.fext_cursors(codes.gain, phase) ** 2))
    assert np.sqrt(np.mean(difference ** 2)) == pytest.approx(expected, rel=0.08)
    # a still aggressor couples nothing, since the coupling has no DC part
    steady = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0, aggressor_bits=np.ones(4000, int))
    assert np.max(np.abs(steady.run(codes, 3000)["summer_mv"] - plain["summer_mv"])) < 1e-3


# cursors left to the noise

def test_folded_cursors_join_the_noise(lane, trained):
    codes, _ = trained
    small = 0.5
    (first, last), _, _ = lane.sample_span(codes.gain, small)
    phase = lane.sample_phase(codes.pi_data)

    # every symbol cursor of 0.5 mV or more is summed whole, through the driver's four FIR taps
    symbol = lane.cursors(codes.gain, np.array([phase]))[0]
    large = lane.k[np.abs(symbol) >= small]
    assert first <= large.min() - 3 and last >= large.max()
    assert first > lane.k[0] or last < lane.k[-1]

    # what is left out of random bits has the rms that folded_rms gives, at the data sample and
    # half a UI either side
    bits = np.random.default_rng(3).integers(0, 2, 6000).astype(np.int8)
    path = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0)
    index = np.arange(200, 5000) + path.pad
    for shift in (0.0, -UI / 2, UI / 2):
        tau = np.full(index.size, lane.cursor_ps + phase + shift)
        whole = lane.linear("summer", codes.gain, path.padded, index, tau)
        folded = lane.linear_many(codes.gain, [("summer", 0, index, tau)], path.padded[None, :], small)[0]
        expected = lane.folded_rms(codes.gain, "summer", small, tau[0])
        assert expected > 0.005
        assert np.std(whole - folded) == pytest.approx(expected, rel=0.1)

    # a path that folds adds that power to its own noise, aggressor included
    instants = lane.cursor_ps + phase + np.array([-100.0, 0.0, 100.0])
    noisy = SamplePath(lane, bits, noise_mv=1.0, fold=True)
    assert noisy.small_mv == 1.0 / 8
    expected = np.sqrt(1.0 + lane.folded_rms(codes.gain, "summer", 1.0 / 8, instants) ** 2)
    assert noisy.noise_rms(lane, codes.gain, "summer", instants) == pytest.approx(expected)
    crossed = SamplePath(lane, bits, noise_mv=1.0, fold=True, aggressor_bits=bits[::-1])
    aggressor = lane.folded_rms(codes.gain, "fext_summer", 1.0 / 8, instants - lane.fext_offset_ps)
    assert crossed.noise_rms(lane, codes.gain, "summer", instants) == pytest.approx(np.sqrt(expected ** 2 + aggressor ** 2))
    assert np.all(SamplePath(lane, bits, noise_mv=1.0).noise_rms(lane, codes.gain, "summer", instants) == 1.0)


def test_folded_path_stays_near_the_whole_one(lane, trained):
    codes, _ = trained
    bits = np.resize(prbs7(127), 6000)
    whole = SamplePath(lane, bits, noise_mv=1.0, jitter_ps=0.0, seed=2).run(codes, 5000)
    folded = SamplePath(lane, bits, noise_mv=1.0, jitter_ps=0.0, seed=2, fold=True).run(codes, 5000)
    assert np.array_equal(whole["data"], folded["data"])
    assert np.std(whole["summer_mv"] - folded["summer_mv"]) < 0.5


# trim thresholds

def measured_trim(blocks, shifts, codes=(-32, -8, 8, 32)):
    blocks = copy.deepcopy(blocks)
    blocks["slicer"] = {"trim_codes": list(codes), "trim_threshold_mv": list(shifts), "aperture_ps": 30.0}
    return blocks


def test_trim_table_through_zero_and_beyond():
    lane = Lane.from_blocks(measured_trim(synthetic_blocks(), [-150.0, -36.0, 38.0, 148.0]),
                            TwoPoleChannel(), driver=driver)
    assert lane.trim_threshold_mv(0) == 0.0
    assert lane.trim_threshold_mv(8) == pytest.approx(38.0)
    assert lane.trim_threshold_mv(20) == pytest.approx(38.0 + (148.0 - 38.0) / 2)
    assert lane.trim_threshold_mv(-4) == pytest.approx(-18.0)
    # the outer segments carry on to codes -63 and 63
    assert lane.trim_threshold_mv(63) == pytest.approx(148.0 + 31 * (148.0 - 38.0) / 24)
    assert lane.trim_threshold_mv(-63) == pytest.approx(-150.0 - 31 * (150.0 - 36.0) / 24)
    assert lane.trim_code(-200.0) == -43
    assert lane.trim_mv == pytest.approx((38.0 + 36.0) / 16)
    assert lane.trim_code(37.5) == 8 and lane.trim_code(-150.0) == -32


def test_wrong_trim_sign_reaches_the_model():
    lane = Lane.from_blocks(measured_trim(synthetic_blocks(), [150.0, 37.0, -37.0, -150.0]),
                            TwoPoleChannel(), driver=driver)
    assert lane.trim_threshold_mv(8) == pytest.approx(-37.0)
    assert lane.trim_code(37.0) == -8


def test_older_blocks_file_gives_a_straight_trim_line(lane):
    assert lane.trim_threshold_mv(np.array([-63, 8, 63])) == pytest.approx([-252.0, 32.0, 252.0])
    assert lane.retime_window_ps == {0: None, 1: None}
    assert np.all(lane.tap_update_delay_ps == 0)


@pytest.mark.parametrize("codes,shifts,message", [
    ((-32, -8, 8, 32), (-150.0, -37.0, float("nan"), 150.0), "NaN"),
    ((-32, -8, 8), (-150.0, -37.0, 37.0, 150.0), "one length"),
    ((8, 32), (37.0, 150.0), "both sides"),
    ((-32, 0, 32), (-150.0, 0.0, 150.0), "without 0"),
    ((-32, 8, 8, 32), (-150.0, 37.0, 37.0, 150.0), "repeats"),
    ((-70, 32), (-300.0, 150.0), "63"),
])
def test_trim_garbled_raise(codes, shifts, message):
    with pytest.raises(ValueError, match=message):
        Lane.from_blocks(measured_trim(synthetic_blocks(), shifts, codes), TwoPoleChannel(), driver=driver)


def test_trim_missing_raises():
    blocks = synthetic_blocks()
    del blocks["slicer"]["trim_mv_per_code"]
    with pytest.raises(KeyError, match="trim"):
        Lane.from_blocks(blocks, TwoPoleChannel(), driver=driver)


def test_trim_dac_settles_with_its_time_constant():
    # muted and silent, the even data slicer decides 1 while its threshold sits below zero; the code
    # steps from +8 to -8 (+37 to -37 mV), so the threshold crosses zero tau ln 2 after the step
    blocks = measured_trim(synthetic_blocks(), [-148.0, -37.0, 37.0, 148.0])
    blocks["slicer"]["trim_tau_ns"] = 20.0
    lane = Lane.from_blocks(blocks, TwoPoleChannel(), driver=driver)
    path = SamplePath(lane, np.resize(prbs7(127), 2000), noise_mv=0.0, jitter_ps=0.0)
    start = path.run(Codes(offsets=(8, 8, 0, 0, 0, 0), mute=1), 16)
    assert not np.any(start["data"])
    out = path.run(Codes(offsets=(-8, -8, 0, 0, 0, 0), mute=1), 200)
    first = np.flatnonzero(out["data"])[0]
    crossing_ui = 20e3 * np.log(2) / UI
    assert crossing_ui - 2 <= first <= crossing_ui + 2
    assert np.all(out["data"][first + 2:])


def test_tap_change_reaches_the_summer_after_its_update_time():
    blocks = synthetic_blocks()
    blocks["tap_update_ps"] = {"delay": [500.0, 500.0, 500.0], "rise": [100.0, 100.0, 100.0]}
    late = Lane.from_blocks(blocks, TwoPoleChannel(), driver=driver)
    bits = np.resize(prbs7(127), 400)
    codes = Codes(gain=8, tap1=4, pi_data=40)
    changed = Codes(gain=8, tap1=10, pi_data=40)
    slow = SamplePath(late, bits, noise_mv=0.0, jitter_ps=0.0)
    slow.run(codes, 64)
    first = slow.run(changed, 64)
    quick = SamplePath(late, bits, noise_mv=0.0, jitter_ps=0.0)
    quick.taps = None
    quick.run(changed, 64)
    again = quick.run(changed, 64)
    # the change lands 500 ps after a point half a UI before sample 0: sample 0 still has most of the
    # old weight, sample 1 (1.5 UI on) the new one
    old_kernel = late.feedback_kernel(codes.taps)
    new_kernel = late.feedback_kernel(changed.taps)
    assert first["summer_mv"][1] == pytest.approx(again["summer_mv"][1], abs=1e-9)
    difference = first["summer_mv"][0] - again["summer_mv"][0]
    assert abs(difference) > 1.0
    assert abs(difference) <= np.sum(np.abs(new_kernel - old_kernel)) + 1e-9


def changed_and_settled(update, words):
    """The summer just after tap 1 goes from 4 to 10, and with 10 loaded long before."""
    blocks = synthetic_blocks()
    blocks["tap_update_ps"] = update
    lane = Lane.from_blocks(blocks, TwoPoleChannel(), driver=driver)
    bits = np.resize(prbs7(127), 400)
    changed = Codes(gain=8, tap1=10, pi_data=40)
    slow = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0)
    slow.run(Codes(gain=8, tap1=4, pi_data=40), 64)
    first = slow.run(changed, words)
    quick = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0)
    quick.run(changed, 64)
    return first, quick.run(changed, words)


def test_tap_update_of_a_few_nanoseconds_lands_within_the_word():
    first, again = changed_and_settled({"delay": [870.0, 880.0, 270.0], "rise": [1580.0, 2430.0, 1940.0]}, 16)
    assert abs(first["summer_mv"][0] - again["summer_mv"][0]) > 1.0
    assert first["summer_mv"][15] == pytest.approx(again["summer_mv"][15], abs=1e-9)


@pytest.mark.parametrize("update", [{"delay": [100.0, -1.0, 100.0], "rise": 50.0},
                                    {"delay": 100.0, "rise": 0.0}, {"delay": 100.0},
                                    {"delay": 9000.0, "rise": 2000.0}])
def test_tap_update_garbled_raise(update):
    blocks = synthetic_blocks()
    blocks["tap_update_ps"] = update
    with pytest.raises(ValueError, match="tap_update_ps"):
        Lane.from_blocks(blocks, TwoPoleChannel(), driver=driver)


# retiming window

def windowed_lane(window):
    blocks = synthetic_blocks()
    blocks["retime_window_ps"] = {"plain": window, "swapped": None}
    return Lane.from_blocks(blocks, TwoPoleChannel(), driver=driver)


@pytest.mark.parametrize("scan_offset", [-12, 10])
def test_error_bit_outside_the_window_is_the_previous_decision(trained, scan_offset):
    codes, _ = trained
    codes = Codes(**{**codes.__dict__, "scan_offset": scan_offset})
    bits = np.resize(prbs7(127), 3000)
    free = SamplePath(windowed_lane(None), bits, noise_mv=0.0, jitter_ps=0.0).run(codes, 1000)
    # scan offset -12 codes is about -234 ps and +10 about +195 ps; the window keeps -100 to +100
    lane = windowed_lane([-100.0, 100.0])
    outside = SamplePath(lane, bits, noise_mv=0.0, jitter_ps=0.0).run(codes, 1000)
    assert not -100 <= lane.error_offset_ps(codes.pi_data, scan_offset) <= 100
    assert np.array_equal(outside["error"][2:], free["error"][:-2])
    inside = SamplePath(windowed_lane([-300.0, 300.0]), bits, noise_mv=0.0, jitter_ps=0.0).run(codes, 1000)
    assert np.array_equal(inside["error"], free["error"])


@pytest.mark.parametrize("window", [[100.0, -100.0], [0.0, float("nan")], [1.0, 2.0, 3.0]])
def test_retime_window_garbled_raise(window):
    with pytest.raises(ValueError, match="retime_window_ps"):
        windowed_lane(window)


# blends of lanes

def test_blend_of_one_lane_is_that_lane(lane, trained):
    codes, _ = trained
    bits = np.resize(prbs7(127), 2000)
    mixed = lane.blend([(lane, 0.25), (lane, 0.75)])
    alone = SamplePath(lane, bits, noise_mv=1.0, jitter_ps=10.0, seed=3).run(codes, 1000)
    blended = SamplePath(mixed, bits, noise_mv=1.0, jitter_ps=10.0, seed=3).run(codes, 1000)
    assert np.allclose(alone["summer_mv"], blended["summer_mv"])
    assert np.array_equal(alone["error"], blended["error"])


def test_blend_mixes_responses_and_parameters(lane):
    blocks = synthetic_blocks()
    blocks["vga"]["h_re"] = [(2 * np.array(row)).tolist() for row in blocks["vga"]["h_re"]]
    blocks["vga"]["h_im"] = [(2 * np.array(row)).tolist() for row in blocks["vga"]["h_im"]]
    blocks["pi"]["data_ck_ps"] = (np.array(blocks["pi"]["data_ck_ps"]) + 40.0).tolist()
    louder = Lane.from_blocks(blocks, TwoPoleChannel(), driver=driver)
    mixed = lane.blend([(lane, 0.75), (louder, 0.25)])
    assert mixed.pulse(8) == pytest.approx(1.25 * lane.pulse(8), abs=1e-9)
    assert mixed.data_ck_ps == pytest.approx(lane.data_ck_ps + 10.0)
    padded = np.random.default_rng(2).choice([-400.0, 400.0], 600)
    index = np.arange(300, 316)
    tau = lane.cursor_ps + np.linspace(-50.0, 50.0, 16)
    assert mixed.linear("summer", 8, padded, index, tau) == pytest.approx(
        1.25 * lane.linear("summer", 8, padded, index, tau))


@pytest.mark.parametrize("weights", [(0.5, 0.6), (-0.5, 1.5)])
def test_blend_weights_must_add_up(lane, weights):
    with pytest.raises(ValueError, match="weights"):
        lane.blend([(lane, weights[0]), (lane, weights[1])])


def test_across_codes_interpolates_gain_in_db_and_phase():
    from model.lane import across_codes
    freq = np.array([1e8, 1e9])
    measured = [0, 3, 15]
    gains = 10 ** (np.array([-6.0, -3.6, 6.0]) / 20)
    delays = np.array([30e-12, 33e-12, 45e-12])
    responses = gains[:, None] * np.exp(-2j * np.pi * freq[None, :] * delays[:, None])
    out = across_codes(measured, responses, np.arange(16))
    assert 20 * np.log10(np.abs(out[1, 0])) == pytest.approx(-6.0 + 2.4 / 3, abs=1e-9)
    assert 20 * np.log10(np.abs(out[9, 1])) == pytest.approx(-3.6 + 9.6 / 2, abs=1e-9)
    assert -np.angle(out[9, 1]) / (2 * np.pi * 1e9) == pytest.approx(39e-12, abs=1e-15)
    assert out[15] == pytest.approx(responses[2])
