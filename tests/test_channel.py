from pathlib import Path

import numpy as np
import pytest

from channel import make_backplane
from model import channel, prbs, stimulus
from tests.spice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "channel" / "backplane.spice"
UI = 625e-12


@pytest.fixture(scope="module")
def line():
    return channel.load()


# loss and match

def test_loss_at_800mhz_is_15db(line):
    # 0.2 dB covers rounding the skin resistance to a whole ohm per metre
    f = np.array([800e6])
    assert -20 * np.log10(abs(line.sdd21(f)[0])) == pytest.approx(15.0, abs=0.2)
    assert -20 * np.log10(abs(line.ladder_sdd21(f)[0])) == pytest.approx(15.0, abs=0.2)


def test_fext_is_30db_below_the_through_path_at_800mhz(line):
    f = np.array([80e6, 800e6, 1.6e9])
    ratio_db = 20 * np.log10(np.abs(line.fext_sdd21(f) / line.sdd21(f)))
    assert ratio_db[1] == pytest.approx(-30.0, abs=0.1)
    # a derivative coupling: 20 dB a decade below 800 MHz, 6 dB an octave above
    assert ratio_db[0] == pytest.approx(-50.0, abs=0.1)
    assert ratio_db[2] == pytest.approx(-30.0 + 20 * np.log10(2), abs=0.1)


def test_fext_coupling_has_no_dc_and_the_sign_of_a_derivative():
    assert channel.fext_coupling(np.array([0.0]))[0] == 0
    # -j K f / f_ref: the phase is -90 degrees at every frequency
    assert np.degrees(np.angle(channel.fext_coupling(np.array([1e8, 5e9])))) == pytest.approx([-90.0, -90.0])


@pytest.mark.parametrize("freq", [np.array([-1e6]), np.array([np.nan])])
def test_fext_coupling_rejects_garbled_frequencies(freq):
    with pytest.raises(ValueError):
        channel.fext_coupling(freq)


def test_ladder_matches_line_to_3ghz(line):
    # The ladder was sized to these figures (0.03 dB and 2.1 degrees to 1.6 GHz,
    # 0.64 dB and 3.3 degrees to 3 GHz at 120 sections), with a little margin.
    f = np.linspace(10e6, 3e9, 300)
    ratio = line.ladder_sdd21(f) / line.sdd21(f)
    db = np.abs(20 * np.log10(np.abs(ratio)))
    degrees = np.abs(np.degrees(np.angle(ratio)))
    low = f <= 1.6e9
    assert db[low].max() < 0.1
    assert degrees[low].max() < 3
    assert db.max() < 0.8
    assert degrees.max() < 5
    assert np.abs(line.ladder_sdd21(f) - line.sdd21(f)).max() < 0.005


def test_branches_follow_skin_and_dielectric_laws(line):
    # The branch networks stand for R = Rdc + Rac sqrt(f / fref) and a flat loss
    # tangent. With one pole a decade, R dips up to 10 % between poles and the loss
    # tangent ripples by -8 to +13 % from 100 MHz to 3 GHz.
    p = line.params
    f = np.logspace(np.log10(100e6), np.log10(3e9), 100)
    resistance = line.series_impedance(f).real
    law = p["bp_rdc"] + p["bp_rac"] * np.sqrt(f / p["bp_fref"])
    assert np.all(np.abs(resistance / law - 1) < 0.11)
    y = line.shunt_admittance(f)
    assert np.all(np.abs(y.real / y.imag / p["bp_tand"] - 1) < 0.15)
    at_ref = line.shunt_admittance(np.array([p["bp_fref"]]))[0]
    assert at_ref.real / at_ref.imag == pytest.approx(p["bp_tand"], rel=1e-9)


def test_spice_ladder_is_generated_from_parameters():
    assert LADDER.read_text() == make_backplane.netlist(channel.read_params()), \
        "channel/backplane.spice is stale: run channel/make_backplane.py"


def test_spice_ladder_ac_matches_model(line, tmp_path):
    deck = f"""backplane ac
.include {LADDER}
V1 src 0 dc 0 ac 1
R1 src in 50
X1 in out backplane
R2 out 0 50
.control
set num_threads=1
ac lin 60 50meg 6g
wrdata ac.txt v(out)
quit
.endc
.end
"""
    data = run_ngspice(deck, tmp_path, "ac.txt")
    f, s21 = data[:, 0], 2 * (data[:, 1] + 1j * data[:, 2])
    assert len(f) == 60
    model = line.ladder_sdd21(f)
    assert np.abs(20 * np.log10(np.abs(s21 / model))).max() < 0.01
    assert np.abs(np.degrees(np.angle(s21 / model))).max() < 0.1


# pulse response against ngspice

def test_spice_pulse_response_matches_model(line, tmp_path):
    # One UI of 1 V differential through the driver's 50 ohm and 200 fF, the two
    # lines, and 2 x 50 ohm with 200 fF a side. The ladder departs from the line by
    # at most 0.03 dB and 2.2 degrees up to 1.6 GHz, where nearly all of the pulse's
    # energy lies, so 2 % of the peak on each cursor and 6 ps on the peak leave room
    # for that and for the 2 ps time step.
    start = 200e-12
    times = [0, start - 30e-12, start + 30e-12, start + UI - 30e-12, start + UI + 30e-12]
    shape = [0, 0, 1, 1, 0]
    pwl = lambda volts: " ".join(f"{t * 1e12:g}p {volts * v:g}" for t, v in zip(times, shape))
    deck = f"""backplane pulse
.include {LADDER}
Vp sp 0 PWL({pwl(0.5)})
Vn sn 0 PWL({pwl(-0.5)})
Rsp sp tp 50
Rsn sn tn 50
Ctp tp 0 200f
Ctn tn 0 200f
Xp tp padp backplane
Xn tn padn backplane
Rp padp 0 50
Rn padn 0 50
Cp padp 0 200f
Cn padn 0 200f
.control
set num_threads=1
tran 2p 14n
wrdata pulse.txt v(padp,padn)
quit
.endc
.end
"""
    data = run_ngspice(deck, tmp_path, "pulse.txt")
    assert data[-1, 0] > 13.99e-9, "ngspice stopped early"
    time, volts = data[:, 0] - start, data[:, 1]

    model_time, model_volts = line.pulse_response(span_ui=24)
    spice_peak, spice_cursors = channel.cursors(time, volts, UI, pre=1, post=4)
    model_peak, model_cursors = channel.cursors(model_time, model_volts, UI, pre=1, post=4)
    assert model_cursors[1] == pytest.approx(0.182, rel=0.05)
    assert np.abs(spice_cursors - model_cursors).max() < 0.02 * model_cursors[1]
    assert abs(spice_peak - model_peak) < 6e-12


def test_spice_prbs_matches_model_superposition(line, tmp_path):
    # The bench driver's own text through the two ladders, against the model's pulse
    # response summed over the driver's levels. The two differ by the ladder's
    # departure from the line (under 1 % of the peak, as above), so 4 mV of a
    # 400 mV eye. A driver whose de-emphasis or polarity disagrees with
    # driver_levels misses by tens of millivolts.
    bits = prbs.prbs7(64, 0x5A)
    t0 = 200e-12
    deck = f"""backplane prbs
.include {LADDER}
{stimulus.driver_lines(bits, t0 * 1e12, "tp", "tn")}
Xp tp padp backplane
Xn tn padn backplane
Rp padp cm 50
Rn padn cm 50
Cp padp 0 200f
Cn padn 0 200f
Vcm cm 0 1.2
.control
set num_threads=1
tran 5p 48n
wrdata prbs.txt v(padp,padn)
quit
.endc
.end
"""
    data = run_ngspice(deck, tmp_path, "prbs.txt")
    assert data[-1, 0] > 47.99e-9, "ngspice stopped early"
    time, volts = data[:, 0], data[:, 1]

    pulse_time, pulse = line.pulse_response(span_ui=160)
    levels = stimulus.driver_levels(bits)
    history = 150
    # the driver holds its settled level before the first bit and its last level after
    levels = np.concatenate((np.full(history, levels[0]), levels, np.full(20, levels[-1])))
    grid = np.arange(10e-9, 48e-9, 5e-12)
    model = sum(level * np.interp(grid - (t0 + (n - history) * UI), pulse_time, pulse,
                                  left=0, right=0)
                for n, level in enumerate(levels))
    spice = np.interp(grid, time, volts)
    assert np.abs(spice).max() == pytest.approx(0.2, abs=0.03)
    assert np.abs(spice - model).max() < 4e-3


def test_pulse_response_of_a_short_line_is_half_the_pulse():
    # A 1 mm lossless-like line between matched ends passes half the source pulse.
    params = channel.read_params()
    params.update(bp_length=1e-3, bp_card=0.2e-3, bp_nsec=10, bp_rdc=0, bp_rac=1e-6,
                  bp_tand=1e-6, bp_con_l=1e-15, bp_con_c=1e-18)
    short = channel.Backplane(params)
    time, volts = short.pulse_response(zin_rx=lambda f: np.full(f.shape, 100.0), span_ui=8)
    assert volts.max() == pytest.approx(0.5, rel=0.01)
    above = time[volts > 0.25]
    assert above[-1] - above[0] == pytest.approx(UI, abs=10e-12)
    assert above[0] == pytest.approx(0, abs=20e-12)


def test_pad_transfer_follows_receiver_load(line):
    f = np.array([100e6, 800e6])
    default = line.pad_transfer(f)
    explicit = line.pad_transfer(f, 2 / (1 / 50 + 2j * np.pi * f * 200e-15))
    assert np.allclose(default, explicit)
    higher = line.pad_transfer(f, np.full(f.shape, 200.0))
    assert np.all(np.abs(higher) > np.abs(default))


# cursors

def test_cursors_of_a_known_pulse():
    time = np.arange(0, 20e-9, 1e-12)
    volts = np.zeros_like(time)
    for k, height in enumerate([0.01, 0.2, 0.08, -0.03, 0.005]):
        volts += height * np.exp(-((time - (5e-9 + (k - 1) * UI)) / 60e-12) ** 2)
    peak, values = channel.cursors(time, volts, UI, pre=1, post=3)
    assert peak == pytest.approx(5e-9, abs=1e-12)
    assert values == pytest.approx([0.01, 0.2, 0.08, -0.03, 0.005], abs=1e-4)

    swapped = volts[::-1]
    peak, values = channel.cursors(time, swapped, UI, pre=3, post=1)
    assert values == pytest.approx([0.005, -0.03, 0.08, 0.2, 0.01], abs=1e-4)


@pytest.mark.parametrize("volts", [
    np.full(100, np.nan),
    np.zeros(99),
    np.zeros((2, 50)),
])
def test_cursors_reject_garbled_input(volts):
    with pytest.raises(ValueError):
        channel.cursors(np.arange(100) * 1e-12, volts, UI)


def test_cursors_reject_a_record_too_short():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        channel.cursors(time, np.exp(-((time - 1e-9) / 1e-10) ** 2), UI, post=3)


# parameter file

def test_parser_reads_spice_suffixes(tmp_path):
    text = channel.PARAM_PATH.read_text().replace(".param bp_con_l = 0.4n",
                                                  ".param bp_con_l = 2meg $ note")
    path = tmp_path / "backplane.param"
    path.write_text(text)
    params = channel.read_params(path)
    assert params["bp_con_l"] == 2e6
    assert params["bp_cpul"] == pytest.approx(136.7e-12)
    assert params["bp_fref"] == 1e9


@pytest.mark.parametrize("garbled", [
    ".param bp_length = 1.0.0",
    ".param bp_length 1.0",
    ".param bp_length = {bp_card*10}",
    ".parm bp_length = 1.0",
    "bp_length = 1.0",
    ".param bp_length = 1.0 bp_card = 0.1",
])
def test_parser_fails_on_a_garbled_line(tmp_path, garbled):
    text = channel.PARAM_PATH.read_text()
    line = next(l for l in text.splitlines() if l.startswith(".param bp_length"))
    path = tmp_path / "backplane.param"
    path.write_text(text.replace(line, garbled))
    with pytest.raises(ValueError, match=r"backplane.param:\d+"):
        channel.read_params(path)


def test_parser_fails_on_a_missing_or_repeated_name(tmp_path):
    text = channel.PARAM_PATH.read_text()
    path = tmp_path / "backplane.param"
    path.write_text(text.replace(".param bp_tand", "* .param bp_tand"))
    with pytest.raises(ValueError, match="bp_tand"):
        channel.read_params(path)
    path.write_text(text + ".param bp_tand = 0.02\n")
    with pytest.raises(ValueError, match="twice"):
        channel.read_params(path)
