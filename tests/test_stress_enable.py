"""Measurements of the bias enable stress bench."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stress_enable  # noqa: E402

from enspex import measure  # noqa: E402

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


# analyse on a synthetic run

STEPS = np.round(np.arange(0, stress_enable.STOP + 0.5e-9, 1e-9), 15)
LOW_AT = stress_enable.EN_RISE - 1e-9
HIGH_AT = stress_enable.STOP - 1e-9
DEVICES = [("xb.xm1", "d1", "g1", "0", "0"), ("xb.xm2", "d2", "g1", "0", "0")]
NPNS = [("xb.xq1", "c1", "b1", "e1", "0"), ("xb.xq2", "c2", "b1", "0", "0")]
DECK = ".option warn=1 maxwarns=5 method=gear\n"


def write_raw(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def step(before, after, at):
    return np.where(STEPS < at, before, after)


def synthetic(tmp_path, log="Circuit: synthetic\n", deck=DECK, **changes):
    flat = np.ones_like(STEPS)
    steady = stress_enable.EN_RISE - 100e-9
    columns = {"time": STEPS,
               # 1.25 V on xm1 at 600 ns and 1.4 V on xm2 at 1200 ns
               "v(d1)": step(0.0, 1.25, 600e-9) * (STEPS < 700e-9), "v(g1)": 0 * flat,
               "v(d2)": step(0.0, 1.4, 1200e-9) * (STEPS < 1201e-9),
               # Vce 1.3 V on xq1 in operation, 2.3 V during the ramp; Vbc 0.2 V on xq2
               "v(c1)": step(2.5, 1.5, 300e-9), "v(e1)": 0.2 * flat, "v(b1)": 0.9 * flat,
               "v(c2)": step(0.0, 0.7, steady), "v(iref)": 0.85 * flat,
               "i(vprobe_copy)": 1e-3 * flat, "i(vprobe_ncopy)": 0.5e-3 * flat,
               "i(vvccb)": -4e-3 * flat, "i(vvddb)": -2e-3 * flat}
    for line in stress_enable.LINES:
        nmos = line in dict(stress_enable.NMOS_LINES)
        high = 0.51e-3 if nmos else 1.02e-3
        low = high / 10 if line in stress_enable.EMPHASIS else high
        columns[f"i(vprobe_{line})"] = step(low, high, stress_enable.EN_RISE)
        columns[f"v({line})"] = 0.8 * flat
    columns.update(changes)
    raw = tmp_path / "order.raw"
    write_raw(raw, columns)
    return stress_enable.analyse(raw, deck, log, DEVICES, NPNS)


def test_analyse_known_figures(tmp_path):
    figures = synthetic(tmp_path)
    assert figures["lv_vmax_v"] == pytest.approx(1.4)
    assert figures["lv_devices_over"] == 1
    assert figures["bias_vce_max_v"] == pytest.approx(1.3)
    assert figures["bias_vce_powerup_max_v"] == pytest.approx(2.3)
    assert figures["bias_vbc_max_v"] == pytest.approx(0.2)
    assert figures["lines_floating"] == 0
    assert figures["ib_tree_unit_ma"] == pytest.approx(1.02)
    assert figures["ib_tree_error_pct"] == pytest.approx(2.0)
    assert figures["ib_lvl_error_pct"] == pytest.approx(2.0)
    assert figures["iemph_a_floor_ratio"] == pytest.approx(0.1)
    assert figures["other_lines_en_shift_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["line_ripple_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["iref_v"] == pytest.approx(0.85)
    assert figures["bias_vcc_ma"] == pytest.approx(4.0)
    assert figures["bias_vdd_ma"] == pytest.approx(2.0)
    assert figures["bias_npn_warnings"] == 0


def test_analyse_floating_line_shift_and_ripple(tmp_path):
    line = stress_enable.LINES[0]
    ripple = 0.8 + 0.003 * (STEPS > stress_enable.STOP - 20e-9)
    figures = synthetic(tmp_path, **{f"i(vprobe_{line})": step(1e-6, 1e-3, stress_enable.EN_RISE),
                                     "i(vprobe_ib_clk)": step(0.9e-3, 1e-3, stress_enable.EN_RISE),
                                     f"v({line})": ripple})
    assert figures["lines_floating"] == 1
    assert figures["line_ripple_mv"] == pytest.approx(3.0)
    # ib_tree falls from 1 mA to 1 uA, the largest shift of the lines other than the emphasis
    assert figures["other_lines_en_shift_pct"] == pytest.approx(99.9)


def test_analyse_powerup_vce_takes_the_whole_run(tmp_path):
    # 1.9 V on xq2 for 10 ns at 500 ns, before the operating window, and 1.7 V on xq1 at the end
    spike = 0.7 + 1.2 * ((STEPS >= 500e-9) & (STEPS < 510e-9))
    collector = np.where(STEPS < 1200e-9, 1.5, 1.9)
    figures = synthetic(tmp_path, **{"v(c2)": spike, "v(c1)": collector})
    assert figures["bias_vce_powerup_max_v"] == pytest.approx(1.9)
    assert figures["bias_vce_max_v"] == pytest.approx(1.7)


def warning(name, kind):
    return (f"Instance: q.{name}.qnpn13g2 Model: {name}:npn13g2_nx_vbic Time: 1.1e-06 "
            f"|{kind}|=1.7 has exceeded {kind}_max=1.6\n")


def test_analyse_counts_bias_warnings_of_every_kind(tmp_path):
    log = warning("xb.xq1", "Vce") + warning("xb.xq2", "Vbc") + warning("xb.xq3", "Vbe") + warning("xdrv.xq1", "Vce")
    assert synthetic(tmp_path, log=log)["bias_npn_warnings"] == 3
    assert synthetic(tmp_path, log=warning("xb.xq2", "Vbc"))["bias_npn_warnings"] == 1


def test_analyse_fails_without_the_check_or_at_maxwarns(tmp_path):
    with pytest.raises(ValueError):
        synthetic(tmp_path, deck=".option method=gear\n")
    with pytest.raises(ValueError):
        synthetic(tmp_path, log="".join(warning(f"xb.xq{index}", "Vce") for index in range(5)))


def test_analyse_short_run_fails(tmp_path):
    raw = tmp_path / "order.raw"
    write_raw(raw, {"time": STEPS[:100], "v(d1)": STEPS[:100] * 0})
    with pytest.raises(Exception):
        stress_enable.analyse(raw, DECK, "Circuit: x\n", DEVICES, NPNS)


def test_deck_sets_the_warning_check_with_room(tmp_path):
    _, text = stress_enable.write_deck(tmp_path, "header.spice", "cells.spice", [], DEVICES + NPNS, "vcc_first")
    assert measure.warning_limit(text) >= 10000


def test_deck_integrates_with_gear_at_the_tighter_reltol(tmp_path):
    _, text = stress_enable.write_deck(tmp_path, "header.spice", "cells.spice", [], DEVICES + NPNS, "vdd_first")
    options = [line for line in text.splitlines() if line.startswith(".option")]
    assert len(options) == 1
    settings = dict(item.split("=") for item in options[0].split()[1:])
    assert settings["method"] == "gear"
    assert float(settings["reltol"]) <= 5e-4
