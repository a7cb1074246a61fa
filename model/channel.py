"""Backplane channel: the distributed RLGC line, its SPICE ladder, and the transfer to the pads."""

import re
from pathlib import Path

import numpy as np
import skrf
from skrf.media import DefinedGammaZ0

PARAM_PATH = Path(__file__).resolve().parent.parent / "channel" / "backplane.param"

Z_REF = 50.0            # single-ended reference, so 100 ohm differential
DRIVER_OHM = 50.0       # bench driver, each side
DRIVER_PAD_F = 200e-15  # bench driver pad, each side
RX_PAD_F = 200e-15      # receiver pad and ESD, each side
LADDER_BAND_HZ = 6e9    # the ladder stops passing a little above this

# far-end crosstalk from one aggressor pair, model only
FEXT_DB = -30.0         # against the through path at FEXT_REF_HZ
FEXT_REF_HZ = 800e6

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_PARAM_LINE = re.compile(
    r"\.param\s+([a-z_][a-z0-9_]*)\s*=\s*"
    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
_NAMES = ("bp_length", "bp_card", "bp_rdc", "bp_lpul", "bp_cpul", "bp_rac", "bp_tand",
          "bp_fref", "bp_skin_n", "bp_skin_f1", "bp_skin_ratio", "bp_diel_n",
          "bp_diel_f1", "bp_diel_ratio", "bp_con_l", "bp_con_c", "bp_nsec",
          "bp_couple", "bp_split")
_COUNTS = ("bp_skin_n", "bp_diel_n", "bp_nsec")


def read_params(path=None):
    """Read a file of `.param NAME = VALUE` lines into a dict of floats.

    Blank lines and `*` comments are skipped and `$` or `;` starts an inline comment.
    Any other line, a repeated name, or a missing or unknown name raises ValueError.
    """
    path = Path(path or PARAM_PATH)
    params = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        match = _PARAM_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a '.param NAME = VALUE' line: {raw!r}")
        name, mantissa, suffix = match.group(1).lower(), match.group(2), match.group(3)
        if name in params:
            raise ValueError(f"{path}:{number}: {name} given twice")
        params[name] = float(mantissa) * (_SUFFIX[suffix.lower()] if suffix else 1.0)

    missing = [name for name in _NAMES if name not in params]
    unknown = [name for name in params if name not in _NAMES]
    if missing or unknown:
        raise ValueError(f"{path}: missing {missing}, unknown {unknown}")
    for name in _COUNTS:
        if params[name] != int(params[name]) or params[name] < 1:
            raise ValueError(f"{path}: {name} must be a positive whole number")
    return params


class Backplane:
    """One line of the differential pair (the pair is two such lines, uncoupled).

    Per metre the series impedance and shunt admittance are

        Z(s) = Rdc + s Lext + sum_k Rk s / (s + wk)           (skin effect)
        Y(s) = s Cinf + sum_j s Cd / (1 + s / Wj)             (dielectric)

    The skin branches sample K sqrt(s) on poles wk spaced a ratio q apart,
    Rk = K ln(q) / pi * sqrt(wk), with K set by the skin resistance at fref.
    The Debye poles Wj carry equal weight Cd, chosen so that C and tan(delta)
    at fref are the parameter file's. The SPICE ladder uses the same branches.
    """

    def __init__(self, params):
        self.params = dict(params)
        p = self.params
        self.length = p["bp_length"]
        self.card = p["bp_card"]
        self.nsec = int(p["bp_nsec"])
        self.section = self.length / self.nsec
        self.card_sections = round(self.card / self.section)
        self.back_sections = self.nsec - 2 * self.card_sections
        if abs(self.card_sections * self.section - self.card) > 1e-9 * self.length:
            raise ValueError("bp_card must be a whole number of sections")
        if (self.card_sections % 2 or self.back_sections % 2
                or min(self.card_sections, self.back_sections) < 2):
            raise ValueError("every segment needs an even number of sections")

        # skin branches
        skin_k = p["bp_rac"] / np.sqrt(np.pi * p["bp_fref"])
        ratio = p["bp_skin_ratio"]
        self.skin_w = 2 * np.pi * p["bp_skin_f1"] * ratio ** np.arange(int(p["bp_skin_n"]))
        self.skin_r = skin_k * np.log(ratio) / np.pi * np.sqrt(self.skin_w)

        # dielectric branches
        self.diel_w = (2 * np.pi * p["bp_diel_f1"]
                       * p["bp_diel_ratio"] ** np.arange(int(p["bp_diel_n"])))
        x = 2 * np.pi * p["bp_fref"] / self.diel_w
        real_sum = np.sum(1 / (1 + x**2))
        imag_sum = np.sum(x / (1 + x**2))
        self.diel_c = p["bp_tand"] * p["bp_cpul"] / imag_sum
        self.c_inf = p["bp_cpul"] - self.diel_c * real_sum
        if self.c_inf <= 0:
            raise ValueError("bp_tand too large for the Debye branches")

    # per-unit-length line

    def skin_impedance(self, freq_hz, parity=None):
        """Skin branches per metre, all of them or only those of one parity."""
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return sum(r * s / (s + w) for k, (r, w) in enumerate(zip(self.skin_r, self.skin_w))
                   if parity is None or k % 2 == parity)

    def debye_admittance(self, freq_hz, parity=None):
        """Debye branches per metre, all of them or only those of one parity."""
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return sum(s * self.diel_c / (1 + s / w) for j, w in enumerate(self.diel_w)
                   if parity is None or j % 2 == parity)

    def series_impedance(self, freq_hz):
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return self.params["bp_rdc"] + s * self.params["bp_lpul"] + self.skin_impedance(freq_hz)

    def shunt_admittance(self, freq_hz):
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return s * self.c_inf + self.debye_admittance(freq_hz)

    # networks

    def _frequency(self, freq_hz):
        freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        if np.any(freq_hz <= 0):
            raise ValueError("frequencies must be positive")
        return freq_hz, skrf.Frequency.from_f(freq_hz, unit="Hz")

    def _media(self, freq_hz):
        freq_hz, frequency = self._frequency(freq_hz)
        z = self.series_impedance(freq_hz)
        y = self.shunt_admittance(freq_hz)
        return DefinedGammaZ0(frequency, z0_port=Z_REF, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))

    def _connector(self, media):
        p = self.params
        return (media.inductor(p["bp_con_l"]) ** media.shunt_capacitor(p["bp_con_c"])
                ** media.inductor(p["bp_con_l"]))

    def network(self, freq_hz):
        """The distributed line with its two connectors, 50 ohm ports."""
        media = self._media(freq_hz)
        card = media.line(self.card, unit="m")
        back = media.line(self.length - 2 * self.card, unit="m")
        connector = self._connector(media)
        return card ** connector ** back ** connector ** card

    def ladder_network(self, freq_hz):
        """The ladder exactly as channel/backplane.spice builds it, 50 ohm ports.

        Valid up to LADDER_BAND_HZ. Far above it the cells no longer pass and
        the stepping loses the decaying solution.
        """
        freq_hz, frequency = self._frequency(freq_hz)
        if np.any(freq_hz > LADDER_BAND_HZ):
            raise ValueError(f"the ladder model holds up to {LADDER_BAND_HZ / 1e9:g} GHz")
        media = DefinedGammaZ0(frequency, z0_port=Z_REF)
        card = _to_network(self._ladder_abcd(freq_hz, self.card_sections), frequency)
        back = _to_network(self._ladder_abcd(freq_hz, self.back_sections), frequency)
        connector = self._connector(media)
        return card ** connector ** back ** connector ** card

    def _ladder_abcd(self, freq_hz, sections):
        # Cell i: coupled inductor a(i-1) -> m(i), loss chain m(i) -> a(i). Odd cells
        # carry the even-numbered skin and Debye branches at twice their weight, even
        # cells the odd-numbered ones. m(i) holds bp_split of Cinf and the Debye
        # branches, a(i) the rest of Cinf, and the segment's ends half a section's Cinf.
        # The state (V at a(i-1), I(i-1), I(i)) steps through the cells because each
        # inductor couples to both neighbours.
        p = self.params
        s = 2j * np.pi * freq_hz
        k, split = p["bp_couple"], p["bp_split"]
        c_section = s * self.c_inf * self.section
        loss = {parity: self.section * (p["bp_rdc"] + 2 * self.skin_impedance(freq_hz, parity))
                for parity in (0, 1)}
        y_mid = {parity: split * c_section
                 + 2 * self.section * self.debye_admittance(freq_hz, parity)
                 for parity in (0, 1)}
        inductance = p["bp_lpul"] * self.section / (1 + 2 * k)
        mutual = k * inductance

        state = np.zeros((len(freq_hz), 3, 2), dtype=complex)
        state[:, 0, 0] = 1
        state[:, 2, 1] = 1
        for i in range(1, sections + 1):
            parity = (i - 1) % 2
            own = inductance * (1 + k) if i in (1, sections) else inductance
            before = mutual if i > 1 else 0.0
            after = mutual if i < sections else 0.0
            y_a = (((0.5 if i == sections else 1.0) - split) * c_section)[:, None]
            y_m = y_mid[parity][:, None]
            z_l = loss[parity][:, None]
            volts, current_before, current = state[:, 0], state[:, 1], state[:, 2]

            drive = volts - (s * own)[:, None] * current - (s * before)[:, None] * current_before
            s_after = (s * after)[:, None]
            y_sum = y_m + y_a + y_a * z_l * y_m
            current_next = (current * (1 + y_a * z_l) - drive * y_sum) / (1 - s_after * y_sum)
            v_mid = drive - s_after * current_next
            v_node = v_mid - z_l * (current - y_m * v_mid)
            state = np.stack([v_node, current, current_next], axis=1)

        forward = np.stack([state[:, 0], state[:, 2]], axis=1)
        entry = np.zeros_like(forward)
        entry[:, 0, 0] = entry[:, 1, 1] = 1
        entry[:, 1, 0] = c_section / 2
        return entry @ np.linalg.inv(forward)

    # differential figures

    def sdd21(self, freq_hz):
        """Differential insertion gain of the pair, 100 ohm reference."""
        return _sdd21(self.network(freq_hz))

    def ladder_sdd21(self, freq_hz):
        return _sdd21(self.ladder_network(freq_hz))

    def fext_sdd21(self, freq_hz):
        """Differential transfer from the aggressor's driver to the victim's far end."""
        freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        return fext_coupling(freq_hz) * self.sdd21(freq_hz)

    def pad_transfer(self, freq_hz, zin_rx=None, ladder=False):
        """V(pads) / V(driver open-circuit source), both differential.

        The driver is 50 ohm with 200 fF to ground on each side. zin_rx is the
        receiver's differential input impedance, by default 100 ohm parallel to
        100 fF (2 x 50 ohm with 200 fF a side).
        """
        freq_hz, frequency = self._frequency(freq_hz)
        s = 2j * np.pi * freq_hz
        if zin_rx is None:
            zin_rx = 2 / (1 / Z_REF + s * RX_PAD_F)
        zin_rx = np.broadcast_to(np.asarray(zin_rx, dtype=complex), freq_hz.shape)

        # Odd mode of two uncoupled lines: each side sees half the differential load.
        media = DefinedGammaZ0(frequency, z0_port=Z_REF)
        channel = self.ladder_network(freq_hz) if ladder else self.network(freq_hz)
        path = media.shunt_capacitor(DRIVER_PAD_F) ** channel
        gamma_load = (zin_rx / 2 - Z_REF) / (zin_rx / 2 + Z_REF)
        gamma_source = (DRIVER_OHM - Z_REF) / (DRIVER_OHM + Z_REF)
        s11, s12, s21, s22 = path.s[:, 0, 0], path.s[:, 0, 1], path.s[:, 1, 0], path.s[:, 1, 1]
        loop = ((1 - s11 * gamma_source) * (1 - s22 * gamma_load)
                - s12 * s21 * gamma_source * gamma_load)
        return s21 * (1 + gamma_load) * (1 - gamma_source) / (2 * loop)

    def pulse_response(self, zin_rx=None, ui_ps=625, step_ps=1, span_ui=48, edge_ps=60,
                       ladder=False):
        """Pad response to one UI of 1 V open-circuit differential source.

        The source pulse has linear edges of edge_ps (0 to 100 %) and its leading
        edge crosses 50 % at t = 0. zin_rx is a callable of frequency in Hz, or None.
        Returns time in seconds and differential volts over span_ui UI.
        """
        ui, step, edge = ui_ps * 1e-12, step_ps * 1e-12, edge_ps * 1e-12
        span = span_ui * ui
        # Four times the span, so the line's slow resistive tail does not wrap round.
        points = 1 << int(np.ceil(np.log2(4 * span / step)))
        freq = np.fft.rfftfreq(points, step)
        band = min(LADDER_BAND_HZ if ladder else 40e9, freq[-1])
        used = freq <= band
        eval_freq = freq[used].copy()
        eval_freq[0] = min(1e3, eval_freq[1] / 10)
        load = None if zin_rx is None else zin_rx(eval_freq)

        transfer = np.zeros(freq.shape, dtype=complex)
        transfer[used] = self.pad_transfer(eval_freq, load, ladder=ladder)
        # Raised-cosine taper over the top half of the band to keep the ringing of
        # a hard cut out of the record.
        taper = np.clip((freq - band / 2) / (band / 2), 0, 1)
        transfer *= 0.5 * (1 + np.cos(np.pi * taper))

        pulse = ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * ui)
        volts = np.fft.irfft(transfer * pulse, points) / step
        count = int(round(span / step))
        return np.arange(count) * step, volts[:count]


def cursors(time_s, volts, ui_s, pre=1, post=3):
    """Sample a pulse response at its peak and at whole UI either side of it.

    Returns the peak time and the values h[-pre] ... h[post] as an array.
    The peak is refined by a parabola through the largest sample and its neighbours.
    """
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time_s.ndim != 1 or time_s.shape != volts.shape or len(time_s) < 3:
        raise ValueError("time and volts must be 1-D arrays of one length, at least 3")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(volts))):
        raise ValueError("time or volts holds a non-finite value")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time must increase")
    if ui_s <= 0:
        raise ValueError("UI must be positive")

    index = int(np.argmax(volts))
    peak = time_s[index]
    if 0 < index < len(volts) - 1:
        left, mid, right = volts[index - 1: index + 2]
        curvature = left - 2 * mid + right
        if curvature < 0:
            shift = 0.5 * (left - right) / curvature
            peak += shift * (time_s[index + 1] - time_s[index - 1]) / 2
    instants = peak + ui_s * np.arange(-pre, post + 1)
    if instants[0] < time_s[0] or instants[-1] > time_s[-1]:
        raise ValueError("the cursors run past the ends of the record")
    return peak, np.interp(instants, time_s, volts)


def fext_coupling(freq_hz, ratio_db=FEXT_DB, ref_hz=FEXT_REF_HZ):
    """Far-end crosstalk transfer as a share of the through path's, -K j f / f_ref.

    Far-end crosstalk on a coupled pair is the time derivative of the aggressor's wave, scaled by
    the coupled length and by the difference of the inductive and capacitive coupling, and it
    travels beside the aggressor, so it suffers the through path's loss on the way. Against the
    through path it therefore rises 20 dB a decade and has no DC part. The sign is that of an
    inductively dominated (microstrip-like) coupling. K sets the ratio at f_ref to ratio_db.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    if not np.all(np.isfinite(freq_hz)) or np.any(freq_hz < 0):
        raise ValueError("FEXT frequencies must be finite and not negative")
    if ref_hz <= 0 or not np.isfinite(ratio_db):
        raise ValueError("FEXT reference frequency must be positive and its ratio finite")
    return -10 ** (ratio_db / 20) * 1j * freq_hz / ref_hz


def load(path=None):
    """The backplane from its parameter file (channel/backplane.param by default)."""
    return Backplane(read_params(path))


def _to_network(abcd, frequency):
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, Z_REF), z0=Z_REF)


def _sdd21(line):
    # Two uncoupled copies as a 4-port: ports 0, 1 are p and n at the driver, 2, 3 at the pads.
    s = np.zeros((len(line.f), 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, near] = line.s[:, 0, 0]
        s[:, near, far] = line.s[:, 0, 1]
        s[:, far, near] = line.s[:, 1, 0]
        s[:, far, far] = line.s[:, 1, 1]
    pair = skrf.Network(frequency=line.frequency, s=s, z0=Z_REF)
    pair.se2gmm(p=2)
    return pair.s[:, 1, 0]
