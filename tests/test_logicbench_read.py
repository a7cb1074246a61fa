"""The logic bench's reading of a vector from the simulator."""
import sys
from pathlib import Path

import pytest
from cocotb.types import LogicArray

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "logic" / "tb"))

from logicbench import resolved  # noqa: E402


@pytest.mark.parametrize("text, value", [("0101", 5), ("1000", 8), ("0000", 0), ("H0L1", 9),
                                         ("1" * 165, (1 << 165) - 1)])
def test_resolved_values(text, value):
    assert resolved(LogicArray(text)) == value


@pytest.mark.parametrize("text", ["01X0", "z000", "000U", "W111", "-000"])
def test_unknown_or_floating_bits_give_none(text):
    assert resolved(LogicArray(text)) is None
