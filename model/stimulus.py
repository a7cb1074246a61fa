"""Bench sources as SPICE text: the far-end data driver and the quadrature clocks."""

import numpy as np

UI_PS = 625.0
SWING_VPPD = 0.8          # transition bit into a matched 100 ohm load
DEEMPHASIS_DB = 3.5
EDGE_PS = 60.0            # 0 to 100 %
COMMON_MODE_V = 1.2
SOURCE_OHM = 50.0
PAD_F = 200e-15

CLOCK_HZ = 800e6
CLOCK_EDGE_PS = 100.0
CLOCK_LOW_V = 1.0
CLOCK_HIGH_V = 1.5


def deemphasis_taps(deemphasis_db=DEEMPHASIS_DB):
    """Main and post taps of the driver, scaled so a transition bit has weight 1."""
    ratio = 10 ** (-deemphasis_db / 20)
    return (1 + ratio) / 2, -(1 - ratio) / 2


def driver_levels(bits, previous=None, swing_vppd=SWING_VPPD, deemphasis_db=DEEMPHASIS_DB):
    """Open-circuit differential source level of each UI, in volts.

    A transition bit sits at +-swing_vppd (twice the matched-load amplitude) and a
    repeated bit 3.5 dB lower. `previous` is the bit sent before the first one, by
    default the first bit itself, so the line starts settled.
    """
    symbols, before = _symbols(bits, previous)
    earlier = np.concatenate(([before], symbols[:-1]))
    main, post = deemphasis_taps(deemphasis_db)
    return swing_vppd * (main * symbols + post * earlier)


def driver_lines(bits, t0_ps, node_p, node_n, name="drv", ui_ps=UI_PS, edge_ps=EDGE_PS,
                 common_mode_v=COMMON_MODE_V, previous=None, swing_vppd=SWING_VPPD,
                 deemphasis_db=DEEMPHASIS_DB):
    """SPICE text of the data driver: a PWL source behind 50 ohm with 200 fF per side.

    Bit k occupies t0 + k UI to t0 + (k+1) UI, and each edge is a linear ramp of
    edge_ps centred on the UI boundary. Before t0 the line holds the settled level
    of `previous`. Points are written only where the level changes.
    """
    levels = driver_levels(bits, previous, swing_vppd, deemphasis_db)
    if t0_ps < edge_ps / 2:
        raise ValueError("t0_ps must leave room for half an edge")
    _, before = _symbols(bits, previous)
    main, post = deemphasis_taps(deemphasis_db)
    start = swing_vppd * (main * before + post * before)

    times, values = [0.0], [start]
    level = start
    for k, new in enumerate(levels):
        if new != level:
            boundary = t0_ps + k * ui_ps
            times += [boundary - edge_ps / 2, boundary + edge_ps / 2]
            values += [level, new]
            level = new

    text = [f"* data driver {name}: {swing_vppd * 1e3:.0f} mVppd, {deemphasis_db} dB "
            f"de-emphasis, {len(levels)} bits from {t0_ps:g} ps"]
    for side, node, sign in (("p", node_p, 1), ("n", node_n, -1)):
        source = f"{name}_{side}src"
        points = [f"{_ps(t)} {common_mode_v + sign * v / 2:.6f}" for t, v in zip(times, values)]
        text.append(f"V{name}{side} {source} 0 PWL(")
        for i in range(0, len(points), 6):
            text.append("+ " + " ".join(points[i:i + 6]))
        text.append("+ )")
        text.append(f"R{name}{side} {source} {node} {SOURCE_OHM:g}")
        text.append(f"C{name}{side} {node} 0 {PAD_F * 1e15:g}f")
    return "\n".join(text) + "\n"


def clock_lines(name_p, name_n, node_p, node_n, phase_deg, freq_hz=CLOCK_HZ, start_ps=0.0,
                edge_ps=CLOCK_EDGE_PS, low_v=CLOCK_LOW_V, high_v=CLOCK_HIGH_V, midpoint_start=False):
    """SPICE text of one differential bench clock from 50 ohm sources.

    Each line swings low_v to high_v with linear edges of edge_ps. The clock lags
    a clock of phase 0 by phase_deg. Returns the text and the time in seconds of
    the first rising zero crossing of V(node_p) - V(node_n).

    With midpoint_start both lines sit at the middle of the swing until that first
    crossing and then run as usual, so the circuit starts from its balanced operating
    point and AC-coupled stages behind it need no long settling.
    """
    if freq_hz <= 0 or edge_ps <= 0:
        raise ValueError("frequency and edge must be positive")
    period_ps = 1e12 / freq_hz
    if 2 * edge_ps >= period_ps:
        raise ValueError("edges leave no flat top")
    delay_ps = start_ps + (phase_deg % 360) / 360 * period_ps
    width_ps = period_ps / 2 - edge_ps   # 50 % duty at the mid-swing crossings
    crossing_ps = delay_ps + edge_ps / 2
    timing = f"{_ps(delay_ps)} {_ps(edge_ps)} {_ps(edge_ps)} {_ps(width_ps)} {_ps(period_ps)}"
    text = [f"* clock {name_p}/{name_n}: {freq_hz / 1e6:g} MHz, {phase_deg:g} degrees"]
    for name, node, first, second in ((name_p, node_p, low_v, high_v),
                                      (name_n, node_n, high_v, low_v)):
        if midpoint_start:
            top = crossing_ps + edge_ps / 2
            points = [(0.0, (low_v + high_v) / 2), (crossing_ps, (low_v + high_v) / 2), (top, second),
                      (top + width_ps, second), (top + width_ps + edge_ps, first),
                      (top + 2 * width_ps + edge_ps, first), (top + period_ps, second)]
            if crossing_ps == 0:
                points.pop(0)
            shape = " ".join(f"{_ps(t)} {v:g}" for t, v in points)
            text.append(f"V{name} {name}_src 0 PWL({shape}) r={_ps(top)}")
        else:
            text.append(f"V{name} {name}_src 0 PULSE({first:g} {second:g} {timing})")
        text.append(f"R{name} {name}_src {node} {SOURCE_OHM:g}")
    return "\n".join(text) + "\n", crossing_ps * 1e-12


def _symbols(bits, previous):
    symbols = 2.0 * _bits(bits) - 1
    before = symbols[0] if previous is None else 2.0 * _bits([previous])[0] - 1
    return symbols, before


def _bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must be 0 or 1")
    return array.astype(float)


def _ps(value_ps):
    return f"{value_ps:.4f}".rstrip("0").rstrip(".") + "p"
