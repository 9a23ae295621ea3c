import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import buffer_deck as deck  # noqa: E402
import buffer_measure as measure  # noqa: E402
import stress_supply  # noqa: E402


def square(levels, period, points=4000, cycles=4):
    time = np.linspace(0, cycles * period, points * cycles, endpoint=False)
    high = (time % period) < period / 2
    return time, np.where(high, levels[0], levels[1])


def test_prbs7_period_and_runs():
    bits = measure.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    text = "".join(map(str, bits[:127] * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_rejects_zero_state():
    with pytest.raises(measure.MeasureError):
        measure.prbs7(10, state=0)


def test_fundamental_of_sine_and_square():
    time = np.linspace(0, 4e-9, 8001)
    sine = 0.25 * np.sin(2 * np.pi * 1e9 * time + 0.3)
    assert measure.fundamental(time, sine, 1e9, 0, 3) == pytest.approx(0.25, rel=1e-3)
    time, wave = square((0.3, -0.3), 1e-9)
    assert measure.fundamental(time, wave, 1e9, 0, 3) == pytest.approx(0.3 * 4 / math.pi, rel=2e-3)


def test_fundamental_ignores_other_frequency():
    time = np.linspace(0, 4e-9, 8001)
    wave = 0.1 * np.sin(2 * np.pi * 1e9 * time) + 0.5 * np.sin(2 * np.pi * 2e9 * time)
    assert measure.fundamental(time, wave, 1e9, 0, 3) == pytest.approx(0.1, rel=2e-3)


def test_fundamental_rejects_short_or_garbled_input():
    time = np.linspace(0, 2e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, np.zeros(101), 1e9, 0, 3)
    wave = np.zeros(101)
    wave[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, wave, 1e9, 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time[::-1], np.zeros(101), 1e9, 0, 1)


def test_swing_from_settled_levels_in_both_orders():
    period = 20e-9
    for levels in ((0.31, -0.29), (-0.29, 0.31)):
        time, wave = square(levels, period)
        edges = [k * period / 2 for k in range(7)]
        found = measure.settled_levels(time, wave, edges, 0.3)
        assert found[0] == pytest.approx(levels[0])
        assert found[1] == pytest.approx(levels[1])
        assert measure.swing(found) == pytest.approx(0.6)


def test_swing_needs_two_levels():
    with pytest.raises(measure.MeasureError):
        measure.swing([0.3])


def test_boost_sign_and_size():
    assert measure.boost_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.boost_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.boost_db(0.0, 1.0)


def test_compression_sign_and_size():
    assert measure.compression_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.compression_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.compression_db(1.0, -1.0)


def test_peak_takes_magnitude_within_window():
    time = np.linspace(0, 1, 11)
    wave = np.array([0, 0.2, -0.7, 0.1, 0.5, 0, 0, 0, 0.9, 0, 0])
    assert measure.peak(time, wave, 0, 0.5) == pytest.approx(0.7)
    assert measure.peak(time, wave, 0.35, 1) == pytest.approx(0.9)
    with pytest.raises(measure.MeasureError):
        measure.peak(time, wave, 0.5, 1.5)


def test_average_weights_time_not_samples():
    time = np.concatenate([np.linspace(0, 0.1, 1001), np.linspace(0.2, 1.0, 5)])
    value = np.where(time <= 0.1, 1.0, 3.0)
    assert measure.average(time, value, 0, 1) == pytest.approx(2.7, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.average(time, value, 0.5, 2.0)


def test_first_crossing():
    x = np.array([1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 3.0, 2.0])
    assert measure.first_crossing(x, y, 2.0) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(x, y, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(x, np.array([0.0, 2.0, 1.0, 4.0]), 3.0)


def test_pwl_levels_and_edges():
    text, stop = deck.pwl([(1, 1e-9), (0, 2e-9), (1, 1e-9)], edge=25e-12)
    values = [float(v) for v in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    assert stop == pytest.approx(4e-9)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((1e-9, 0.0))
    assert points[2] == pytest.approx((1.025e-9, -deck.SWING))
    assert points[3] == pytest.approx((3e-9, -deck.SWING))
    assert points[4] == pytest.approx((3.025e-9, 0.0))
    inverted, _ = deck.pwl(deck.invert([(1, 1e-9), (0, 2e-9)]))
    assert inverted.split()[1] == f"{-deck.SWING:.4f}"


def test_lv_pairs_and_worst():
    pairs = stress_supply.terminal_pairs(("XM", "d", "g", "0", "0"))
    assert set(pairs) == {("d", "g"), ("d", "0"), ("g", "0")}
    assert stress_supply.worst([[0.2, -1.4], [0.9, 0.1]]) == pytest.approx(1.4)
    assert stress_supply.worst([[0.9, 0.1], [0.2, -1.4]]) == pytest.approx(1.4)
    with pytest.raises(measure.MeasureError):
        stress_supply.worst([[np.nan, 0.1]])
    with pytest.raises(measure.MeasureError):
        stress_supply.worst([])
