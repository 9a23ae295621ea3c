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


def test_servo_start_skips_a_saturated_opening():
    assert measure.servo_start([-0.66, -0.63, -0.57, 0.07, 0.12, 0.15]) == 3
    assert measure.servo_start([-0.009, 0.08, 0.11]) == 0


@pytest.mark.parametrize("headroom", [
    [0.2, -0.4, 0.3, 0.4],
    [-0.6, -0.5, -0.4, 0.1],
    [0.2],
    [0.2, float("nan"), 0.3],
    [],
])
def test_servo_start_refuses_saturation_inside_or_throughout(headroom):
    with pytest.raises(measure.MeasureError):
        measure.servo_start(headroom)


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


def test_level_drift_takes_the_worst_window():
    time = np.linspace(0, 4e-9, 40001)
    edges = [0.0, 2e-9, 4e-9]
    flat = np.where(time < 2e-9, 0.3, -0.3)
    assert measure.level_drift(time, flat, edges, 0.3) == pytest.approx(0.0, abs=1e-12)

    # a linear creep of 1 mV/ns moves the mean by 0.3 mV across the halves of a 0.6 ns window
    creep = flat + 1e6 * np.where(time < 2e-9, 0.0, time - 2e-9)
    assert measure.level_drift(time, creep, edges, 0.3) == pytest.approx(0.3e-3, rel=1e-2)
    falling = flat - 1e6 * np.where(time < 2e-9, time, 0.0)
    assert measure.level_drift(time, falling, edges, 0.3) == pytest.approx(0.3e-3, rel=1e-2)
    both = flat + 2e6 * np.where(time < 2e-9, 0.0, time - 2e-9) - 1e6 * np.where(time < 2e-9, time, 0.0)
    assert measure.level_drift(time, both, edges, 0.3) == pytest.approx(0.6e-3, rel=1e-2)
    reverse = flat + 1e6 * np.where(time < 2e-9, 0.0, time - 2e-9) - 2e6 * np.where(time < 2e-9, time, 0.0)
    assert measure.level_drift(time, reverse, edges, 0.3) == pytest.approx(0.6e-3, rel=1e-2)

    with pytest.raises(measure.MeasureError):
        measure.level_drift(time, flat, [0.0, 2e-9, 5e-9], 0.3)
    with pytest.raises(measure.MeasureError):
        measure.level_drift(time, flat, [0.0], 0.3)
    with pytest.raises(measure.MeasureError):
        measure.level_drift(time, np.where(time < 1e-9, np.nan, flat), edges, 0.3)


def test_source_without_breakpoints_keeps_the_points():
    text, _ = deck.pwl([(1, 1e-9), (0, 2e-9), (1, 1e-9)], edge=25e-12)
    plain = deck.source_lines("DP", "dp", "tp", "AC 0.5", text)
    assert plain == f"VDP dp tp AC 0.5 PWL({text})\n"

    lines = deck.source_lines("DN", "dn", "tn", "AC 0.5 180", text, breakpoints=False).splitlines()
    assert lines[0] == "VDN dn dn_edge AC 0.5 180"
    assert "PWL(" not in lines[1]
    assert lines[1].startswith("BDN dn_edge tn V=pwl(time, ")
    inner = lines[1].split("pwl(time, ", 1)[1].rstrip(")")
    assert [float(v) for v in inner.split(",")] == [float(v) for v in text.split()]

    deck_text = deck.buffer_deck("h", "n", [(1, 1e-9), (0, 1e-9)], 2e-9, breakpoints=False)
    assert "PWL(" not in deck_text and deck_text.count("V=pwl(time, ") == 2
    with pytest.raises(ValueError):
        deck.source_lines("DP", "dp", "tp", "AC 0.5", "0 0 1e-9", breakpoints=False)


def test_lv_pairs_and_worst():
    pairs = stress_supply.terminal_pairs(("XM", "d", "g", "0", "0"))
    assert set(pairs) == {("d", "g"), ("d", "0"), ("g", "0")}
    assert stress_supply.worst([[0.2, -1.4], [0.9, 0.1]]) == pytest.approx(1.4)
    assert stress_supply.worst([[0.9, 0.1], [0.2, -1.4]]) == pytest.approx(1.4)
    with pytest.raises(measure.MeasureError):
        stress_supply.worst([[np.nan, 0.1]])
    with pytest.raises(measure.MeasureError):
        stress_supply.worst([])


def test_return_loss_of_known_loads():
    frequency = np.array([1e7, 1e9, 5e9])
    assert measure.return_loss_db(frequency, np.full(3, 150.0), 100, 1e7, 5e9) == pytest.approx(13.979, abs=1e-3)
    assert measure.return_loss_db(frequency, np.full(3, 300.0), 100, 1e7, 5e9) == pytest.approx(6.021, abs=1e-3)
    assert measure.return_loss_db(frequency, np.full(3, 100.0 / 3), 100, 1e7, 5e9) == pytest.approx(6.021, abs=1e-3)


def test_return_loss_takes_the_worst_point_inside_the_band():
    frequency = np.array([1e6, 1e7, 1e9, 5e9, 6e9])
    impedance = np.array([300.0, 150.0, 120.0, 100.0 + 80j, 1000.0])
    reflection = abs((100 + 80j - 100) / (100 + 80j + 100))
    assert measure.return_loss_db(frequency, impedance, 100, 1e7, 5e9) == pytest.approx(-20 * np.log10(reflection))
    assert measure.return_loss_db(frequency[::-1], impedance[::-1], 100, 1e7, 5e9) == pytest.approx(
        -20 * np.log10(reflection))


def test_return_loss_of_a_shunt_capacitance():
    # 50 ohm per side with 424 fF at 5 GHz is 10 dB against 50 ohm, so 100 ohm differential
    frequency = np.array([1e7, 5e9])
    single = 50 / (1 + 1j * 2 * np.pi * frequency * 50 * 424e-15)
    assert measure.return_loss_db(frequency, 2 * single, 100, 1e7, 5e9) == pytest.approx(10.0, abs=0.05)


def test_return_loss_rejects_short_sweep_or_garbage():
    frequency = np.array([1e7, 1e9])
    with pytest.raises(measure.MeasureError):
        measure.return_loss_db(frequency, np.array([150.0, 150.0]), 100, 1e7, 5e9)
    with pytest.raises(measure.MeasureError):
        measure.return_loss_db(frequency, np.array([150.0, np.nan]), 100, 1e7, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.return_loss_db(frequency, np.array([150.0, -150.0]), 100, 1e7, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.return_loss_db(frequency, np.array([150.0]), 100, 1e7, 1e9)


CASES = Path(__file__).resolve().parent / "cases"


def test_subckt_devices_joins_lines_and_maps_ports():
    text = (CASES / "buffer_subckt.spice").read_text()
    ports, devices = measure.subckt_devices(text, "demo")
    assert ports == ["inp", "inn", "outp", "outn", "ibias", "vcc", "vdd", "vss"]
    assert [name for name, _, _ in devices] == ["xrl", "xq1", "xq2", "xqt", "xm1"]
    connections = ["a", "b", "qp", "qn", "line", "vcc1", "vdd1", "0"]
    npn = measure.npn_terminals(text, "demo", "xd", connections)
    assert npn == {"xd.xq1": ("qn", "a", "xd.emit"), "xd.xq2": ("qp", "b", "xd.emit"),
                   "xd.xqt": ("xd.emit", "line", "xd.tail")}
    lv = measure.mos_terminals(text, "demo", "xd", connections)
    assert lv == {"xd.xm1": ("xd.tail", "vdd1", "0", "0")}
    with pytest.raises(measure.MeasureError):
        measure.subckt_devices(text, "missing")
    with pytest.raises(measure.MeasureError):
        measure.npn_terminals(text, "demo", "xd", connections[:-1])


def test_first_bit_ratio_of_a_slow_tail():
    # a step that reaches 70% at once and creeps up with 100 ps, crossing at 1 ns
    time = np.linspace(0, 5e-9, 50001)
    after = time - 1e-9
    wave = np.where(after < 0, -0.25, 0.25 * (1 - 0.3 * np.exp(-np.clip(after, 0, None) / 100e-12)))
    wave[(after >= 0) & (after < 1e-12)] = 0.0
    expected = 1 - 0.3 * np.exp(-0.5)
    assert measure.first_bit_ratio(time, wave, 0.5e-9, 5e-9, 50e-12) == pytest.approx(expected, abs=2e-3)
    assert measure.first_bit_ratio(time, -wave, 0.5e-9, 5e-9, 50e-12) == pytest.approx(expected, abs=2e-3)
    assert measure.first_bit_ratio(time, wave, 0.5e-9, 5e-9, 500e-12) == pytest.approx(1 - 0.3 * np.exp(-5), abs=2e-3)


def test_first_bit_ratio_needs_a_crossing():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(measure.MeasureError):
        measure.first_bit_ratio(time, np.full(501, 0.2), 0.5e-9, 5e-9, 50e-12)
    wave = np.where(time < 1e-9, -0.2, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.first_bit_ratio(time, wave, 0.5e-9, 5e-9, 4e-9)
