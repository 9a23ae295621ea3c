"""Pattern and windows of the stage 4 stress bench."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import buffer_deck as deck  # noqa: E402
import buffer_measure as measure  # noqa: E402
import stress_stage4  # noqa: E402


def test_pattern_marks_follow_the_intervals():
    intervals, marks = stress_stage4.pattern()
    total = sum(duration for _, duration in intervals)
    assert marks["stop"] == pytest.approx(total, rel=1e-12)
    assert marks["runs"] == 0
    assert marks["fast"] == pytest.approx(10.2e-9)
    assert marks["prbs"] == pytest.approx(14.2e-9)
    assert marks["slow"] == pytest.approx(26.9e-9)
    assert marks["end"] == pytest.approx(56.9e-9)
    assert marks["stop"] == pytest.approx(57.9e-9)


def test_slow_windows_lie_inside_a_run_that_stops_short():
    intervals, marks = stress_stage4.pattern()
    edges = stress_stage4.slow_edges(marks)
    assert len(edges) == stress_stage4.SLOW_BITS + 1
    assert edges[-1] == pytest.approx(marks["end"])

    # the run's last point a rounding step short of the stop time, as ngspice leaves it
    time = np.linspace(0, marks["stop"] * (1 - 1e-9), 200001)
    points, _ = deck.pwl(intervals, edge=1e-12)
    values = np.array(points.split(), dtype=float)
    wave = np.interp(time, values[0::2], values[1::2])
    levels = measure.settled_levels(time, wave, edges, 0.3)
    assert levels == pytest.approx([0.0, -deck.SWING, 0.0], abs=1e-9)
    assert measure.level_drift(time, wave, edges[1:], 0.3) == pytest.approx(0.0, abs=1e-9)
    amplitude = measure.fundamental(time, wave, 1 / (2 * stress_stage4.SLOW_BIT),
                                    marks["slow"] + stress_stage4.SLOW_BIT, (stress_stage4.SLOW_BITS - 1) // 2)
    assert amplitude == pytest.approx(deck.SWING / 2 * 4 / np.pi, rel=1e-2)


def test_last_slow_bit_is_held_into_the_end():
    intervals, marks = stress_stage4.pattern()
    assert intervals[-1] == (intervals[-2][0], stress_stage4.HOLD)
    assert intervals[-2] == (1, stress_stage4.SLOW_BIT)


def test_slow_edges_refuse_a_run_that_ends_on_the_last_edge():
    _, marks = stress_stage4.pattern()
    marks = dict(marks, stop=marks["end"])
    with pytest.raises(measure.MeasureError):
        stress_stage4.slow_edges(marks)
    _, marks = stress_stage4.pattern()
    marks = dict(marks, end=marks["end"] - stress_stage4.SLOW_BIT)
    with pytest.raises(measure.MeasureError):
        stress_stage4.slow_edges(marks)


def test_conditions_come_from_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    monkeypatch.setenv("SIGNOFF_VCC", "2.375")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    assert stress_stage4.conditions() == (100.0, 2.375, 1.14)


@pytest.mark.parametrize("value", [None, "", "hot"])
def test_conditions_refuse_a_missing_or_garbled_value(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.26")
    if value is None:
        monkeypatch.delenv("SIGNOFF_VCC", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VCC", value)
    with pytest.raises(measure.MeasureError):
        stress_stage4.conditions()
