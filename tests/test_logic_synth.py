"""rx_logic through Yosys for sky130hd: no latch, no inferred memory, no warning."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "logic"))

from synth import SynthesisError, synthesise  # noqa: E402

PLANTED = """
module latched(input logic enable, input logic [3:0] d, output logic [3:0] q);
    always_comb if (enable) q = d;
endmodule

module stored(input logic clk, input logic write, input logic [3:0] address,
              input logic [7:0] d, output logic [7:0] q);
    logic [7:0] memory [16];
    always_ff @(posedge clk) begin
        if (write) memory[address] <= d;
        q <= memory[address];
    end
endmodule
"""


def test_rx_logic_synthesises_clean(tmp_path):
    report = synthesise(tmp_path)
    assert report["latches"] == []
    assert report["memories"] == []
    assert report["warnings"] == []
    assert report["area_um2"] > 10000


@pytest.fixture
def planted(tmp_path):
    source = tmp_path / "planted.sv"
    source.write_text(PLANTED)
    return source


def test_latch_is_found(tmp_path, planted):
    report = synthesise(tmp_path / "latch", sources=[planted], top="latched")
    assert report["latches"]


def test_memory_is_found(tmp_path, planted):
    report = synthesise(tmp_path / "memory", sources=[planted], top="stored")
    assert report["memories"]


def test_broken_source_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(input logic a, output logic b);\n    assign b = ;\nendmodule\n")
    with pytest.raises(SynthesisError):
        synthesise(tmp_path / "broken", sources=[source], top="broken")
