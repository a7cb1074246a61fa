"""Eye-scan contour that the statistical eye predicts, the data clock held while the error sample moves."""
from dataclasses import dataclass

import numpy as np

from model.lane import PI_CODES

SCAN_BER = 1e-3
TRIM_CODES = 63

# Rates at which the ones' distribution is read back from the statistical eye, two a decade.
# The inverse is interpolated in log rate between them, and SCAN_BER is one of them, so a code's
# side of the contour never depends on the interpolation.
RATES = np.logspace(-0.5, -10, 20)


def trim_shift_mv(lane, code):
    """Threshold shift of a slicer at a trim code, in mV at the slicer input."""
    table = getattr(lane, "trim_threshold_mv", None)
    if table is not None:
        return np.asarray(table(code), dtype=float)
    return lane.trim_mv * np.asarray(code, dtype=float)


def error_threshold_mv(lane, half, trim, codes):
    """The error slicer's threshold in mV at scan threshold codes above its own trim.

    The code on the wires is held within +-63, as the logic holds it.
    """
    if half not in (0, 1):
        raise ValueError(f"half must be 0 or 1, not {half!r}")
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or abs(trim) > TRIM_CODES:
        raise ValueError(f"trim code {trim!r} is not a whole code within +-{TRIM_CODES}")
    offset = float(lane.offset_mv[2 + half])
    if not np.isfinite(offset):
        raise ValueError(f"error slicer {half} has offset {offset}")
    wires = np.clip(trim + np.asarray(codes), -TRIM_CODES, TRIM_CODES)
    return offset + trim_shift_mv(lane, wires)


@dataclass
class ScanEye:
    """The ones' distribution at each scan phase offset, read as quantiles of the statistical eye.

    quantile_mv[i, j] is the level below which a sent one falls with probability RATES[j] at the
    error sample of offsets[i]. Zeros are the mirror image of the ones.
    """
    offsets: np.ndarray
    phases_ps: np.ndarray
    data_phase_ps: float
    quantile_mv: np.ndarray

    def ones_below(self, index, level_mv):
        """Share of sent ones whose error sample lies below level_mv, at offsets[index]."""
        quantiles = self.quantile_mv[index]
        log_rate = np.interp(np.asarray(level_mv, dtype=float), quantiles[::-1],
                             np.log10(RATES[::-1]))
        return 10.0 ** log_rate

    def rates(self, index, threshold_mv):
        """Mismatch rates against the data decisions at a threshold: over the ones, over the
        zeros and over all bits (ones and zeros equally likely)."""
        ones = self.ones_below(index, threshold_mv)
        zeros = self.ones_below(index, -np.asarray(threshold_mv, dtype=float))
        return ones, zeros, 0.5 * (ones + zeros)

    def level(self, index, rate):
        """Level below which the given share of the ones falls, at offsets[index]."""
        return float(np.interp(np.log10(rate), np.log10(RATES[::-1]), self.quantile_mv[index][::-1]))


class WanderingScanEye:
    """The scan eye of a data clock that moved between PI codes while the points were counted:
    the eyes at each code, weighted by the share of counted words spent at it.

    The error clock follows the data clock at its offset, so a point's mismatch rate is the
    rate at each data code averaged over the words, which is what the scanner's count adds up.
    """

    def __init__(self, eyes, weights):
        weights = np.asarray(weights, dtype=float)
        if len(eyes) == 0 or len(eyes) != weights.size or np.any(weights <= 0) \
                or not np.all(np.isfinite(weights)):
            raise ValueError("a wandering scan eye needs one positive weight for each eye")
        if any(not np.array_equal(eye.offsets, eyes[0].offsets) for eye in eyes):
            raise ValueError("the eyes of a wandering scan eye must share their offsets")
        self.eyes = list(eyes)
        self.weights = weights / weights.sum()
        self.offsets = eyes[0].offsets

    def ones_below(self, index, level_mv):
        return sum(weight * eye.ones_below(index, level_mv) for eye, weight in zip(self.eyes, self.weights))

    rates = ScanEye.rates

    def level(self, index, rate):
        """Level below which the given share of the ones falls, at offsets[index], found on
        the spread of the eyes' own levels."""
        quantiles = np.concatenate([eye.quantile_mv[index] for eye in self.eyes])
        levels = np.linspace(quantiles.min(), quantiles.max(), 2001)
        shares = np.log10(np.maximum(self.ones_below(index, levels), 1e-300))
        return float(np.interp(np.log10(rate), shares, levels))


def scan_eye(lane, codes, offsets, data_phase_ps=None, noise_mv=1.0, jitter_ps=10.0, step_ps=2.5):
    """Statistical eye at the error samples of the given scan offsets (PI codes).

    The data clock stays at data_phase_ps (by default the phase of codes.pi_data) and the taps'
    timing follows it, while each error sample sits the error path's own offset after it. The
    jitter is integrated in steps of step_ps, at most a quarter of its rms; 2.5 ps moved the
    1e-3 level by less than 0.01 mV against 1 ps on the typical corner's lane, at 2.5 times less
    CPU.
    """
    offsets = np.asarray(offsets)
    if offsets.ndim != 1 or offsets.size == 0 or not np.issubdtype(offsets.dtype, np.integer):
        raise ValueError("scan offsets must be a non-empty list of whole PI codes")
    if np.any(offsets < -PI_CODES // 2) or np.any(offsets >= PI_CODES // 2):
        raise ValueError(f"scan offsets must lie in -{PI_CODES // 2}..{PI_CODES // 2 - 1}")
    if data_phase_ps is None:
        data_phase_ps = lane.sample_phase(codes.pi_data)
    if not np.isfinite(data_phase_ps):
        raise ValueError(f"data phase {data_phase_ps} is not finite")

    phases = data_phase_ps + np.array([lane.error_offset_ps(codes.pi_data, int(s)) for s in offsets])
    eye = lane.statistical_eye(codes, phases, scan_from_ps=data_phase_ps, noise_mv=noise_mv,
                               jitter_ps=jitter_ps, bers=tuple(RATES), step_ps=step_ps)
    quantiles = np.column_stack([eye.opening_mv[rate] / 2 for rate in RATES])
    if not np.all(np.isfinite(quantiles)) or np.any(np.diff(quantiles, axis=1) > 1e-9):
        raise ValueError("statistical eye gave quantiles that do not fall with the rate")
    return ScanEye(offsets, phases, float(data_phase_ps), quantiles)


@dataclass
class Edge:
    """One edge of the contour on the scanner's code lattice.

    inside is the outermost code whose rate is at most the BER, outward the direction (+1 or -1)
    in which the rate rises, and position lies half a code beyond inside. found is False when
    every code up to the end of the range was inside, or none was, and position is then a bound.
    """
    inside: int
    outward: int
    found: bool = True

    @property
    def position(self):
        return self.inside + 0.5 * self.outward


def centre_code(lane, half, trim):
    """Threshold code above the trim whose level lies nearest 0 mV, the eye's vertical centre."""
    codes = np.arange(-TRIM_CODES - trim, TRIM_CODES - trim + 1)
    return int(codes[np.argmin(np.abs(error_threshold_mv(lane, half, trim, codes)))])


def threshold_edges(eye, lane, half, trim, ber=SCAN_BER):
    """Upper and lower edges of the contour at every offset, in threshold codes above the trim.

    A code is inside the upper edge when at most ber of the ones mismatch, and inside the lower
    edge when at most ber of the zeros do. The upper edge lies the way the level rises with the
    code, which a trim DAC of the wrong sign reverses. Also gives the fractional crossing codes.
    """
    check_ber(ber)
    codes = np.arange(-TRIM_CODES - trim, TRIM_CODES - trim + 1)
    levels = error_threshold_mv(lane, half, trim, codes)
    rising = 1 if levels[-1] > levels[0] else -1
    upper, lower, crossings = [], [], []
    for index in range(eye.offsets.size):
        ones, zeros, _ = eye.rates(index, levels)
        upper.append(lattice_edge(codes, ones <= ber, rising))
        lower.append(lattice_edge(codes, zeros <= ber, -rising))
        quantile = level_at(eye, index, ber)
        crossings.append((fractional_code(codes, levels, quantile),
                          fractional_code(codes, levels, -quantile)))
    return upper, lower, crossings


def phase_edges(eye, lane, half, trim, ber=SCAN_BER, code=0):
    """Left and right edges in scan offset codes at one threshold code, where at most ber of all
    bits mismatch, and the rate at each offset. Raises ValueError when no offset is inside."""
    check_ber(ber)
    level = float(error_threshold_mv(lane, half, trim, code))
    rates = np.array([eye.rates(index, level)[2] for index in range(eye.offsets.size)])
    order = np.argsort(eye.offsets)
    offsets, ordered = eye.offsets[order], rates[order]
    if np.any(np.diff(offsets) != 1):
        raise ValueError("phase edges need consecutive scan offsets")
    centre = int(np.argmin(ordered))
    if ordered[centre] > ber:
        raise ValueError(f"the eye is closed at {ber:g}: least rate {ordered[centre]:.3g}")
    inside = ordered <= ber
    left = right = centre
    while left > 0 and inside[left - 1]:
        left -= 1
    while right < offsets.size - 1 and inside[right + 1]:
        right += 1
    return (Edge(int(offsets[left]), -1, left > 0), Edge(int(offsets[right]), +1, right < offsets.size - 1),
            dict(zip(eye.offsets.tolist(), rates.tolist())))


def level_at(eye, index, ber):
    """Level below which ber of the ones fall, at offsets[index]."""
    return eye.level(index, ber)


def fractional_code(codes, levels, level):
    """Threshold code, between whole codes, whose level is level_mv.

    The levels are sorted first, so a trim DAC whose sign runs the wrong way still gives a code.
    """
    order = np.argsort(levels, kind="stable")
    return float(np.interp(level, np.asarray(levels)[order], np.asarray(codes)[order]))


def lattice_edge(codes, inside, outward):
    """Edge on whole codes: the last inside code before the rate passes the BER going outward.

    With no code inside, the edge is not found and lies half a code short of the range's inner end.
    """
    inside = np.asarray(inside, dtype=bool)
    if not inside.any():
        return Edge(int(codes[0] if outward > 0 else codes[-1]) - outward, outward, found=False)
    if outward > 0:
        last = int(np.flatnonzero(inside)[-1])
        return Edge(int(codes[last]), +1, last < codes.size - 1)
    first = int(np.flatnonzero(inside)[0])
    return Edge(int(codes[first]), -1, first > 0)


def check_ber(ber):
    if not 0 < ber < RATES[0]:
        raise ValueError(f"BER {ber!r} must lie between 0 and {RATES[0]:g}")


def worst_difference(measured, predicted):
    """Largest distance between measured and predicted edge positions, and its index."""
    measured = np.asarray([getattr(edge, "position", edge) for edge in measured], dtype=float)
    predicted = np.asarray([getattr(edge, "position", edge) for edge in predicted], dtype=float)
    if measured.shape != predicted.shape or measured.ndim != 1 or measured.size == 0:
        raise ValueError(f"{measured.size} measured edges against {predicted.size} predicted")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise ValueError("an edge position is not finite")
    distance = np.abs(measured - predicted)
    worst = int(np.argmax(distance))
    return float(distance[worst]), worst
