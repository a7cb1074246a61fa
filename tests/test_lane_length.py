"""The lane run's length against the rows that it feeds."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches", ROOT / "logic" / "tb"):
    sys.path.insert(0, str(folder))

import lane  # noqa: E402
import lanedecks  # noqa: E402


def test_run_lasts_ten_words_past_the_power_on_pin():
    stop = lane.lane_stop_ps(lane.LANE_BITS)
    assert stop - lane.POR_RELEASE_PS >= 10 * 16 * lanedecks.UI_PS


def test_run_too_short_for_the_word_clock_fails():
    with pytest.raises(ValueError, match="word clock"):
        lane.lane_stop_ps(100)


def test_lane_deck_takes_the_lane_settings(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    stop = lane.lane_stop_ps(lane.LANE_BITS)
    deck = lanedecks.lane_deck(lanedecks.Codes(), "* driver", "* clocks", ROOT, lane.POR_RELEASE_PS, stop,
                               "lane.txt").splitlines()
    assert [line for line in deck if line.startswith("tran ")] == [f"tran {lanedecks.LANE_STEP_PS}p {stop * 1e-3:.3f}n"]
    assert f".options {lanedecks.LANE_OPTIONS}" in deck
    # the bounded transient operating point is set before the transient that it serves
    assert deck.index(lanedecks.LANE_OPTRAN) < next(i for i, line in enumerate(deck) if line.startswith("tran "))


def test_energy_by_block_splits_the_core():
    groups = {"bias": 0.3, "front": 0.0, "vga": 1.9, "dfe": 4.5, "slicer": 1.2, "trim": 0.2, "pi": 2.1,
              "clock": 1.5, "deser": 0.8, "div": 0.4}
    text = lane.energy_text(groups)
    assert "summers 3.90" in text
    assert "data slicers (estimated) 0.60" in text
    assert "VGA 1.90" in text and "divider 0.40" in text
    assert text.endswith("sum of the groups 12.90")


def test_energy_by_block_needs_every_group():
    with pytest.raises(KeyError):
        lane.energy_text({"bias": 0.3, "vga": 1.9})


def test_lane_deck_meters_every_supply_group(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    deck = lanedecks.lane_deck(lanedecks.Codes(), "* driver", "* clocks", ROOT, lane.POR_RELEASE_PS,
                               lane.lane_stop_ps(lane.LANE_BITS), "lane.txt")
    meters = [line.split() for line in deck.splitlines() if line.startswith("Vi_")]
    assert len(meters) == len(lanedecks.LANE_DOMAINS)
    assert all(meter[1].startswith("avdd_") and meter[2] == "avdd" for meter in meters)
    assert lanedecks.lane_pins()[-len(lanedecks.LANE_DOMAINS) - 1:-1] == [meter[1] for meter in meters]
