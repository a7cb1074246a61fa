"""Measurements shared by the lane bench and the model: eyes, bit alignment, energy and ngspice output."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UI_PS = 625.0


@dataclass
class EyeMeasure:
    """Vertical eye of one waveform against its own clock edges."""
    phases_ps: np.ndarray
    opening_mv: np.ndarray
    height_mv: float
    width_ui: float


def _finite_array(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _bits_array(name, values):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return bits.astype(np.int8)


def open_span(phases, opening, centre_index, unit):
    """Contiguous span around phases[centre_index] where opening > 0, with linear crossings."""
    if opening[centre_index] <= 0:
        return 0.0

    def crossing(step):
        i = centre_index
        while 0 <= i + step < len(phases) and opening[i + step] > 0:
            i += step
        j = i + step
        if not 0 <= j < len(phases):
            raise ValueError("eye still open at the end of the phase grid; widen the phases")
        fraction = opening[i] / (opening[i] - opening[j])
        return phases[i] + fraction * (phases[j] - phases[i])

    return (crossing(+1) - crossing(-1)) / unit


def eye_at_clock(t_ps, v_mv, clock_edges_ps, bits, aperture_ps, phases_ps, ui_ps=UI_PS):
    """Eye of v sampled at each clock edge + aperture + phase, for the bit each edge decides.

    The opening at a phase is the lowest one minus the highest zero. The height is the opening at
    zero offset and the width is the open span around zero offset, in UI.
    """
    t = _finite_array("t_ps", t_ps)
    v = _finite_array("v_mv", v_mv)
    edges = _finite_array("clock_edges_ps", clock_edges_ps)
    phases = _finite_array("phases_ps", phases_ps)
    bits = _bits_array("bits", bits)
    if t.size != v.size:
        raise ValueError(f"t_ps has {t.size} points but v_mv has {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t_ps must increase")
    if edges.size != bits.size:
        raise ValueError(f"{edges.size} clock edges but {bits.size} bits")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("phases_ps must increase")
    zero = np.flatnonzero(np.isclose(phases, 0.0, atol=1e-9))
    if zero.size != 1:
        raise ValueError("phases_ps must contain 0")
    if bits.min() == bits.max():
        raise ValueError("bits must contain both ones and zeros")

    instants = edges[None, :] + aperture_ps + phases[:, None]
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError(f"sampling instants {instants.min():.1f} to {instants.max():.1f} ps "
                         f"fall outside the waveform ({t[0]:.1f} to {t[-1]:.1f} ps)")
    samples = np.interp(instants, t, v)
    opening = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)
    centre = int(zero[0])
    return EyeMeasure(phases, opening, float(opening[centre]),
                      float(open_span(phases, opening, centre, ui_ps)))


def worse_eye(first, second):
    """The worse of two halves: lower height, narrower width and lower opening at each phase."""
    if not np.array_equal(first.phases_ps, second.phases_ps):
        raise ValueError("the two eyes were measured on different phase grids")
    return EyeMeasure(first.phases_ps, np.minimum(first.opening_mv, second.opening_mv),
                      min(first.height_mv, second.height_mv), min(first.width_ui, second.width_ui))


@dataclass
class Alignment:
    offset: int
    bits: int
    errors: int


def align_and_compare(sent_bits, received_bits, min_bits=127):
    """Find received[j] = sent[j + offset] with the fewest errors over at least min_bits.

    The best offset must have less than half the error rate of the next distinct alignment,
    otherwise the streams are not related and ValueError is raised.
    """
    sent = _bits_array("sent_bits", sent_bits)
    received = _bits_array("received_bits", received_bits)
    candidates = []
    for offset in range(-received.size + 1, sent.size):
        first = max(0, -offset)
        last = min(received.size, sent.size - offset)
        if last - first < min_bits:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first + offset:last + offset]))
        candidates.append((errors / (last - first), offset, last - first, errors))
    if not candidates:
        raise ValueError(f"no alignment overlaps {min_bits} bits "
                         f"(sent {sent.size}, received {received.size})")
    candidates.sort()
    best_rate, best_offset, best_bits, best_errors = candidates[0]

    # an offset that shows the receiver the same sent bits (a repeated pattern) is the same alignment
    def same_alignment(offset):
        first = max(0, -best_offset, -offset)
        last = min(received.size, sent.size - best_offset, sent.size - offset)
        return np.array_equal(sent[first + best_offset:last + best_offset],
                              sent[first + offset:last + offset])

    rivals = [c for c in candidates[1:] if not same_alignment(c[1])]
    if rivals and not best_rate < 0.5 * rivals[0][0]:
        raise ValueError(f"no clear alignment: best offset {best_offset} has {best_errors} errors "
                         f"in {best_bits}, next offset {rivals[0][1]} has {rivals[0][3]} "
                         f"in {rivals[0][2]}")
    return Alignment(best_offset, best_bits, best_errors)


def bytes_to_stream(bytes_list):
    """Bytes whose bit k is q[k], q0 earliest, into one bit stream."""
    values = np.asarray(bytes_list)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("bytes_list must be a non-empty sequence of bytes")
    if not np.issubdtype(values.dtype, np.integer) or values.min() < 0 or values.max() > 255:
        raise ValueError("every byte must be an integer from 0 to 255")
    return ((values[:, None] >> np.arange(8)) & 1).astype(np.int8).ravel()


def place_words(data, edge, error, first_bit, loads):
    """Pack per-bit decisions into deserialiser bytes, 8 bits a load starting at bit first_bit.

    data[n] and error[n] belong to bit n, edge[n] to the transition between bits n - 1 and n.
    """
    streams = {"data": data, "edge": edge, "error": error}
    last = first_bit + 8 * loads
    if first_bit < 0 or loads < 1:
        raise ValueError("first_bit must be >= 0 and loads >= 1")
    placed = {}
    for name, values in streams.items():
        bits = _bits_array(name, values)
        if bits.size < last:
            raise ValueError(f"{name} has {bits.size} bits, {last} needed")
        chunk = bits[first_bit:last].reshape(loads, 8).astype(np.int64)
        placed[name] = (chunk << np.arange(8)).sum(axis=1)
    return placed


def energy_pj_per_bit(t_s, i_supply_a, vdd_v, bit_rate, window):
    """Mean supply power over a whole number of bits in window (t_start, t_stop), per bit, in pJ.

    i_supply_a is ngspice's branch current of the supply source, which flows into its positive
    terminal, so a supply that delivers power shows a negative current.
    """
    t = _finite_array("t_s", t_s)
    current = _finite_array("i_supply_a", i_supply_a)
    vdd = np.broadcast_to(np.asarray(vdd_v, dtype=float), t.shape)
    if current.size != t.size:
        raise ValueError(f"t_s has {t.size} points but i_supply_a has {current.size}")
    if not np.all(np.isfinite(vdd)):
        raise ValueError("vdd_v contains NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t_s must increase")
    start, stop = window
    if start < t[0] or stop > t[-1] or stop <= start:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the run ({t[0]:g} to {t[-1]:g} s)")
    bits = (stop - start) * bit_rate
    if round(bits) < 1 or abs(bits - round(bits)) > 1e-6:
        raise ValueError(f"window holds {bits:.6f} bits, not a whole number")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    power = -np.interp(times, t, vdd * current)
    mean_power = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times)) / (stop - start)
    if mean_power <= 0:
        raise ValueError(f"mean supply power is {mean_power:g} W; the supply must deliver power "
                         "(pass ngspice's i(vsource), negative when delivering)")
    return mean_power / bit_rate * 1e12


def read_wrdata(path, columns, complex_values=False):
    """Read ngspice wrdata output, one scale column before each vector (two real columns per vector,
    three for complex). Returns the scale and a dict of the named vectors."""
    path = Path(path)
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is truncated (no newline at the end)")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    width = 3 if complex_values else 2
    expected = width * len(columns)

    try:
        float(lines[0][0])
    except ValueError:
        header = lines.pop(0)
        if len(header) != expected:
            raise ValueError(f"{path}: header has {len(header)} names, {expected} expected")
    if not lines:
        raise ValueError(f"{path}: header but no data")

    for number, fields in enumerate(lines, start=1):
        if len(fields) != expected:
            raise ValueError(f"{path}: data line {number} has {len(fields)} columns, {expected} expected")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]) + 1
        raise ValueError(f"{path}: NaN or infinite value on data line {row}")

    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: scale column does not increase")
    vectors = {}
    for index, name in enumerate(columns):
        block = table[:, width * index:width * (index + 1)]
        if not np.array_equal(block[:, 0], scale):
            raise ValueError(f"{path}: scale of {name} differs from the first")
        vectors[name] = block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1]
    return scale, vectors


def crossings(t, v, level, rising=True):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    t = _finite_array("t", t)
    v = _finite_array("v", v)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but v has {v.size}")
    above = v > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def logic_at(t, v, times, threshold):
    """Logic level of v at each time (1 above threshold)."""
    t = _finite_array("t", t)
    times = _finite_array("times", times)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sampling times fall outside the waveform")
    return (np.interp(times, t, _finite_array("v", v)) > threshold).astype(np.int8)


def merge_halves(even_times, even_bits, odd_times, odd_bits):
    """The two halves' decisions in time order, which must alternate between halves."""
    times = np.concatenate((_finite_array("even_times", even_times), _finite_array("odd_times", odd_times)))
    bits = np.concatenate((_bits_array("even_bits", even_bits), _bits_array("odd_bits", odd_bits)))
    half = np.concatenate((np.zeros(len(even_times), int), np.ones(len(odd_times), int)))
    if times.size != bits.size:
        raise ValueError("each decision needs its time")
    order = np.argsort(times, kind="stable")
    if np.any(np.diff(half[order]) == 0):
        raise ValueError("the two halves' decisions do not alternate")
    return times[order], bits[order], half[order]


def edge_stream(data_times, edge_times, edge_bits):
    """Edge decision n taken between data samples n - 1 and n; -1 where none lies between them."""
    data_times = _finite_array("data_times", data_times)
    edge_times = _finite_array("edge_times", edge_times)
    edge_bits = _bits_array("edge_bits", edge_bits)
    stream = np.full(data_times.size, -1, dtype=np.int8)
    slot = np.searchsorted(data_times, edge_times)
    valid = (slot > 0) & (slot < data_times.size)
    stream[slot[valid]] = edge_bits[valid]
    return stream


def word_mismatches(data, edge, error, first_bit, data_bytes, edge_bytes, error_bytes):
    """Bits of the deserialised bytes that differ from the slicers' own decisions in the word format.

    data, edge and error are per-bit decisions (edge[n] between bits n - 1 and n), and load 0 of each
    byte stream starts at bit first_bit. Returns the count over all three bytes of every load.
    """
    loads = len(data_bytes)
    if not loads == len(edge_bytes) == len(error_bytes):
        raise ValueError("the three byte streams differ in length")
    placed = place_words(np.clip(data, 0, 1), np.clip(edge, 0, 1), np.clip(error, 0, 1), first_bit, loads)
    if np.any(np.asarray(edge)[first_bit:first_bit + 8 * loads] < 0):
        raise ValueError("an edge decision is missing inside the compared loads")
    count = 0
    for name, measured in (("data", data_bytes), ("edge", edge_bytes), ("error", error_bytes)):
        difference = np.bitwise_xor(placed[name], np.asarray(measured, dtype=np.int64))
        count += int(sum(bin(int(value)).count("1") for value in difference))
    return count
