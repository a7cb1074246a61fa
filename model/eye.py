"""Statistical eye from pulse-response cursors with Gaussian noise and sampling jitter."""
from dataclasses import dataclass

import numpy as np

from model.measure import open_span

UI_PS = 625.0


@dataclass
class StatisticalEye:
    """Vertical opening in mV against sampling phase, one curve per BER."""
    phases_ps: np.ndarray
    opening_mv: dict

    def best_phase_ps(self, ber):
        return float(self.phases_ps[np.argmax(self.opening_mv[ber])])

    def width_ui(self, ber, ui_ps=UI_PS):
        opening = self.opening_mv[ber]
        return float(open_span(self.phases_ps, opening, int(np.argmax(opening)), ui_ps))


def pulse_cursors(t_ps, pulse_mv, cursor_ps, taps_mv=(0.0, 0.0, 0.0), span=(-4, 40), ui_ps=UI_PS):
    """Cursor function for statistical_eye: pulse samples at phase + m UI, taps 1..3 subtracted."""
    if span[0] > -1 or span[1] < len(taps_mv):
        raise ValueError(f"span {span} must reach from -1 to the last tap")
    offsets = np.arange(span[0], span[1] + 1)
    feedback = np.zeros(offsets.size)
    feedback[np.searchsorted(offsets, 1):][:len(taps_mv)] = taps_mv
    zero = np.searchsorted(offsets, 0)

    def cursors(phases_ps):
        times = cursor_ps + np.asarray(phases_ps)[:, None] + offsets * ui_ps
        samples = np.interp(times, t_ps, pulse_mv, left=0.0, right=0.0) - feedback
        return samples[:, zero], np.delete(samples, zero, axis=1)

    return cursors


def quantised_taps(post_cursors_mv, weight_mv):
    """Codes (-15..15) whose tap weights come nearest to post-cursors 1..3."""
    weight_mv = np.asarray(weight_mv)
    return [int(np.argmin(np.abs(weight_mv[k] - h))) - (weight_mv.shape[1] // 2)
            for k, h in enumerate(post_cursors_mv)]


def ones_cdf(main_mv, isi_mv, noise_mv, lowest_mv, bins, bin_mv):
    """P(sample <= upper bin edge) for a sent one, per phase, on bins starting at lowest_mv.

    The sample is main + sum_j isi_j * s_j + noise with s_j = +-1 equally likely, whose
    characteristic function is exp(j w main) * prod_j cos(w isi_j) * exp(-(w sigma)^2 / 2).
    """
    omega = 2 * np.pi * np.fft.rfftfreq(bins, bin_mv)
    isi_mv = np.asarray(isi_mv)
    cdf = np.empty((len(main_mv), bins))
    for rows in np.array_split(np.arange(len(main_mv)), max(1, len(main_mv) // 128)):
        spectrum = np.exp(-1j * np.outer(main_mv[rows] - lowest_mv[rows], omega)
                          - 0.5 * (noise_mv * omega) ** 2)
        for column in isi_mv[rows].T:
            spectrum *= np.cos(np.outer(column, omega))
        # clipping each bin at zero would pile the FFT's rounding noise up into the tail, so only
        # the running sum is clipped
        pmf = np.fft.irfft(spectrum, bins, axis=1)
        cdf[rows] = np.cumsum(pmf, axis=1) / np.sum(pmf, axis=1, keepdims=True)
    return np.clip(cdf, 0.0, 1.0)


def statistical_eye(cursors, phases_ps, noise_mv=1.0, jitter_ps=10.0, bers=(1e-12, 1e-15), step_ps=1.0,
                    small_mv=None):
    """Opening at each BER against phase. cursors(phases) gives the main cursor and the other
    cursors (residual ISI after the DFE) in mV.

    Jitter is applied by averaging the sample distribution over the Gaussian spread of the sampling
    instant, which is the local-slope conversion without linearising the pulse. Ones and zeros are
    mirror images, so the opening is twice the BER quantile of the ones about a threshold of 0.

    Cursors smaller than small_mv (an eighth of the noise unless given) join the noise as a Gaussian
    of their summed power. A sum of independent +-a terms has tails below that Gaussian's (Hoeffding's
    bound), so this only lowers the opening, and it keeps the long channel tail and the aggressor's
    many small cursors from costing a factor per cursor.
    """
    if noise_mv <= 0:
        raise ValueError("the statistical eye needs noise_mv > 0")
    phases = np.asarray(phases_ps, dtype=float)
    if jitter_ps > 0:
        step = min(step_ps, jitter_ps / 4)
        reach = int(np.ceil(9 * jitter_ps / step))
        fine = np.arange(phases.min() - reach * step, phases.max() + (reach + 0.5) * step, step)
    else:
        reach, fine = 0, phases
    main, isi = cursors(fine)
    isi = np.asarray(isi, dtype=float).reshape(fine.size, -1)
    small_mv = noise_mv / 8 if small_mv is None else small_mv
    small = np.max(np.abs(isi), axis=0) < small_mv
    if np.any(small):
        noise_mv = float(np.sqrt(noise_mv ** 2 + np.max(np.sum(isi[:, small] ** 2, axis=1))))
        isi = isi[:, ~small]

    # each phase gets its own short grid, because rounding noise summed over a long empty stretch
    # below the distribution would swamp a 1e-15 tail; the grids share one lattice
    bin_mv = noise_mv / 4
    spread = np.sum(np.abs(isi), axis=1)
    start = np.floor((main - spread - 12 * noise_mv) / bin_mv).astype(int)
    bins = int(2 ** np.ceil(np.log2(np.max(2 * spread + 24 * noise_mv) / bin_mv + 2)))
    local = ones_cdf(main, isi, noise_mv, start * bin_mv, bins, bin_mv)
    offset = start - start.min()
    cdf = np.ones((fine.size, offset.max() + bins))
    for row, shift in enumerate(offset):
        cdf[row, :shift] = 0.0
        cdf[row, shift:shift + bins] = local[row]
    upper_edges = (start.min() + np.arange(cdf.shape[1]) + 0.5) * bin_mv

    if reach:
        weights = np.exp(-0.5 * ((fine[None, :] - phases[:, None]) / jitter_ps) ** 2)
        weights[np.abs(fine[None, :] - phases[:, None]) > 9 * jitter_ps] = 0.0
        cdf = (weights / weights.sum(axis=1, keepdims=True)) @ cdf

    openings = {}
    rows = np.arange(phases.size)
    for ber in bers:
        above = np.argmax(cdf >= ber, axis=1)
        if np.any(above == 0):
            raise ValueError(f"BER {ber:g} lies below the voltage grid")
        low = np.log(np.maximum(cdf[rows, above - 1], 1e-300))
        high = np.log(cdf[rows, above])
        fraction = np.clip((np.log(ber) - low) / (high - low), 0.0, 1.0)
        openings[ber] = 2 * (upper_edges[above - 1] + fraction * bin_mv)
    return StatisticalEye(phases, openings)
