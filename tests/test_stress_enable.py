"""Measurements of the bias enable stress bench."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stress_enable  # noqa: E402

TIME = np.linspace(0, 1e-9, 101)


def test_terminal_voltage_known_ramp():
    nodes = {"d": np.linspace(0, 1.4, 101), "g": np.full(101, 0.2)}
    volts, name = stress_enable.largest_terminal_voltage(TIME, nodes, [("m1", "d", "g", "0", "0")])
    assert volts == pytest.approx(1.4)
    assert name == "m1"


def test_terminal_voltage_counts_negative_swings():
    nodes = {"d": np.full(101, 0.1), "s": np.linspace(0, -0.7, 101)}
    volts, _ = stress_enable.largest_terminal_voltage(TIME, nodes, [("m1", "d", "vss", "s", "0")])
    assert volts == pytest.approx(0.8)


@pytest.mark.parametrize("order", [1, -1])
def test_terminal_voltage_picks_worst_in_either_order(order):
    nodes = {"a": np.full(101, 0.6), "b": np.full(101, 1.3)}
    devices = [("low", "a", "a", "0", "0"), ("high", "b", "a", "0", "0")][::order]
    volts, name = stress_enable.largest_terminal_voltage(TIME, nodes, devices)
    assert (volts, name) == (pytest.approx(1.3), "high")


def test_terminal_voltage_rejects_missing_and_garbled_input():
    with pytest.raises(ValueError):
        stress_enable.largest_terminal_voltage(TIME, {"d": np.zeros(101)}, [("m1", "d", "g", "0", "0")])
    with pytest.raises(ValueError):
        stress_enable.largest_terminal_voltage(TIME, {"d": np.full(101, np.nan)}, [("m1", "d", "d", "0", "0")])
    with pytest.raises(ValueError):
        stress_enable.largest_terminal_voltage(TIME, {"d": np.zeros(50)}, [("m1", "d", "d", "0", "0")])
    with pytest.raises(ValueError):
        stress_enable.largest_terminal_voltage(TIME, {}, [])


def test_npn_extremes_known_values_and_sign():
    nodes = {"c": np.full(101, 1.5), "b": np.linspace(1.0, 1.8, 101), "e": np.full(101, 0.25)}
    vce, vbc = stress_enable.npn_extremes(TIME, nodes, [("q1", "c", "b", "e", "0")])
    assert vce == (pytest.approx(1.25), "q1")
    assert vbc == (pytest.approx(0.3), "q1")
    swapped = stress_enable.npn_extremes(TIME, nodes, [("q1", "b", "c", "e", "0")])
    assert swapped[1][0] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_npn_extremes_pick_worst_in_either_order(order):
    nodes = {"c1": np.full(101, 1.0), "c2": np.full(101, 1.7), "b": np.full(101, 1.2)}
    devices = [("q1", "c1", "b", "0", "0"), ("q2", "c2", "b", "0", "0")][::order]
    vce, vbc = stress_enable.npn_extremes(TIME, nodes, devices)
    assert vce == (pytest.approx(1.7), "q2")
    assert vbc == (pytest.approx(0.2), "q1")


def test_npn_extremes_reject_missing_node():
    with pytest.raises(ValueError):
        stress_enable.npn_extremes(TIME, {"c": np.zeros(101)}, [("q1", "c", "b", "0", "0")])
    with pytest.raises(ValueError):
        stress_enable.npn_extremes(TIME, {}, [])


def test_floating_lines_threshold():
    high = {"a": 1e-3, "b": 1e-3}
    low = {"a": 1e-3 / 40, "b": 1e-3 / 20}
    assert stress_enable.floating_lines(low, high) == ["a"]
    assert stress_enable.floating_lines(high, high) == []


def test_floating_lines_reject_garbled_input():
    with pytest.raises(ValueError):
        stress_enable.floating_lines({"a": 1e-3}, {"b": 1e-3})
    with pytest.raises(ValueError):
        stress_enable.floating_lines({"a": 1e-3}, {"a": 0.0})
    with pytest.raises(ValueError):
        stress_enable.floating_lines({"a": np.nan}, {"a": 1e-3})
    with pytest.raises(ValueError):
        stress_enable.floating_lines({}, {})
