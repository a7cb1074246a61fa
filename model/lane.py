"""Linear receive path built from the measured blocks, with the DFE and the slicers' sampling instants."""
import copy
from dataclasses import dataclass

import numpy as np

UI_PS = 625.0
PERIOD_PS = 2 * UI_PS
PI_CODES = 64
GAIN_CODES = 16
TAP_CODES = 15
SAMPLES_PER_UI = 64
FFT_POINTS = 16384
PRE_PS = 8 * UI_PS
DRIVER_EDGE_PS = 60.0
HISTORY = 9
TRIM_CODES = 63

# The aggressor's bits run at the victim's rate from the same far-end clock, a fixed 0.3 UI later.
FEXT_PHASE_UI = 0.3

# A code change reaches the wires half a UI before the first sample of the word.
CODE_CHANGE_UI = 0.5
WORD_BITS = 16

# reach of the sample path's instants from the cursor: the data sample, the edge sample half a UI
# before it and the error sample up to about 30 scan codes away, with jitter and the aggressor's lag
SPAN_UI = 2.5

# order of the six slicers in Codes.offsets and in the blocks file's optional offset list
SLICERS = ("data_even", "data_odd", "error_even", "error_odd", "edge_even", "edge_odd")

# 10-90 % time of a raised-cosine edge as a fraction of its full duration
RAISED_COSINE_10_90 = (np.arccos(-0.8) - np.arccos(0.8)) / np.pi


@dataclass
class Codes:
    """Codes the logic loads into the lane. Taps are signed, -15 to 15.

    offsets are the six slicers' trim codes. The error slicers add +dlev or -dlev to theirs unless
    SamplePath.run is given their whole codes. The edge and error interpolators run edge_offset and
    scan_offset codes after the data one, and rswap swaps the error decisions before retiming.
    """
    gain: int = 8
    tap1: int = 0
    tap2: int = 0
    tap3: int = 0
    dlev: int = 32
    offsets: tuple = (0, 0, 0, 0, 0, 0)
    pi_data: int = 0
    edge_offset: int = 16
    scan_offset: int = 0
    mute: int = 0
    rswap: int = 0

    @property
    def taps(self):
        return (self.tap1, self.tap2, self.tap3)

    @property
    def pi_edge(self):
        return (self.pi_data + self.edge_offset) % PI_CODES

    @property
    def pi_error(self):
        return (self.pi_data + self.scan_offset) % PI_CODES

    def as_dict(self):
        return {"gain": self.gain, "tap1": self.tap1, "tap2": self.tap2, "tap3": self.tap3,
                "dlev": self.dlev, "offsets": dict(zip(SLICERS, self.offsets)),
                "pi_data": self.pi_data, "pi_edge": self.pi_edge, "pi_error": self.pi_error,
                "mute": self.mute, "rswap": self.rswap}


def raised_cosine_step(x_ps, duration_ps):
    """Unit step whose 50 % point is at x = 0 and which takes duration_ps from 0 to 1."""
    x = np.clip(np.asarray(x_ps, dtype=float) / duration_ps + 0.5, 0.0, 1.0)
    return 0.5 * (1.0 - np.cos(np.pi * x))


def wrap(value, span):
    """Value folded into [-span/2, span/2)."""
    return (value + span / 2) % span - span / 2


def _array(section, key, blocks, shape=None):
    try:
        value = np.asarray(blocks[section][key] if key else blocks[section], dtype=float)
    except KeyError as error:
        raise KeyError(f"blocks file has no {section}{'.' + key if key else ''} ({error})") from None
    if shape is not None and value.shape != shape:
        raise ValueError(f"blocks {section}.{key} has shape {value.shape}, {shape} expected")
    if not np.all(np.isfinite(value)):
        raise ValueError(f"blocks {section}.{key} holds NaN or infinite values")
    return value


class MixedUnits:
    """Pulse responses mixed from several lanes', formed for a node and gain code when first asked."""

    def __init__(self, parts):
        self.parts = parts
        self.cache = {}

    def __getitem__(self, node):
        return _MixedNode(self, node)


class _MixedNode:
    def __init__(self, units, node):
        self.units = units
        self.node = node

    def __getitem__(self, gain):
        key = (self.node, int(gain))
        cache = self.units.cache
        if key not in cache:
            cache[key] = sum(weight * units[self.node][gain] for units, weight in self.units.parts)
        return cache[key]


def trim_table(slicer):
    """Trim codes and the threshold shift at each, in mV at the slicer input, through code 0.

    The measured codes come from slicer.trim_codes and slicer.trim_threshold_mv. Beyond the outer
    ones the end segments are carried on to the full code range. An older file with only
    slicer.trim_mv_per_code gives a straight line.
    """
    if "trim_threshold_mv" not in slicer:
        try:
            per_code = float(slicer["trim_mv_per_code"])
        except KeyError:
            raise KeyError("blocks slicer has neither trim_threshold_mv nor trim_mv_per_code") from None
        if not np.isfinite(per_code):
            raise ValueError("blocks slicer.trim_mv_per_code is not finite")
        return np.array([-TRIM_CODES, 0.0, TRIM_CODES]), per_code * np.array([-TRIM_CODES, 0.0, TRIM_CODES])

    codes = np.asarray(slicer.get("trim_codes", ()), dtype=float)
    shifts = np.asarray(slicer["trim_threshold_mv"], dtype=float)
    if codes.ndim != 1 or codes.shape != shifts.shape or codes.size < 2:
        raise ValueError("blocks slicer.trim_codes and trim_threshold_mv must be lists of one length, "
                         "two or more")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(shifts))):
        raise ValueError("blocks slicer.trim_threshold_mv holds NaN or infinite values")
    if np.any(codes == 0) or codes.min() >= 0 or codes.max() <= 0 or np.any(np.abs(codes) > TRIM_CODES):
        raise ValueError("blocks slicer.trim_codes must lie on both sides of 0, within +-63, without 0")
    order = np.argsort(codes)
    zero = np.searchsorted(codes[order], 0)
    codes = np.insert(codes[order], zero, 0.0)
    shifts = np.insert(shifts[order], zero, 0.0)
    if np.any(np.diff(codes) <= 0):
        raise ValueError("blocks slicer.trim_codes repeats a code")
    low = shifts[0] + (shifts[1] - shifts[0]) / (codes[1] - codes[0]) * (-TRIM_CODES - codes[0])
    high = shifts[-1] + (shifts[-1] - shifts[-2]) / (codes[-1] - codes[-2]) * (TRIM_CODES - codes[-1])
    if codes[0] > -TRIM_CODES:
        codes, shifts = np.concatenate(([-TRIM_CODES], codes)), np.concatenate(([low], shifts))
    if codes[-1] < TRIM_CODES:
        codes, shifts = np.concatenate((codes, [TRIM_CODES])), np.concatenate((shifts, [high]))
    return codes, shifts


def tap_update(blocks):
    """Each tap's delay and settling after its code wires change, in ps; zeros if not measured.

    An older file may give one delay and one settling time for all three taps.
    """
    update = blocks.get("tap_update_ps")
    if update is None:
        return np.zeros(3), np.zeros(3)
    try:
        delay = np.broadcast_to(np.asarray(update["delay"], dtype=float), (3,)).copy()
        rise = np.broadcast_to(np.asarray(update["rise"], dtype=float), (3,)).copy()
    except (KeyError, TypeError, ValueError):
        raise ValueError("blocks tap_update_ps must hold a delay and a rise in ps, one or three of each") from None
    # the sample path lands a code change within the word that sets it
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(rise))) or np.any(delay < 0) \
            or np.any(rise <= 0) or np.any(delay + rise > WORD_BITS * UI_PS):
        raise ValueError(f"blocks tap_update_ps delay {delay} and rise {rise} do not settle within a word")
    return delay, rise


def retime_windows(blocks):
    """Error-sample offsets against the data sample that the error path retimes right, by rswap.

    A setting that has not been measured maps to None, and the sample path then retimes every
    error bit right with it.
    """
    windows = {0: None, 1: None}
    given = blocks.get("retime_window_ps")
    if given is None:
        return windows
    for rswap, key in ((0, "plain"), (1, "swapped")):
        limits = given.get(key)
        if limits is None:
            continue
        limits = np.asarray(limits, dtype=float)
        if limits.shape != (2,) or not np.all(np.isfinite(limits)) or limits[0] >= limits[1]:
            raise ValueError(f"blocks retime_window_ps.{key} must be two finite limits, low then high")
        windows[rswap] = (float(limits[0]), float(limits[1]))
    return windows


def across_codes(measured_codes, responses, codes):
    """Complex responses measured at some codes carried to others: log-magnitude and unwrapped phase
    interpolated linearly in the code, held beyond the ends. responses is [code, frequency]."""
    responses = np.asarray(responses, dtype=complex)
    magnitude = np.log(np.abs(responses))
    phase = np.unwrap(np.angle(responses), axis=0)
    out = np.empty((len(codes), responses.shape[1]), dtype=complex)
    for column in range(responses.shape[1]):
        out[:, column] = np.exp(np.interp(codes, measured_codes, magnitude[:, column])
                                + 1j * np.interp(codes, measured_codes, phase[:, column]))
    return out


def transfer_on_grid(freq_hz, h, grid_hz):
    """Measured transfer moved onto the FFT grid.

    Magnitude and unwrapped phase are interpolated linearly in frequency. Below the lowest point the
    magnitude is held and the phase falls linearly to its DC value (0 or pi). Above the highest point
    the response continues with one more pole at the band edge and the group delay of the top of the
    band, which only matters where the channel and the driver's edges have already removed the signal.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.size < 3 or np.any(np.diff(freq_hz) <= 0) or freq_hz[0] < 0:
        raise ValueError("measured frequencies must increase, be non-negative and number at least 3")
    magnitude = np.abs(h)
    phase = np.unwrap(np.angle(h))
    if freq_hz[0] > 0:
        dc_phase = np.pi * np.round(phase[0] / np.pi)
        freq_hz = np.concatenate(([0.0], freq_hz))
        magnitude = np.concatenate(([magnitude[0]], magnitude))
        phase = np.concatenate(([dc_phase], phase))

    top = freq_hz[-1]
    group_delay_s = -(phase[-1] - phase[-2]) / (2 * np.pi * (freq_hz[-1] - freq_hz[-2]))
    inside = grid_hz <= top
    result = np.empty(grid_hz.shape, dtype=complex)
    result[inside] = (np.interp(grid_hz[inside], freq_hz, magnitude)
                      * np.exp(1j * np.interp(grid_hz[inside], freq_hz, phase)))
    above = grid_hz[~inside]
    result[~inside] = (magnitude[-1] * np.exp(1j * phase[-1]) * (1 + 1j) / (1 + 1j * above / top)
                       * np.exp(-2j * np.pi * (above - top) * group_delay_s))
    return result


def impedance_on_grid(freq_hz, z, grid_hz):
    """Input impedance on the FFT grid, interpolated as conductance and capacitance and held at the ends."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    admittance = 1.0 / np.asarray(z, dtype=complex)
    if np.any(freq_hz <= 0):
        raise ValueError("input impedance frequencies must be above 0 Hz")
    conductance = np.interp(grid_hz, freq_hz, admittance.real)
    capacitance = np.interp(grid_hz, freq_hz, admittance.imag / (2 * np.pi * freq_hz))
    return 1.0 / (conductance + 2j * np.pi * grid_hz * capacitance)


def driver_fir(driver, taps=4, bits=512, seed=7):
    """Per-UI FIR of the bench driver, levels = sum_m fir[m] * (2 b[n-m] - 1), fitted to its own levels."""
    pattern = np.random.default_rng(seed).integers(0, 2, bits).astype(np.int8)
    levels = levels_mv(driver(pattern))
    symbols = 2.0 * pattern - 1.0
    rows = np.arange(taps, bits)
    design = np.column_stack([symbols[rows - m] for m in range(taps)] + [np.ones(rows.size)])
    solution, *_ = np.linalg.lstsq(design, levels[rows], rcond=None)
    residual = np.max(np.abs(design @ solution - levels[rows]))
    if residual > 1e-6 * np.max(np.abs(levels)):
        raise ValueError(f"driver levels are not a linear FIR of the bits (residual {residual:.3g} mV)")
    return solution[:taps]


def levels_mv(levels_v):
    """Driver levels, given in volts as the bench's sources take them, in mV."""
    levels_v = np.asarray(levels_v, dtype=float)
    if levels_v.ndim != 1 or not np.all(np.isfinite(levels_v)):
        raise ValueError("driver levels must be a finite 1-D array")
    # an open-circuit swing of 1.6 Vppd peaks near 0.8 V, so anything far off is in the wrong unit
    if not 0.1 < np.max(np.abs(levels_v)) < 5.0:
        raise ValueError(f"driver levels peak at {np.max(np.abs(levels_v)):g}, expected volts")
    return 1e3 * levels_v


class Lane:
    """Pulse responses, DFE and sampling instants of one corner."""

    def __init__(self, t_ps, units, fir_mv, blocks, driver):
        self.t_ps = t_ps
        self.units = units
        self.fir_mv = fir_mv
        self.driver = driver
        self.corner = blocks.get("corner", "")

        self.t0_ps = float(blocks["bench"]["t0_ps"])
        self.clock_i_rise_ps = float(blocks["bench"]["clock_i_rise_ps"])
        self.tap_weight_mv = _array("taps", "weight_mv", blocks, (3, 2 * TAP_CODES + 1))
        self.tap_delay_ps = _array("tap_delay_ps", None, blocks, (3,))
        self.tap_rise_ps = _array("tap_rise_ps", None, blocks, (3,))
        self.trim_codes, self.trim_table_mv = trim_table(blocks["slicer"])
        self.trim_mv = float(np.interp(8, self.trim_codes, self.trim_table_mv)
                             - np.interp(-8, self.trim_codes, self.trim_table_mv)) / 16
        self.trim_tau_ps = 1e3 * float(blocks["slicer"].get("trim_tau_ns", 0.0))
        self.aperture_ps = float(blocks["slicer"]["aperture_ps"])
        self.offset_mv = np.asarray(blocks["slicer"].get("offset_mv", [0.0] * 6), dtype=float)
        self.data_ck_ps = _array("pi", "data_ck_ps", blocks, (PI_CODES,))
        self.skew_edge_ps = float(blocks["clock_skew_ps"]["edge"])
        self.skew_error_ps = float(blocks["clock_skew_ps"]["error"])
        # what reaches the slicers from the pads while the VGA is muted, as a share of the unmuted path
        isolation_db = blocks.get("vga_mute_isolation_db")
        self.mute_share = 0.0 if isolation_db is None else 10 ** (-float(isolation_db) / 20)
        self.tap_update_delay_ps, self.tap_update_rise_ps = tap_update(blocks)
        self.retime_window_ps = retime_windows(blocks)
        self.fext_offset_ps = FEXT_PHASE_UI * UI_PS
        if self.offset_mv.shape != (6,):
            raise ValueError("slicer.offset_mv must hold six values")
        if self.trim_tau_ps < 0 or not np.isfinite(self.trim_tau_ps):
            raise ValueError("slicer.trim_tau_ns must be a time constant of zero or more")

        self.tap_duration_ps = self.tap_rise_ps / RAISED_COSINE_10_90
        if np.any(self.tap_duration_ps >= 2 * UI_PS) or np.any(self.tap_rise_ps <= 0):
            raise ValueError("a tap edge must be shorter than two UI, because each tap input "
                             "changes every two UI")

        self.cursor_ps = self._peak(self.pulse(GAIN_CODES // 2, "summer"))
        self.cursor_vga_ps = self._peak(self.pulse(GAIN_CODES // 2, "vga"))
        # where this lane's own eye sits; a blend keeps cursor_ps as its reference and moves this one
        self.own_cursor_ps = self.cursor_ps
        unit_vga = units["vga"]
        significant = np.flatnonzero(np.max(np.abs(unit_vga), axis=0) > 1e-5 * np.max(np.abs(unit_vga)))
        start, stop = t_ps[significant[0]], t_ps[significant[-1]]
        self.k = np.arange(min(-1, int(np.floor((start - self.cursor_ps - 2 * UI_PS) / UI_PS))),
                           max(HISTORY + 1, int(np.ceil((stop - self.cursor_ps + 2 * UI_PS) / UI_PS))) + 1)
        self._shares = {}
        self._stacks = {}
        self._spans = {}
        self._levels = None
        self._kernels = {}
        self._parts = None
        for delta in (0.0, self.error_offset_ps(0)):
            self.tap_shares(delta)

    def __getstate__(self):
        # the gather tables and level windows are views many times the size of what they view
        state = dict(self.__dict__)
        state["_stacks"], state["_levels"] = {}, None
        return state

    @classmethod
    def from_blocks(cls, blocks, channel, driver=None, driver_edge_ps=DRIVER_EDGE_PS):
        """Pulse responses at every gain code from the blocks file and the channel.

        The far-end crosstalk aggressor takes the through path with the coupling of
        model.channel.fext_coupling in front, so its responses at the VGA and the summer are kept
        beside the victim's.
        """
        from model.channel import fext_coupling

        if driver is None:
            from model.stimulus import driver_levels as driver
        dt_ps = UI_PS / SAMPLES_PER_UI
        grid = np.fft.rfftfreq(FFT_POINTS, dt_ps * 1e-12)

        frontend = blocks["frontend"]
        zin = impedance_on_grid(frontend["freq_hz"],
                                np.asarray(frontend["zin_re"]) + 1j * np.asarray(frontend["zin_im"]),
                                grid[1:])
        pad = np.empty(grid.size, dtype=complex)
        pad[1:] = np.asarray(channel.pad_transfer(grid[1:], zin_rx=zin), dtype=complex)
        pad[0] = np.abs(pad[1]) * np.sign(pad[1].real)

        # one UI of the source, linear edges centred on each bit boundary as the bench driver has them
        ui_s, edge_s = UI_PS * 1e-12, driver_edge_ps * 1e-12
        source = (ui_s * np.sinc(grid * ui_s) * np.sinc(grid * edge_s)
                  * np.exp(-1j * np.pi * grid * ui_s))

        vga = blocks["vga"]
        expected = (GAIN_CODES, len(vga["freq_hz"]))
        parts = [np.asarray(vga[key], dtype=float) for key in ("h_re", "h_im")]
        if any(part.shape != expected for part in parts):
            raise ValueError(f"vga response has shapes {[p.shape for p in parts]}, {expected} expected")
        h_vga = parts[0] + 1j * parts[1]
        summer = blocks["summer"]
        h_summer = transfer_on_grid(summer["freq_hz"],
                                    np.asarray(summer["h_re"]) + 1j * np.asarray(summer["h_im"]), grid)

        shift = int(round(PRE_PS / dt_ps))
        t_ps = (np.arange(FFT_POINTS) - shift) * dt_ps
        coupling = fext_coupling(grid)
        units = {name: np.empty((GAIN_CODES, FFT_POINTS))
                 for name in ("vga", "summer", "fext_vga", "fext_summer")}

        def to_time(spectrum):
            return np.roll(np.fft.irfft(spectrum, FFT_POINTS) / (dt_ps * 1e-12), shift)

        for code in range(GAIN_CODES):
            at_vga = source * pad * transfer_on_grid(vga["freq_hz"], h_vga[code], grid)
            units["vga"][code] = to_time(at_vga)
            units["summer"][code] = to_time(at_vga * h_summer)
            units["fext_vga"][code] = to_time(coupling * at_vga)
            units["fext_summer"][code] = to_time(coupling * at_vga * h_summer)
        for name, unit in units.items():
            tail = np.max(np.abs(unit[:, -FFT_POINTS // 20:]))
            head = np.max(np.abs(unit[:, :shift // 2]))
            if max(tail, head) > 1e-3 * np.max(np.abs(unit)):
                raise ValueError(f"{name} pulse response does not settle inside the "
                                 f"{FFT_POINTS * dt_ps / 1e3:.0f} ns window")

        return cls(t_ps, units, driver_fir(driver), blocks, driver)

    def blend(self, parts):
        """A lane with this one's timing and reference instants and the block parameters mixed from
        (lane, weight) pairs, for a supply and temperature between grid points.

        The pulse responses keep their own delays, so a slower data path moves the eye under the
        fixed reference. Responses are mixed only for the gain codes asked for.
        """
        weights = np.array([weight for _, weight in parts], dtype=float)
        if np.any(weights < 0) or abs(weights.sum() - 1) > 1e-9:
            raise ValueError(f"blend weights {weights} must be positive and add up to 1")
        lanes = [lane for lane, _ in parts]
        if any(not np.array_equal(lane.trim_codes, self.trim_codes) for lane in lanes):
            raise ValueError("lanes to blend measure the trim DAC at different codes")
        if any(not np.array_equal(lane.k, self.k) for lane in lanes):
            raise ValueError("lanes to blend must share their range of cursors")
        mixed = copy.copy(self)
        mixed.units = MixedUnits([(lane.units, weight) for lane, weight in parts])
        mixed._stacks = {}
        mixed._spans = {}
        mixed._levels = None
        mixed._kernels = {}
        mixed._parts = [(lane, float(weight)) for lane, weight in parts if weight > 0]
        for name in ("tap_weight_mv", "trim_table_mv", "data_ck_ps", "offset_mv"):
            setattr(mixed, name, sum(weight * getattr(lane, name) for lane, weight in parts))
        mixed.trim_mv = sum(weight * lane.trim_mv for lane, weight in parts)
        mixed.own_cursor_ps = sum(weight * lane.cursor_ps for lane, weight in parts)
        return mixed

    # pulse responses

    def unit(self, gain, node="summer"):
        """Response in mV to 1 mV of driver source held for one UI.

        node is "summer" or "vga" for the victim, "fext_summer" or "fext_vga" for the aggressor.
        """
        return self.units[node][gain]

    def pulse(self, gain, node="summer"):
        """Response in mV to one symbol of the driver, de-emphasis included, against t_ps."""
        unit = self.unit(gain, node)
        dt_ps = self.t_ps[1] - self.t_ps[0]
        step = int(round(UI_PS / dt_ps))
        return sum(weight * np.roll(unit, m * step) for m, weight in enumerate(self.fir_mv))

    def _peak(self, pulse):
        i = int(np.argmax(pulse))
        dt_ps = self.t_ps[1] - self.t_ps[0]
        left, middle, right = pulse[i - 1:i + 2]
        return self.t_ps[i] + 0.5 * dt_ps * (left - right) / (left - 2 * middle + right)

    def cursors(self, gain, phase_ps, node="summer"):
        """Pulse samples at phase + m UI from the cursor, for m in self.k.

        An aggressor's node is sampled against its victim's cursor.
        """
        cursor = self.cursor_ps if node.endswith("summer") else self.cursor_vga_ps
        times = cursor + np.asarray(phase_ps, dtype=float)[..., None] + self.k * UI_PS
        return np.interp(times, self.t_ps, self.pulse(gain, node), left=0.0, right=0.0)

    def fext_cursors(self, gain, phase_ps, node="summer"):
        """The aggressor's pulse samples at a victim sample phase + m UI, for m in self.k."""
        return self.cursors(gain, np.asarray(phase_ps, dtype=float) - self.fext_offset_ps, "fext_" + node)

    # clocks

    def sample_phase(self, pi_code):
        """Data sampling instant against the summer cursor of the bit it samples, in [-UI/2, UI/2)."""
        instant = self.clock_i_rise_ps + self.data_ck_ps[pi_code] + self.aperture_ps
        return float(wrap(instant - self.t0_ps - self.cursor_ps, UI_PS))

    def first_half(self, pi_code):
        """Half (0 even, clocked by ck; 1 odd) whose slicer samples bit 0."""
        instant = self.clock_i_rise_ps + self.data_ck_ps[pi_code] + self.aperture_ps
        offset = instant - self.t0_ps - self.cursor_ps
        return int(round((offset - self.sample_phase(pi_code)) / UI_PS)) % 2

    def t_sample(self, pi_code, n):
        """Absolute data sampling instant of bit n, in ps."""
        return self.t0_ps + self.cursor_ps + np.asarray(n) * UI_PS + self.sample_phase(pi_code)

    def edge_offset_ps(self, pi_data, edge_offset=16):
        """Edge sample after the data sample of the bit before it (about UI/2)."""
        delta = (self.data_ck_ps[(pi_data + edge_offset) % PI_CODES] + self.skew_edge_ps
                 - self.data_ck_ps[pi_data]) % PERIOD_PS
        if not 0 < delta < UI_PS:
            raise ValueError(f"edge clock {delta:.1f} ps after the data clock at code {pi_data}")
        return delta

    def error_offset_ps(self, pi_data, scan_offset=0):
        """Error sample against the data sample of the same bit, scan_offset codes later.

        The table's own step is taken about its nominal one, so an offset of half a period or more
        keeps its sign.
        """
        nominal = scan_offset * PERIOD_PS / PI_CODES
        measured = self.data_ck_ps[(pi_data + scan_offset) % PI_CODES] - self.data_ck_ps[pi_data]
        return float(wrap(measured - nominal, PERIOD_PS) + nominal + self.skew_error_ps)

    # DFE

    def tap_weights(self, taps):
        taps = np.asarray(taps, dtype=int)
        if np.any(np.abs(taps) > TAP_CODES):
            raise ValueError(f"tap codes {taps} outside -15..15")
        return self.tap_weight_mv[np.arange(3), taps + TAP_CODES]

    def tap_shares(self, delta_ps=0.0):
        """Share of tap k's weight carried by decision n - m at a sample delta_ps after bit n's data
        sample, as an array [tap, m - 1] for m = 1..HISTORY.

        Tap k's input steps at the deciding clock edge plus its delay and holds for two UI, so a
        decision m UI back is weighted by the step that brought it in less the one that replaced it.
        """
        key = round(float(delta_ps), 6)
        if key not in self._shares:
            m = np.arange(-1, HISTORY + 1)
            x = (m * UI_PS + delta_ps + self.aperture_ps)[None, :] - self.tap_delay_ps[:, None]
            duration = self.tap_duration_ps[:, None]
            share = raised_cosine_step(x, duration) - raised_cosine_step(x - 2 * UI_PS, duration)
            share[(m[None, :] - np.arange(1, 4)[:, None]) % 2 != 0] = 0.0
            if np.any(share[:, m <= 0] > 0):
                tap = int(np.argmax(np.any(share[:, m <= 0] > 0, axis=1))) + 1
                raise ValueError(f"tap {tap} reaches the summer {self.tap_delay_ps[tap - 1]:.0f} ps "
                                 "after its clock, before the sample it must not affect")
            self._shares[key] = share[:, m > 0]
        return self._shares[key]

    def feedback_kernel(self, taps, delta_ps=0.0):
        """Feedback in mV per symbol of decision n - m, m = 1..HISTORY."""
        key = (tuple(int(tap) for tap in taps), round(float(delta_ps), 6))
        if key not in self._kernels:
            self._kernels[key] = self.tap_weights(taps) @ self.tap_shares(delta_ps)
        return self._kernels[key]

    def trim_threshold_mv(self, code):
        """Threshold shift of a slicer at a trim code (a settling DAC may sit between codes)."""
        return np.interp(code, self.trim_codes, self.trim_table_mv)

    def trim_code(self, shift_mv):
        """Whole trim code whose threshold shift comes nearest to shift_mv."""
        codes = np.arange(-TRIM_CODES, TRIM_CODES + 1)
        return int(codes[np.argmin(np.abs(self.trim_threshold_mv(codes) - shift_mv))])

    # waveforms

    def levels(self, bits):
        return levels_mv(self.driver(np.asarray(bits, dtype=np.int8)))

    def linear(self, node, gain, padded, index, tau_ps):
        """Linear output sum_k L[n - k] u(tau + k UI) for bits index into padded levels."""
        return self.linear_many(gain, [(node, 0, index, tau_ps)], np.asarray(padded)[None, :])[0]

    def _windows(self, gain, nodes, span):
        """The pulse responses of nodes at one gain as tables [lower or upper sample, node, phase within
        the UI, UI], zero-padded by the width of k on both sides and viewed as windows as wide as the
        span of cursors (first, last)."""
        key = (int(gain), nodes, span)
        if key not in self._stacks:
            width = self.k.size
            tables = []
            for node in nodes:
                unit = self.unit(gain, node)
                lower = unit.reshape(-1, SAMPLES_PER_UI).T
                upper = np.append(unit[1:], 0.0).reshape(-1, SAMPLES_PER_UI).T
                tables.append(np.stack((lower, upper)))
            table = np.pad(np.stack(tables, axis=1), ((0, 0), (0, 0), (0, 0), (width, width)))
            self._stacks[key] = np.lib.stride_tricks.sliding_window_view(table, span[1] - span[0] + 1, axis=3)
        return self._stacks[key]

    def sample_span(self, gain, small_mv):
        """Cursors that the sample path sums at one gain, and what it leaves to the noise.

        A symbol's cursor is small when it stays under small_mv at every sampling instant within
        SPAN_UI of the cursor, at the victim's and the aggressor's nodes alike. The path sums the
        unit-response cursors from three before the first large symbol cursor (the driver's FIR
        has four taps) to the last large one. Returns ((first, last), instants, rms): rms maps each
        node to the rms in mV, at each of the instants (ps, against the lane's time axis), of what
        the cursors outside leave behind. As in the statistical eye, those are independent +-a
        terms whose sum has tails below a Gaussian of the same power (Hoeffding's bound).
        """
        key = (int(gain), float(small_mv))
        if key not in self._spans:
            taus = self.cursor_ps + np.arange(-SPAN_UI * UI_PS, SPAN_UI * UI_PS + 1.0, UI_PS / SAMPLES_PER_UI)
            nodes = ("summer", "vga", "fext_summer", "fext_vga")
            large = np.zeros(self.k.size, dtype=bool)
            for node in nodes:
                symbol = np.interp(taus[:, None] + self.k[None, :] * UI_PS, self.t_ps, self.pulse(gain, node),
                                   left=0.0, right=0.0)
                large |= np.max(np.abs(symbol), axis=0) >= small_mv
            found = np.flatnonzero(large)
            if found.size == 0:
                first, last = self.k[0], self.k[-1]
            else:
                first = max(int(self.k[found[0]]) - (len(self.fir_mv) - 1), int(self.k[0]))
                last = int(self.k[found[-1]])
            outside = (self.k < first) | (self.k > last)
            rms = {}
            for node in nodes:
                unit = np.interp(taus[:, None] + self.k[None, :] * UI_PS, self.t_ps, self.unit(gain, node),
                                 left=0.0, right=0.0) * outside[None, :]
                # each symbol's share of the left-out part: the FIR taps over the unit cursors outside
                taps = len(self.fir_mv)
                left_out = sum(weight * np.pad(unit, ((0, 0), (m, taps - 1 - m)))
                               for m, weight in enumerate(self.fir_mv))
                rms[node] = np.sqrt(np.sum(left_out ** 2, axis=1))
            self._spans[key] = ((first, last), taus, rms)
        return self._spans[key]

    def folded_rms(self, gain, node, small_mv, instants_ps):
        """rms in mV that the sample path leaves to the noise at a node at each sampling instant,
        for a blend the weighted sum of its lanes', since the lanes' tails move together."""
        return np.interp(instants_ps, *self.folded_table(gain, node, small_mv))

    def folded_table(self, gain, node, small_mv):
        """Instants and the rms at each that folded_rms interpolates."""
        if self._parts:
            key = (int(gain), node, float(small_mv))
            if key not in self._spans:
                taus = self._parts[0][0].sample_span(gain, small_mv)[1]
                self._spans[key] = (taus, sum(weight * lane.folded_rms(gain, node, small_mv, taus)
                                              for lane, weight in self._parts))
            return self._spans[key]
        _, taus, rms = self.sample_span(gain, small_mv)
        return taus, rms[node]

    def linear_many(self, gain, requests, sources, small_mv=None):
        """linear() for several (node, source, index, tau_ps) requests at once, source indexing the
        rows of sources, the padded levels of each bit stream. One gather serves them all, which is
        what keeps a word of the sample path cheap. A blend sums its lanes' outputs, since the output
        is linear in the pulse response. With small_mv, only the cursors of sample_span are summed,
        and the caller adds what is left out to its noise (folded_rms). A blend gathers from its mixed
        pulse responses, which is the mix of its lanes' outputs."""
        # rows of each request in the gather, the same every word of a sample path
        counts = [np.size(tau) for _, _, _, tau in requests]
        layout = ("layout", int(gain), small_mv, tuple(counts),
                  tuple((node, source) for node, source, _, _ in requests))
        plan = self._stacks.get(layout)
        if plan is None:
            nodes = tuple(sorted({node for node, _, _, _ in requests}))
            if small_mv is None:
                span = (int(self.k[0]), int(self.k[-1]))
            elif self._parts:
                # a blend sums every cursor that any of its lanes sums
                spans = [lane.sample_span(gain, small_mv)[0] for lane, _ in self._parts]
                span = (min(first for first, _ in spans), max(last for _, last in spans))
            else:
                span = self.sample_span(gain, small_mv)[0]
            plan = self._stacks[layout] = (
                span, self._windows(gain, nodes, span),
                np.repeat([nodes.index(node) for node, _, _, _ in requests], counts),
                np.repeat([source for _, source, _, _ in requests], counts),
                np.cumsum(counts))
        span, windows, node_row, source_row, ends = plan
        width = self.k.size
        tau = np.concatenate([np.atleast_1d(t) for _, _, _, t in requests]).astype(float, copy=False)
        shared = requests[0][2]
        if all(i is shared for _, _, i, _ in requests) and np.ndim(shared) == 1 and len(set(counts)) == 1:
            index = np.tile(shared, len(requests))
        else:
            index = np.concatenate([np.broadcast_to(i, (n,)) for (_, _, i, _), n in zip(requests, counts)])

        # the grid holds a whole number of samples per UI, so every k shares one interpolation fraction
        # and the samples of one row are one contiguous window of a table by phase within the UI
        position = (tau - self.t_ps[0]) / (self.t_ps[1] - self.t_ps[0])
        below = np.floor(position).astype(int)
        fraction = position - below
        phase, start = np.mod(below, SAMPLES_PER_UI), below // SAMPLES_PER_UI + span[0] + width
        if start.min() < 0 or start.max() >= windows.shape[3]:
            raise ValueError("sample instant outside the pulse responses")
        if small_mv is not None and np.abs(tau - self.cursor_ps).max() > SPAN_UI * UI_PS:
            raise ValueError(f"sample instant more than {SPAN_UI} UI from the cursor, where sample_span "
                             "has not looked")
        levels = self._level_windows(sources, span[1] - span[0] + 1)[source_row, index - span[1]][:, ::-1]
        both = np.einsum("kij,ij->ki", windows[:, node_row, phase, start], levels)
        values = both[0] + fraction * (both[1] - both[0])
        return [values[end - count:end] for end, count in zip(ends, counts)]

    def _level_windows(self, sources, width):
        """Windows of width levels over each row of sources, kept for the sources last asked for."""
        held = self._levels
        if held is None or held[0] is not sources or held[1] != width:
            self._levels = held = (sources, width,
                                   np.lib.stride_tricks.sliding_window_view(sources, width, axis=1))
        return held[2]

    def padding(self):
        """Held levels before bit 0 and after the last bit, enough to reach back to t0."""
        return int(self.k.max() - self.k.min() + self.cursor_ps / UI_PS) + HISTORY + 2

    def summer_waveform(self, bits, codes, t_ps):
        """Differential summer outputs (even, odd) in mV at t_ps, with the model's own decisions."""
        bits = np.asarray(bits, dtype=np.int8)
        path = SamplePath(self, bits, noise_mv=0.0, jitter_ps=0.0)
        decided = path.run(codes, bits.size)
        t_ps = np.asarray(t_ps, dtype=float)

        pad = path.pad
        reference = np.floor((t_ps - self.t0_ps - self.cursor_ps) / UI_PS + 0.5).astype(int)
        if reference.min() < -pad + self.k.max() or reference.max() >= bits.size + pad + self.k.min():
            raise ValueError("t_ps reaches beyond the bits sent")
        linear = self.linear("summer", codes.gain, path.padded, reference + pad,
                             t_ps - self.t0_ps - reference * UI_PS)

        phase = self.sample_phase(codes.pi_data)
        symbols = np.concatenate((path.initial_history, 2.0 * decided["data"] - 1.0))
        index = np.arange(-HISTORY, bits.size)
        first = self.first_half(codes.pi_data)
        outputs = []
        for half in (0, 1):
            feedback = np.zeros_like(t_ps)
            for k, weight in enumerate(self.tap_weights(codes.taps)):
                # decisions that feed this half's tap k + 1 step at their clock edge plus the delay
                mine = (index + k + 1 + first) % 2 == half
                centres = (self.t0_ps + self.cursor_ps + index[mine] * UI_PS + phase
                           - self.aperture_ps + self.tap_delay_ps[k])
                feedback += weight * staircase(t_ps, centres, symbols[mine], self.tap_duration_ps[k])
            outputs.append(linear - feedback)
        return outputs[0], outputs[1]

    def statistical_eye(self, codes, phases_ps, node="summer", scan_from_ps=None, fext=True, **options):
        """Statistical eye at the data slicer against phase from the cursor, taps frozen at codes.

        With scan_from_ps the data clock stays at that phase and only the sample moves, as in the
        logic's eye scan. Otherwise the taps' timing moves with the sample. With fext the
        aggressor's cursors join the residual ISI, since its bits are independent of the victim's.
        """
        from model.eye import statistical_eye

        def effective(phases):
            coefficients = self.cursors(codes.gain, phases, node)
            if node == "summer":
                for i, phase in enumerate(phases):
                    delta = 0.0 if scan_from_ps is None else phase - scan_from_ps
                    kernel = self.feedback_kernel(codes.taps, delta)
                    coefficients[i, np.searchsorted(self.k, 1):][:HISTORY] -= kernel
            zero = np.searchsorted(self.k, 0)
            isi = np.delete(coefficients, zero, axis=1)
            if fext:
                isi = np.hstack((isi, self.fext_cursors(codes.gain, phases, node)))
            return coefficients[:, zero], isi

        return statistical_eye(effective, phases_ps, **options)


def staircase(t_ps, centres, symbols, duration_ps):
    """Held symbols that change at each centre through a raised-cosine edge."""
    index = np.searchsorted(centres, t_ps) - 1
    index = np.clip(index, 0, len(centres) - 1)
    previous = symbols[np.maximum(index - 1, 0)]
    current = symbols[index]
    following = symbols[np.minimum(index + 1, len(symbols) - 1)]
    following_centre = centres[np.minimum(index + 1, len(centres) - 1)]
    return (previous + (current - previous) * raised_cosine_step(t_ps - centres[index], duration_ps)
            + (following - current) * raised_cosine_step(t_ps - following_centre, duration_ps))


def feedback_of(symbols, kernel, count):
    """Feedback sum_m kernel[m-1] s[n-m] for the last count symbols; kernel is shared or one row a sample."""
    m = kernel.shape[-1]
    if kernel.ndim == 1:
        return np.convolve(symbols, np.concatenate(([0.0], kernel)))[m:m + count]
    past = np.lib.stride_tricks.sliding_window_view(symbols[:-1], m)[-count:, ::-1]
    return np.sum(past * kernel, axis=1)


def decide(linear, thresholds, kernel, history, guess):
    """DFE decisions: d[n] = linear[n] - sum_m kernel[m-1] s[n-m] > threshold[n], s = 2d - 1.

    kernel is one row shared by every sample or one row a sample. Starts from a guess of the
    decisions and iterates, since a guess that reproduces itself is the unique causal solution.
    Falls back to a plain loop when errors chain.
    """
    kernel = np.asarray(kernel, dtype=float)
    m = kernel.shape[-1]
    symbols = np.concatenate((history[-m:], guess)).astype(float)
    for _ in range(4):
        feedback = feedback_of(symbols, kernel, linear.size)
        new = np.where(linear - feedback > thresholds, 1.0, -1.0)
        if np.array_equal(new, symbols[m:]):
            return new > 0, linear - feedback
        symbols[m:] = new
    output = np.empty(linear.size)
    for n in range(linear.size):
        row = kernel if kernel.ndim == 1 else kernel[n]
        output[n] = linear[n] - np.dot(row, symbols[m + n - 1::-1][:m])
        symbols[m + n] = 1.0 if output[n] > thresholds[n] else -1.0
    return symbols[m:] > 0, output


class SamplePath:
    """Slicer decisions in receiver order from the codes in force, with noise, jitter and drift.

    ppm is the far end's frequency offset against the bench clocks (positive: its bits are shorter).
    The sampling phase is kept unwrapped, so a phase that drifts a whole UI samples a bit twice or
    skips one, as the hardware would. aggressor_bits, when given, drive the far-end crosstalk
    aggressor at the victim's rate. With fold, cursors under an eighth of the noise at every
    instant (the channel's long tail and most of the aggressor's) join the noise as a Gaussian of
    their power, as in the statistical eye (Lane.sample_span).

    Between calls the path keeps what the circuits keep: the six trim DACs settle towards a new
    code with the measured time constant, a tap reaches its new weight after its update time, and
    the error path remembers each error slicer's last decision for bits that fall outside the
    retiming window. The lane attribute may be replaced between calls by one with other block
    parameters (the drift plant does so), and the clock delay then moves the phase too.
    """

    def __init__(self, lane, bits, noise_mv=1.0, jitter_ps=10.0, ppm=0.0, seed=1, aggressor_bits=None,
                 fold=False):
        self.lane = lane
        self.bits = np.asarray(bits, dtype=np.int8)
        self.noise_mv = noise_mv
        self.small_mv = noise_mv / 8 if fold and noise_mv > 0 else None
        self.jitter_ps = jitter_ps
        self.ppm = ppm
        self.rng = np.random.default_rng(seed)
        self.pad = lane.padding()
        levels = lane.levels(self.bits)
        self.padded = np.concatenate((np.full(self.pad, levels[0]), levels,
                                      np.full(self.pad, levels[-1])))
        self.aggressor = None
        if aggressor_bits is not None:
            aggressor = lane.levels(np.resize(np.asarray(aggressor_bits, dtype=np.int8), self.bits.size))
            self.aggressor = np.concatenate((np.full(self.pad, aggressor[0]), aggressor,
                                             np.full(self.pad, aggressor[-1])))
        self.sources = self.padded[None, :] if self.aggressor is None else np.stack((self.padded, self.aggressor))
        self.initial_history = np.full(HISTORY, 1.0 if levels[0] > 0 else -1.0)
        self.history = self.initial_history.copy()
        self.samples = 0
        self.phase_ps = None
        self.clock_ps = None
        self.first = 0
        self.last_error = 0
        self.error_tail = np.zeros(2, dtype=bool)
        self.dac = None
        self.taps = None
        self._settled_on = None
        self._memo_lane = None
        self._memo = {}

    def _dac_codes(self, targets):
        """Each trim DAC's code as the slicers see it at every sample, settling towards targets, and
        whether every DAC has settled on its target (within a millionth of a code)."""
        if self.dac is None:
            self.dac = targets[:, 0].astype(float)
        held = targets[:, :1]
        if np.all(targets == held) and np.all(np.abs(self.dac - held[:, 0]) < 1e-6):
            self.dac = held[:, 0].astype(float)
            return None
        tau = self.lane.trim_tau_ps
        if tau <= 0:
            self.dac = targets[:, -1].astype(float)
            return targets.astype(float)
        keep = np.exp(-UI_PS / tau)
        if np.all(targets == held):
            # one target for the whole call: the settling in closed form
            codes = held + (self.dac[:, None] - held) * keep ** np.arange(1, targets.shape[1] + 1)[None, :]
        else:
            from scipy.signal import lfilter
            codes, _ = lfilter([1 - keep], [1.0, -keep], targets, axis=1, zi=keep * self.dac[:, None])
        self.dac = codes[:, -1]
        return codes

    def _held(self, lane):
        """Kernels and noise tables looked up from the lane, kept until the lane is replaced."""
        if lane is not self._memo_lane:
            self._memo_lane, self._memo = lane, {}
        return self._memo

    def noise_rms(self, lane, gain, node, instants_ps):
        """Noise at a node at each sampling instant, with what the folded cursors leave to it."""
        if self.small_mv is None:
            return np.full(np.shape(instants_ps), float(self.noise_mv))
        tables = self._held(lane).get((gain, node))
        if tables is None:
            tables = self._memo[gain, node] = (
                lane.folded_table(gain, node, self.small_mv),
                lane.folded_table(gain, "fext_" + node, self.small_mv) if self.aggressor is not None else None)
        victim, aggressor = tables
        folded = np.interp(instants_ps, *victim) ** 2
        if aggressor is not None:
            folded = folded + np.interp(np.asarray(instants_ps) - lane.fext_offset_ps, *aggressor) ** 2
        return np.sqrt(self.noise_mv ** 2 + folded)

    def _kernels(self, taps, delta_ps, count):
        """Feedback kernel, one row a sample while a tap code change is still arriving."""
        lane = self.lane
        kernel = self._held(lane).get((taps, delta_ps))
        if kernel is None:
            kernel = self._memo[taps, delta_ps] = lane.feedback_kernel(taps, delta_ps)
        if self.taps is None or self.taps == tuple(taps) or not np.any(lane.tap_update_rise_ps > 0):
            return kernel
        elapsed = (np.arange(count) + CODE_CHANGE_UI)[:, None] * UI_PS - lane.tap_update_delay_ps[None, :]
        share = raised_cosine_step(elapsed, lane.tap_update_rise_ps[None, :] / RAISED_COSINE_10_90)
        if np.all(share[0] >= 1.0):
            return kernel
        old, new = lane.tap_weights(self.taps), lane.tap_weights(taps)
        weights = old[None, :] + share * (new - old)[None, :]
        return weights @ lane.tap_shares(delta_ps)

    def run(self, codes, count, error_sign=1, error_codes=None):
        """Decisions of the next count samples. error_sign (scalar or per sample) sets +dLev or -dLev;
        error_codes, when given, is the even and odd error slicers' whole codes and replaces it.

        With codes.rswap the error bits come out as the retiming mux delivers them, each one bit late.
        """
        lane = self.lane
        clock = lane.data_ck_ps[codes.pi_data]
        if self.phase_ps is None:
            self.phase_ps = lane.sample_phase(codes.pi_data)
            self.first = lane.first_half(codes.pi_data)
        else:
            self.phase_ps += wrap(clock - self.clock_ps, PERIOD_PS)
        self.clock_ps = clock

        # sampling phase and the bit each sample lands on
        receiver = self.samples + np.arange(count)
        phase = self.phase_ps + self.ppm * 1e-6 * UI_PS * np.arange(count)
        self.phase_ps = phase[-1] + self.ppm * 1e-6 * UI_PS
        slip = np.round(phase / UI_PS).astype(int)
        bit = receiver + slip
        local = phase - slip * UI_PS
        half = (receiver + self.first) % 2
        index = bit + self.pad
        if index.max() - lane.k.min() >= self.padded.size or index.min() - lane.k.max() < 0:
            raise ValueError("sample path ran past the end of its bits")

        def jitter():
            return self.rng.normal(0.0, self.jitter_ps, count) if self.jitter_ps else 0.0

        def noise(node, instants):
            if not self.noise_mv:
                return 0.0
            return self.rng.standard_normal(count) * self.noise_rms(lane, codes.gain, node, instants)

        def draw_all(nominal):
            # Generator.normal is loc + scale times the next standard normal, so one draw split
            # in the same order gives the same numbers with two calls instead of six.
            if not (self.jitter_ps and self.noise_mv):
                return [(jitter(), noise(node, instant)) for node, instant in nominal]
            normals = self.rng.standard_normal(2 * len(nominal) * count).reshape(len(nominal), 2, count)
            return [(0.0 + self.jitter_ps * normals[k, 0],
                     normals[k, 1] * self.noise_rms(lane, codes.gain, node, instant))
                    for k, (node, instant) in enumerate(nominal)]

        share = lane.mute_share if codes.mute else 1.0

        # trim DAC codes in force at each sample: data, error, edge slicers
        if error_codes is not None:
            held = (tuple(codes.offsets), tuple(error_codes))
        elif np.ndim(error_sign) == 0:
            held = (tuple(codes.offsets), float(error_sign), codes.dlev)
        else:
            held = None
        if held is not None and held == self._settled_on:
            # the DACs settled on these targets in the call before, so they stay there
            dac = None
        else:
            offsets = np.asarray(codes.offsets, dtype=float)
            targets = np.repeat(offsets[:, None], count, axis=1)
            if error_codes is None:
                signs = np.broadcast_to(np.asarray(error_sign, dtype=float), (count,))
                targets[2:4] += signs[None, :] * codes.dlev
            else:
                targets[2:4] = np.asarray(error_codes, dtype=float)[:, None]
            dac = self._dac_codes(targets)
        self._settled_on = held if dac is None else None
        samples = np.arange(count)
        settled = lane.offset_mv + lane.trim_threshold_mv(self.dac) if dac is None else None

        def threshold(first_slicer, halves):
            slicer = first_slicer + halves
            if settled is not None:
                return settled[slicer]
            return lane.offset_mv[slicer] + lane.trim_threshold_mv(dac[slicer, samples])

        # every slicer's linear part in one pass: data and error on the summer, edge on the VGA output
        # between the previous sample and this one; the aggressor adds its own bits at its own phase
        tau = lane.cursor_ps + local
        epsilon = lane.error_offset_ps(codes.pi_data, codes.scan_offset)
        delta = lane.edge_offset_ps(codes.pi_data, codes.edge_offset)
        nominal = [("summer", tau), ("summer", tau + epsilon), ("vga", tau - UI_PS + delta)]
        draws = draw_all(nominal)
        instants = [(node, instant + draw[0]) for (node, instant), draw in zip(nominal, draws)]
        requests = [(node, 0, index, instant) for node, instant in instants]
        if self.aggressor is not None:
            requests += [("fext_" + node, 1, index, instant - lane.fext_offset_ps) for node, instant in instants]
        parts = lane.linear_many(codes.gain, requests, self.sources, self.small_mv)
        if self.aggressor is not None:
            parts = [victim + aggressor for victim, aggressor in zip(parts[:3], parts[3:])]
        data_linear, error_linear, edge_linear = (share * part + draw[1] for part, draw in zip(parts, draws))

        # data slicers with the DFE
        guess = 2.0 * self.bits[np.minimum(np.maximum(bit, 0), self.bits.size - 1)] - 1.0
        data, summer = decide(data_linear, threshold(0, half),
                              self._kernels(codes.taps, 0.0, count), self.history, guess)
        symbols = np.concatenate((self.history, 2.0 * data - 1.0))

        # error slicers, same feedback seen a little later or earlier
        feedback = feedback_of(symbols, self._kernels(codes.taps, epsilon, count), count)
        raw = error_linear - feedback > threshold(2, half)

        # an error bit sampled outside the retiming window is that slicer's previous decision
        window = lane.retime_window_ps[1 if codes.rswap else 0]
        if window is not None and not window[0] <= epsilon <= window[1]:
            error = np.concatenate((self.error_tail, raw))[:count]
        else:
            error = raw
        self.error_tail = np.concatenate((self.error_tail, raw))[-2:]
        if codes.rswap:
            error, self.last_error = np.concatenate(([self.last_error], error[:-1])), error[-1]
        else:
            self.last_error = error[-1]

        edge = edge_linear > threshold(4, (half + 1) % 2)

        self.history = symbols[-HISTORY:]
        self.samples += count
        self.taps = tuple(codes.taps)
        return {"data": data.astype(np.int8), "error": error.astype(np.int8),
                "edge": edge.astype(np.int8), "summer_mv": summer, "bit": bit, "phase_ps": phase,
                "half": half}
