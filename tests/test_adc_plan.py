"""The adc bench's run plan: the staircase-only run, and its parameter's parsing."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import adc  # noqa: E402
from converter import BenchError  # noqa: E402


def test_stair_only_holds_the_release_then_the_staircase():
    levels, spans = adc.plan(False, stair_only=True)
    assert list(spans) == ["release", "stair"]
    assert spans["release"] == list(range(adc.FIRST))
    assert spans["stair"] == list(range(adc.FIRST, adc.FIRST + 64))
    assert len(levels) == adc.FIRST + 64
    assert levels[adc.FIRST] < levels[-1]


def test_stair_only_drops_the_over_range_levels_at_typical():
    _, whole = adc.plan(True)
    _, stair = adc.plan(True, stair_only=True)
    assert "over" in whole and "over" not in stair
    assert len(whole["stair"]) == len(stair["stair"]) == 64


def test_whole_run_keeps_steps_and_carries_before_the_staircase():
    _, spans = adc.plan(False)
    assert list(spans) == ["release", "steps", "carries", "stair"]
    assert max(spans["carries"]) < min(spans["stair"])


@pytest.mark.parametrize("value, expected", [(None, False), ("0", False), ("1", True), ("1.0", True)])
def test_stair_only_flag(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("SIGNOFF_STAIR_ONLY", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_STAIR_ONLY", value)
    assert adc.stair_only_flag() is expected


@pytest.mark.parametrize("value", ["yes", "2", "", "0.5"])
def test_stair_only_flag_refuses_other_values(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_STAIR_ONLY", value)
    with pytest.raises(BenchError):
        adc.stair_only_flag()
