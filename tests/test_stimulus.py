
import numpy as np
import pytest

from model import prbs, stimulus
from tests.spice import run_ngspice

UI = 625e-12


def rising_crossings(time, volts, level=0.0):
    above = volts > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def minimal_period(bits, period):
    factors = [d for d in range(1, period) if period % d == 0]
    return all(not np.array_equal(bits[:period - d], bits[d:period]) for d in factors)


# PRBS

def test_prbs7_first_bits_from_all_ones():
    # b[n] = b[n-7] ^ b[n-6] worked by hand from seven ones
    expected = "00000010000011000010100011110010"
    assert "".join(map(str, prbs.prbs7(32, 0x7F))) == expected


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x15, 0x40])
def test_prbs7_period_and_weight(seed):
    bits = prbs.prbs7(3 * 127, seed)
    assert bits.dtype == np.int8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64
    assert minimal_period(bits, 127)


def test_prbs15_period_and_weight():
    bits = prbs.prbs15(2 * 32767 + 5, 0x1234)
    assert np.array_equal(bits[:32767], bits[32767:65534])
    assert bits[:32767].sum() == 16384
    assert minimal_period(bits, 32767)


def test_prbs31_recurrence_and_start():
    bits = prbs.prbs31(100_000, 0x7FFFFFFF).astype(int)
    assert np.all(bits[31:] == bits[:-31] ^ bits[3:-28])
    assert bits[:28].sum() == 0
    assert list(bits[28:32]) == [1, 1, 1, 0]
    assert bits.mean() == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("generator, length", [(prbs.prbs7, 7), (prbs.prbs15, 15),
                                               (prbs.prbs31, 31)])
def test_seed_is_the_register_state(generator, length):
    # Continuing from the last `length` bits, newest in bit 0, gives the same stream.
    first = generator(200, 0b1011)
    state = sum(int(first[99 - i]) << i for i in range(length))
    assert np.array_equal(generator(100, state), first[100:])
    assert not np.array_equal(generator(100, 0b1011), generator(100, 0b1101))


@pytest.mark.parametrize("generator, bad", [
    (prbs.prbs7, 0), (prbs.prbs7, 128), (prbs.prbs15, 0), (prbs.prbs31, 0),
    (prbs.prbs31, 1 << 31), (prbs.prbs7, -1),
])
def test_bad_seed_fails(generator, bad):
    with pytest.raises(ValueError):
        generator(10, bad)


def test_bad_count_fails():
    with pytest.raises(ValueError):
        prbs.prbs7(-1)
    with pytest.raises(TypeError):
        prbs.prbs7(10.5)


# driver levels

def test_deemphasis_is_3p5_db():
    levels = stimulus.driver_levels([0, 1, 1, 1, 0, 0])
    transition, repeated = abs(levels[1]), abs(levels[2])
    assert 20 * np.log10(transition / repeated) == pytest.approx(3.5, abs=0.01)
    assert transition == pytest.approx(0.8, abs=1e-9)
    assert list(np.sign(levels)) == [-1, 1, 1, 1, -1, -1]
    assert levels[2] == levels[3]
    assert levels[4] == -levels[1]


def test_first_bit_follows_previous():
    assert stimulus.driver_levels([1, 1])[0] == pytest.approx(0.8 * 10 ** (-3.5 / 20))
    assert stimulus.driver_levels([1, 1], previous=0)[0] == pytest.approx(0.8)


@pytest.mark.parametrize("bits", [[], np.array([], dtype=int), [0, 2, 1], [[0, 1]]])
def test_bad_bits_fail(bits):
    with pytest.raises(ValueError):
        stimulus.driver_levels(bits)
    with pytest.raises(ValueError):
        stimulus.driver_lines(bits, 100, "a", "b")


def test_driver_writes_points_only_at_changes():
    bits = [1, 1, 1, 0, 0, 1, 0, 1, 1, 1]
    text = stimulus.driver_lines(bits, 100, "padp", "padn")
    source = text.split("Vdrvp")[1].split("Rdrvp")[0]
    values = source.replace("PWL(", " ").replace("+", " ").replace(")", " ").split()[2:]
    # The level changes entering bits 3 to 8 (bits 8 and 4 drop to the repeat level)
    # and holds across bits 1, 2 and 9, so one settled point and two a change.
    assert len(values) == 2 * (1 + 2 * 6)


def test_driver_into_matched_load(tmp_path):
    bits = [0, 1, 1, 1, 0, 1, 0, 0, 0, 1]
    t0 = 200
    deck = f"""driver check
{stimulus.driver_lines(bits, t0, "padp", "padn")}
Rp padp cm 50
Rn padn cm 50
Vcm cm 0 1.2
.control
set num_threads=1
tran 1p 7n
wrdata out.txt v(padp,padn) v(padp)
quit
.endc
.end
"""
    data = run_ngspice(deck, tmp_path, "out.txt")
    time, diff, line_p = data[:, 0], data[:, 1], data[:, 3]
    middle = [np.interp((t0 + (k + 0.5) * 625) * 1e-12, time, diff) for k in range(len(bits))]
    expected = stimulus.driver_levels(bits) / 2
    assert middle == pytest.approx(list(expected), abs=2e-3)
    assert abs(max(middle)) == pytest.approx(0.4, abs=2e-3)
    assert np.mean(line_p[time > 0.1e-9] * 2 - diff[time > 0.1e-9]) == pytest.approx(2.4, abs=0.05)

    # first rising edge is the boundary into bit 1
    crossing = rising_crossings(time, diff)[0]
    assert crossing == pytest.approx((t0 + 625) * 1e-12, abs=8e-12)
    start, stop = -0.4 * 10 ** (-3.5 / 20), 0.4
    window = (time > crossing - 60e-12) & (time < crossing + 60e-12)
    levels = [start + 0.2 * (stop - start), start + 0.8 * (stop - start)]
    edge = np.interp(levels, diff[window], time[window])
    assert edge[1] - edge[0] == pytest.approx(0.6 * 60e-12, abs=5e-12)


# clocks

def test_clocks_in_quadrature(tmp_path):
    text_i, cross_i = stimulus.clock_lines("ckip", "ckin", "ip", "in", 0, start_ps=100)
    text_q, cross_q = stimulus.clock_lines("ckqp", "ckqn", "qp", "qn", 90, start_ps=100)
    assert cross_q - cross_i == pytest.approx(312.5e-12)
    deck = f"""clock check
{text_i}
{text_q}
Cip ip 0 1f
Cin in 0 1f
Cqp qp 0 1f
Cqn qn 0 1f
.control
set num_threads=1
tran 1p 4n
wrdata out.txt v(ip,in) v(qp,qn) v(ip)
quit
.endc
.end
"""
    data = run_ngspice(deck, tmp_path, "out.txt")
    time, clock_i, clock_q, line_i = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    rising_i = rising_crossings(time, clock_i)
    rising_q = rising_crossings(time, clock_q)
    assert rising_i[0] == pytest.approx(cross_i, abs=1e-12)
    assert rising_q[0] == pytest.approx(cross_q, abs=1e-12)
    assert np.diff(rising_i) == pytest.approx(1.25e-9, abs=1e-12)
    assert line_i.min() == pytest.approx(1.0, abs=1e-3)
    assert line_i.max() == pytest.approx(1.5, abs=1e-3)
    falling = rising_crossings(time, -clock_i)
    assert falling[0] - rising_i[0] == pytest.approx(625e-12, abs=1e-12)


def test_clocks_from_their_midpoint(tmp_path):
    text_i, cross_i = stimulus.clock_lines("ckip", "ckin", "ip", "in", 0, midpoint_start=True)
    text_q, cross_q = stimulus.clock_lines("ckqp", "ckqn", "qp", "qn", 90, midpoint_start=True)
    _, plain_q = stimulus.clock_lines("ckqp", "ckqn", "qp", "qn", 90)
    assert cross_q == plain_q
    deck = f"""clock check
{text_i}
{text_q}
Cip ip 0 1f
Cin in 0 1f
Cqp qp 0 1f
Cqn qn 0 1f
.control
set num_threads=1
tran 1p 4n
wrdata out.txt v(ip,in) v(qp,qn) v(qp)
quit
.endc
.end
"""
    data = run_ngspice(deck, tmp_path, "out.txt")
    time, clock_i, clock_q, line_q = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    assert line_q[0] == pytest.approx(1.25, abs=1e-6)
    assert np.max(np.abs(clock_q[time < cross_q - 1e-12])) < 1e-6
    rising_i = rising_crossings(time, clock_i, 0.25)
    rising_q = rising_crossings(time, clock_q, 0.25)
    # the first edge is half an edge; every later one is a whole edge on the usual grid
    assert rising_q[1:] - rising_i[1:len(rising_q)] == pytest.approx(312.5e-12, abs=1e-12)
    assert np.diff(rising_q)[1:] == pytest.approx(1.25e-9, abs=1e-12)
    falling = rising_crossings(time, -clock_q)
    assert falling[0] - cross_q == pytest.approx(625e-12, abs=1e-12)
