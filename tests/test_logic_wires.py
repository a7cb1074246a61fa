"""The logic bench's reading of the lane's wires and packing of the plant's decisions."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "logic" / "tb"))

from logicbench import FIELDS, Wires, pack_word, pi_code, thermometer, trim_code  # noqa: E402


def pi_wires(code):
    """Cells, si and sq of a PI code as the interface page gives them."""
    quadrant, within = divmod(code, 16)
    on_q = within if quadrant % 2 == 0 else 16 - within
    return (1 << on_q) - 1, int(quadrant in (1, 2)), int(quadrant in (2, 3))


def observed(**fields):
    value, shift = 0, 0
    for name, width in FIELDS:
        value |= (fields.get(name, 0) & ((1 << width) - 1)) << shift
        shift += width
    return value


def test_pi_code_round_trip():
    for code in range(64):
        assert pi_code(*pi_wires(code)) == code


def test_pi_quadrant_edges():
    # at 90, 180 and 270 degrees every cell sits on the one phase with weight
    assert pi_wires(16) == (0xFFFF, 1, 0)
    assert pi_wires(32) == (0, 1, 1)
    assert pi_wires(48) == (0xFFFF, 0, 1)
    # the sign of a phase with no cells on it does not move the code
    assert pi_code(0xFFFF, 0, 0) == 16
    assert pi_code(0, 0, 1) == 0


def test_pi_cells_with_a_gap_are_refused():
    assert pi_code(0b1011, 0, 0) is None


def test_thermometer():
    assert thermometer(0, 15) == 0
    assert thermometer(0x7FFF, 15) == 15
    assert thermometer(0b111, 15) == 3
    assert thermometer(0b101, 15) is None
    assert thermometer(0b110, 15) is None


def test_trim_sign_and_magnitude():
    assert trim_code(0b0000101) == 5
    assert trim_code(0b1000101) == -5
    assert trim_code(0b1111111) == -63
    assert trim_code(0b0111111) == 63


def test_wires_decode_codes():
    cells, si, sq = pi_wires(37)
    edge_cells, edge_si, edge_sq = pi_wires(53)
    error_cells, error_si, error_sq = pi_wires(33)
    value = observed(g=0x1FF, t1c=0x1F, t1s=1, t2c=0x3, t3c=0x1, ode=0b1000110, oro=0b0100000,
                     pdc=cells, pdsi=si, pdsq=sq, pec=edge_cells, pesi=edge_si, pesq=edge_sq,
                     prc=error_cells, prsi=error_si, prsq=error_sq, mute=1, rswap=0, step=6)
    wires = Wires.decode(value)
    assert wires.breaks == []
    assert (wires.gain, wires.taps, wires.pi_data, wires.step) == (9, (-5, 2, 1), 37, 6)
    codes, error_codes = wires.codes()
    assert codes.offsets[0] == -6 and error_codes == (0, 32)
    assert (codes.edge_offset, codes.scan_offset, codes.mute) == (16, -4, 1)


def test_wires_decode_flags_bubbles():
    wires = Wires.decode(observed(g=0b1011, pdc=0b1101))
    assert len(wires.breaks) == 2


def test_steps_between_words():
    before = Wires.decode(observed(g=0x7, t1c=0x3))
    assert Wires.decode(observed(g=0xF, t1c=0x1)).steps_from(before) == []
    jumps = Wires.decode(observed(g=0x3F, t1c=0x3, t1s=1)).steps_from(before)
    assert any("gain" in text for text in jumps) and any("sign" in text for text in jumps)


def test_pack_word_order():
    data = np.zeros(16, dtype=np.int8)
    data[0] = 1
    edge = np.ones(16, dtype=np.int8)
    error = np.zeros(16, dtype=np.int8)
    error[15] = 1
    assert pack_word({"data": data, "edge": edge, "error": error}) == 0x8000_FFFF_0001


@pytest.mark.parametrize("bad", [np.zeros(15, dtype=np.int8), np.full(16, 2, dtype=np.int8),
                                 np.full(16, -1, dtype=np.int8)])
def test_pack_word_refuses_garbled_bits(bad):
    good = np.zeros(16, dtype=np.int8)
    with pytest.raises(ValueError):
        pack_word({"data": bad, "edge": good, "error": good})
