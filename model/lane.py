"""Linear receive path built from the measured blocks, with the DFE and the slicers' sampling instants."""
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

    def __init__(self, t_ps, unit_vga, unit_summer, fir_mv, blocks, driver):
        self.t_ps = t_ps
        self.unit_vga = unit_vga
        self.unit_summer = unit_summer
        self.fir_mv = fir_mv
        self.driver = driver
        self.corner = blocks.get("corner", "")

        self.t0_ps = float(blocks["bench"]["t0_ps"])
        self.clock_i_rise_ps = float(blocks["bench"]["clock_i_rise_ps"])
        self.tap_weight_mv = _array("taps", "weight_mv", blocks, (3, 2 * TAP_CODES + 1))
        self.tap_delay_ps = _array("tap_delay_ps", None, blocks, (3,))
        self.tap_rise_ps = _array("tap_rise_ps", None, blocks, (3,))
        self.trim_mv = float(blocks["slicer"]["trim_mv_per_code"])
        self.aperture_ps = float(blocks["slicer"]["aperture_ps"])
        self.offset_mv = np.asarray(blocks["slicer"].get("offset_mv", [0.0] * 6), dtype=float)
        self.data_ck_ps = _array("pi", "data_ck_ps", blocks, (PI_CODES,))
        self.skew_edge_ps = float(blocks["clock_skew_ps"]["edge"])
        self.skew_error_ps = float(blocks["clock_skew_ps"]["error"])
        # what reaches the slicers from the pads while the VGA is muted, as a share of the unmuted path
        isolation_db = blocks.get("vga_mute_isolation_db")
        self.mute_share = 0.0 if isolation_db is None else 10 ** (-float(isolation_db) / 20)
        if self.offset_mv.shape != (6,):
            raise ValueError("slicer.offset_mv must hold six values")

        self.tap_duration_ps = self.tap_rise_ps / RAISED_COSINE_10_90
        if np.any(self.tap_duration_ps >= 2 * UI_PS) or np.any(self.tap_rise_ps <= 0):
            raise ValueError("a tap edge must be shorter than two UI, because each tap input "
                             "changes every two UI")

        self.cursor_ps = self._peak(self.pulse(GAIN_CODES // 2, "summer"))
        self.cursor_vga_ps = self._peak(self.pulse(GAIN_CODES // 2, "vga"))
        significant = np.flatnonzero(np.max(np.abs(unit_vga), axis=0) > 1e-5 * np.max(np.abs(unit_vga)))
        start, stop = t_ps[significant[0]], t_ps[significant[-1]]
        self.k = np.arange(min(-1, int(np.floor((start - self.cursor_ps - 2 * UI_PS) / UI_PS))),
                           max(HISTORY + 1, int(np.ceil((stop - self.cursor_ps + 2 * UI_PS) / UI_PS))) + 1)
        self._shares = {}
        for delta in (0.0, self.error_offset_ps(0)):
            self.tap_shares(delta)

    @classmethod
    def from_blocks(cls, blocks, channel, driver=None, driver_edge_ps=DRIVER_EDGE_PS):
        """Pulse responses at every gain code from the blocks file and the channel."""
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
        unit_vga = np.empty((GAIN_CODES, FFT_POINTS))
        unit_summer = np.empty((GAIN_CODES, FFT_POINTS))
        for code in range(GAIN_CODES):
            at_vga = source * pad * transfer_on_grid(vga["freq_hz"], h_vga[code], grid)
            unit_vga[code] = np.roll(np.fft.irfft(at_vga, FFT_POINTS) / (dt_ps * 1e-12), shift)
            unit_summer[code] = np.roll(np.fft.irfft(at_vga * h_summer, FFT_POINTS)
                                        / (dt_ps * 1e-12), shift)
        for name, unit in (("vga", unit_vga), ("summer", unit_summer)):
            tail = np.max(np.abs(unit[:, -FFT_POINTS // 20:]))
            head = np.max(np.abs(unit[:, :shift // 2]))
            if max(tail, head) > 1e-3 * np.max(np.abs(unit)):
                raise ValueError(f"{name} pulse response does not settle inside the "
                                 f"{FFT_POINTS * dt_ps / 1e3:.0f} ns window")

        return cls(t_ps, unit_vga, unit_summer, driver_fir(driver), blocks, driver)

    # pulse responses

    def unit(self, gain, node="summer"):
        """Response in mV to 1 mV of driver source held for one UI."""
        return {"summer": self.unit_summer, "vga": self.unit_vga}[node][gain]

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
        """Pulse samples at phase + m UI from the cursor, for m in self.k."""
        cursor = self.cursor_ps if node == "summer" else self.cursor_vga_ps
        times = cursor + np.asarray(phase_ps, dtype=float)[..., None] + self.k * UI_PS
        return np.interp(times, self.t_ps, self.pulse(gain, node), left=0.0, right=0.0)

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
        return self.tap_weights(taps) @ self.tap_shares(delta_ps)

    def thresholds(self, codes, half, error_sign=0):
        """Data (error_sign 0) or error slicer thresholds in mV for the given halves."""
        half = np.asarray(half)
        base = 0 if np.all(np.asarray(error_sign) == 0) else 2
        slicer = base + half
        code = np.asarray(codes.offsets)[slicer] + np.asarray(error_sign) * codes.dlev
        return self.offset_mv[slicer] + self.trim_mv * code

    # waveforms

    def levels(self, bits):
        return levels_mv(self.driver(np.asarray(bits, dtype=np.int8)))

    def linear(self, node, gain, padded, index, tau_ps):
        """Linear output sum_k L[n - k] u(tau + k UI) for bits index into padded levels."""
        unit = self.unit(gain, node)

        # the grid holds a whole number of samples per UI, so every k shares one interpolation fraction
        position = (np.asarray(tau_ps, dtype=float) - self.t_ps[0]) / (self.t_ps[1] - self.t_ps[0])
        below = np.floor(position).astype(int)
        fraction = (position - below)[:, None]
        sample = below[:, None] + self.k * SAMPLES_PER_UI
        inside = (sample >= 0) & (sample < unit.size - 1)
        sample = np.where(inside, sample, 0)
        response = np.where(inside, (1 - fraction) * unit[sample] + fraction * unit[sample + 1], 0.0)
        return np.sum(response * padded[np.asarray(index)[:, None] - self.k], axis=1)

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

    def statistical_eye(self, codes, phases_ps, node="summer", scan_from_ps=None, **options):
        """Statistical eye at the data slicer against phase from the cursor, taps frozen at codes.

        With scan_from_ps the data clock stays at that phase and only the sample moves, as in the
        logic's eye scan. Otherwise the taps' timing moves with the sample.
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
            return coefficients[:, zero], np.delete(coefficients, zero, axis=1)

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


def decide(linear, thresholds, kernel, history, guess):
    """DFE decisions: d[n] = linear[n] - sum_m kernel[m-1] s[n-m] > threshold[n], s = 2d - 1.

    Starts from a guess of the decisions and iterates, since a guess that reproduces itself is the
    unique causal solution. Falls back to a plain loop when errors chain.
    """
    m = kernel.size
    symbols = np.concatenate((history[-m:], guess)).astype(float)
    taps = np.concatenate(([0.0], kernel))
    for _ in range(4):
        feedback = np.convolve(symbols, taps)[m:m + linear.size]
        new = np.where(linear - feedback > thresholds, 1.0, -1.0)
        if np.array_equal(new, symbols[m:]):
            return new > 0, linear - feedback
        symbols[m:] = new
    output = np.empty(linear.size)
    for n in range(linear.size):
        output[n] = linear[n] - np.dot(kernel, symbols[m + n - 1::-1][:m])
        symbols[m + n] = 1.0 if output[n] > thresholds[n] else -1.0
    return symbols[m:] > 0, output


class SamplePath:
    """Slicer decisions in receiver order from the codes in force, with noise, jitter and drift.

    ppm is the far end's frequency offset against the bench clocks (positive: its bits are shorter).
    The sampling phase is kept unwrapped, so a phase that drifts a whole UI samples a bit twice or
    skips one, as the hardware would.
    """

    def __init__(self, lane, bits, noise_mv=1.0, jitter_ps=10.0, ppm=0.0, seed=1):
        self.lane = lane
        self.bits = np.asarray(bits, dtype=np.int8)
        self.noise_mv = noise_mv
        self.jitter_ps = jitter_ps
        self.ppm = ppm
        self.rng = np.random.default_rng(seed)
        self.pad = lane.padding()
        levels = lane.levels(self.bits)
        self.padded = np.concatenate((np.full(self.pad, levels[0]), levels,
                                      np.full(self.pad, levels[-1])))
        self.initial_history = np.full(HISTORY, 1.0 if levels[0] > 0 else -1.0)
        self.history = self.initial_history.copy()
        self.samples = 0
        self.phase_ps = None
        self.pi_code = None
        self.first = 0
        self.last_error = 0

    def run(self, codes, count, error_sign=1, error_codes=None):
        """Decisions of the next count samples. error_sign (scalar or per sample) sets +dLev or -dLev;
        error_codes, when given, is the even and odd error slicers' whole codes and replaces it.

        With codes.rswap the error bits come out as the retiming mux delivers them, each one bit late.
        """
        lane = self.lane
        if self.phase_ps is None:
            self.phase_ps = lane.sample_phase(codes.pi_data)
            self.first = lane.first_half(codes.pi_data)
        else:
            self.phase_ps += wrap(lane.data_ck_ps[codes.pi_data] - lane.data_ck_ps[self.pi_code],
                                  PERIOD_PS)
        self.pi_code = codes.pi_data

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

        def noise():
            return self.rng.normal(0.0, self.noise_mv, count) if self.noise_mv else 0.0

        share = lane.mute_share if codes.mute else 1.0

        # data slicers with the DFE
        tau = lane.cursor_ps + local
        data_linear = share * lane.linear("summer", codes.gain, self.padded, index, tau + jitter()) + noise()
        guess = 2.0 * self.bits[np.clip(bit, 0, self.bits.size - 1)] - 1.0
        data, summer = decide(data_linear, lane.thresholds(codes, half),
                              lane.feedback_kernel(codes.taps), self.history, guess)
        symbols = np.concatenate((self.history, 2.0 * data - 1.0))

        # error slicers, same feedback seen a little later or earlier
        epsilon = lane.error_offset_ps(codes.pi_data, codes.scan_offset)
        kernel = lane.feedback_kernel(codes.taps, epsilon)
        error_linear = share * lane.linear("summer", codes.gain, self.padded, index,
                                           tau + epsilon + jitter())
        feedback = np.convolve(symbols, np.concatenate(([0.0], kernel)))[HISTORY:HISTORY + count]
        if error_codes is None:
            signs = np.broadcast_to(np.asarray(error_sign), (count,))
            thresholds = lane.thresholds(codes, half, signs)
        else:
            thresholds = lane.offset_mv[2 + half] + lane.trim_mv * np.asarray(error_codes)[half]
        error = error_linear - feedback + noise() > thresholds
        if codes.rswap:
            error, self.last_error = np.concatenate(([self.last_error], error[:-1])), error[-1]
        else:
            self.last_error = error[-1]

        # edge slicers on the VGA output, between the previous sample and this one
        delta = lane.edge_offset_ps(codes.pi_data, codes.edge_offset)
        edge_tau = lane.cursor_ps + local - UI_PS + delta + jitter()
        edge_linear = share * lane.linear("vga", codes.gain, self.padded, index, edge_tau) + noise()
        edge_half = 4 + (half + 1) % 2
        edge = edge_linear > (lane.offset_mv[edge_half]
                              + lane.trim_mv * np.asarray(codes.offsets)[edge_half])

        self.history = symbols[-HISTORY:]
        self.samples += count
        return {"data": data.astype(np.int8), "error": error.astype(np.int8),
                "edge": edge.astype(np.int8), "summer_mv": summer, "bit": bit, "phase_ps": phase,
                "half": half}
