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
