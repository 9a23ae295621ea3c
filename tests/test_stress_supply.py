"""Figure code of the supply sequencing bench."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import buffer_measure  # noqa: E402
import stress_supply  # noqa: E402

from enspex import spice  # noqa: E402

NETLIST = """* buffer cells
.subckt tx_driver inp inn outp outn ibias4 vcc vdd vss
XM4 tail4 ibias4 vss vss sg13_lv_nmos w=40u l=0.13u
XM5 mirror ibias4 vss vss sg13_lv_nmos w=4u l=0.13u
XQ1 outp inp tail4 vss npn13G2
.ends tx_driver
.subckt bias_gen iref ibias4 vdd vss
XM1 ibias4 iref vss vss sg13_lv_nmos w=2u l=0.5u
.ends bias_gen
"""
DECK = """* bench
.include header.spice
XBIAS iref ibias4 vdd 0 bias_gen
XDRV s1p s1n corep coren ibias4 vccb vdd 0 tx_driver
.control
let pair0 = v(a) - v(b)
.endc
"""


def test_buffer_devices_come_from_the_netlist():
    devices = stress_supply.buffer_devices(NETLIST, DECK)
    assert devices == [("xdrv.xm4", "xdrv.tail4", "ibias4", "0", "0"),
                       ("xdrv.xm5", "xdrv.mirror", "ibias4", "0", "0")]


def test_buffer_devices_broken_netlist_fails():
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.buffer_devices(NETLIST.replace(".ends tx_driver", ""), DECK)
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.buffer_devices(NETLIST, DECK.replace("tx_driver", "tx_drive"))
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.buffer_devices(NETLIST.replace("sg13_lv_nmos w=40u", "sg13_hv_nmos w=40u")
                                     .replace("sg13_lv_nmos w=4u", "sg13_hv_nmos w=4u"), DECK)


def test_pair_expressions_cover_every_terminal_pair():
    names, lets = stress_supply.pair_expressions([("xdrv.xm4", "xdrv.tail4", "ibias4", "0", "0")])
    assert lets == ["let pair0 = v(xdrv.tail4) - v(ibias4)", "let pair1 = v(xdrv.tail4) - 0",
                    "let pair2 = v(xdrv.tail4) - 0", "let pair3 = v(ibias4) - 0", "let pair4 = v(ibias4) - 0"]
    assert names == [f"pair{index}" for index in range(5)]


def test_worst_takes_the_largest_magnitude_from_a_table(tmp_path):
    table = tmp_path / "pairs.txt"
    time = np.linspace(0, 1e-6, 5)
    np.savetxt(table, np.column_stack([time, [0.2, 1.1, 0.4, 0.3, 0.1], time, [0.1, -0.2, -1.4, 0.0, 0.3]]))
    _, columns = spice.read_wrdata(table, 2)
    assert stress_supply.worst(columns) == pytest.approx(1.4)
    assert stress_supply.worst(columns[:, ::-1]) == pytest.approx(1.4)
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.worst(np.array([[0.1, np.nan]]))
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.worst(np.zeros((0, 2)))


def test_figures_take_the_largest_of_every_run():
    states = [0.7, 0.75, 0.74, 0.58, 0.2, 0.3, 1.21]
    orders = {"vcc_first": 1.43, "vdd_first": 0.9, "iref_last": 1.1}
    devices = [("xdrv.xm4", "xdrv.tail4", "ibias4", "0", "0")]
    figures = stress_supply.figures(states, orders, devices)
    assert figures["lv_state_vcc1_vdd0_iref0_en0_v"] == 0.7
    assert figures["lv_state_vcc1_vdd1_iref0_en0_v"] == 0.74
    assert figures["lv_state_vcc1_vdd1_iref1_en1_v"] == 1.21
    assert figures["lv_vcc_first_v"] == 1.43
    assert figures["lv_iref_last_v"] == 1.1
    assert figures["lv_terminal_max_v"] == 1.43
    assert figures["lv_limit_misses"] == 1
    assert figures["lv_devices"] == 1
    figures = stress_supply.figures(states, dict(orders, vcc_first=0.5, iref_last=1.3), devices)
    assert figures["lv_terminal_max_v"] == 1.3
    assert figures["lv_limit_misses"] == 0
    figures = stress_supply.figures(states[::-1], dict(orders, vcc_first=0.5), devices)
    assert figures["lv_state_vcc1_vdd0_iref0_en0_v"] == 1.21
    assert figures["lv_terminal_max_v"] == 1.21


def test_figures_refuse_a_missing_run_or_no_device():
    states = [0.7, 0.75, 0.74, 0.58, 0.2, 0.3, 1.21]
    orders = {"vcc_first": 0.8, "vdd_first": 0.6, "iref_last": 0.7}
    devices = [("xdrv.xm4", "xdrv.tail4", "ibias4", "0", "0")]
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.figures(states[:-1], orders, devices)
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.figures(states, {"vcc_first": 0.8, "vdd_first": 0.6}, devices)
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.figures(states, orders, [])


def test_every_state_keeps_en_low_while_vdd_is_down():
    assert all(vdd_on or not en_on for _, vdd_on, _, en_on in stress_supply.STATES)
    assert (1, 1, 0, 0) in stress_supply.STATES
    assert (1, 0, 0, 0) in stress_supply.STATES


# a bias_gen bench as the buffer deck writes it, before the ramps
SUPPLY_DECK = """VCCB vccb 0 {vcc}
VCCR vccr 0 {vcc}
VDD vdd 0 {vdd}
IREF 0 iref 50u
RIREF iref 0 1Meg
VEN en 0 {vdd}
XBIAS iref ib_tree ib_clk ib_lvl ibpre imain iemph_a iemph_b ibias3 ibias4 en vccr vdd 0 bias_gen
VTP tp 0 {vcc}
VTN tn 0 {vcc}
"""


def ramp_start(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    values = line[line.index("PWL(") + 4:line.index(")")].split()
    return float(values[2]), float(values[4]) - float(values[2])


def test_iref_last_brings_vcc_up_with_iref_open_and_en_low():
    starts = stress_supply.ORDERS["iref_last"]
    text = stress_supply.sequenced(SUPPLY_DECK, starts)
    vdd, ramp = ramp_start(text, "VDD")
    vcc, _ = ramp_start(text, "VCCB")
    iref, _ = ramp_start(text, "IREF")
    en, _ = ramp_start(text, "VEN")
    assert ramp == pytest.approx(stress_supply.RAMP)
    assert vdd + ramp <= vcc
    assert vcc + ramp <= iref
    assert iref + ramp <= en
    assert stress_supply.stop_time(starts) == pytest.approx(en + ramp + stress_supply.HOLD)
    assert "XBIAS" in text and "VCCR vccr vccb 0" in text


def test_sequenced_refuses_an_order_without_every_ramp_or_en_ahead_of_vdd():
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.sequenced(SUPPLY_DECK, {"vcc": 0.0, "vdd": 0.0, "iref": 0.0})
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.sequenced(SUPPLY_DECK, {"vcc": 0.0, "vdd": 1e-6, "iref": 1e-6, "en": 0.0})
    with pytest.raises(spice.SimulationError):
        stress_supply.sequenced(SUPPLY_DECK.replace("VEN en 0 {vdd}\n", ""), stress_supply.ORDERS["vcc_first"])


# operating points of the supply states, with a stand-in for ngspice

DEVICES = [("xdrv.xm4", "xdrv.tail4", "ibias4", "0", "0")]


def state_runs(monkeypatch, tmp_path, fails, fails_again=()):
    """Run static() with deck.run writing each state's table but for the indices that fail."""
    runs = []
    monkeypatch.setenv("SIGNOFF_VCC", "2.375")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")

    def run(text, folder, name):
        runs.append((name, text))
        failing = fails if name == "stress_supply_static" else fails_again
        tables = [line.split()[1] for line in text.splitlines() if line.startswith("wrdata ")]
        stopped = False
        for table in tables:
            index = int(Path(table).name.removeprefix("stress_supply_state").split(".")[0])
            if index in failing:
                stopped = True
                continue
            # one pair, at 0.1 V per state index, so each table is told apart
            Path(table).write_text(f" 0 {0.1 * (index + 1):.4f}\n")
        if stopped:
            raise spice.SimulationError(f"ngspice exited 1 on {name}.sp")
        return "", 1.0

    monkeypatch.setattr(stress_supply.deck, "run", run)
    monkeypatch.setattr(stress_supply, "pair_expressions", lambda devices: (["pair0"], ["let pair0 = v(a) - v(b)"]))
    return runs


def test_a_state_without_an_operating_point_is_solved_under_klu(monkeypatch, tmp_path):
    runs = state_runs(monkeypatch, tmp_path, {3})
    states = stress_supply.static("h.spice", "n.spice", tmp_path, DEVICES)
    assert states == pytest.approx([0.1 * (index + 1) for index in range(len(stress_supply.STATES))])
    assert [name for name, _ in runs] == ["stress_supply_static", "stress_supply_static_retry"]
    first, retry = runs[0][1], runs[1][1]
    assert stress_supply.RETRY_OPTION not in first and stress_supply.RETRY_OPTION in retry
    assert [line for line in retry.splitlines() if line.startswith("wrdata ")] == \
        [f"wrdata {tmp_path / 'stress_supply_state3.txt'} pair0"]
    # the retry solves the failed state's own supplies
    vcc_on, vdd_on, iref_on, en_on = stress_supply.STATES[3]
    assert f"alter IREF dc = {iref_on * stress_supply.REFERENCE:.4e}" in retry
    assert f"alter VEN dc = {en_on * 1.14}" in retry


def test_a_state_that_fails_twice_or_every_state_failing_fails(monkeypatch, tmp_path):
    state_runs(monkeypatch, tmp_path, {3}, {3})
    with pytest.raises(spice.SimulationError):
        stress_supply.static("h.spice", "n.spice", tmp_path, DEVICES)
    state_runs(monkeypatch, tmp_path, set(range(len(stress_supply.STATES))))
    with pytest.raises(spice.SimulationError, match="stress_supply_static.sp"):
        stress_supply.static("h.spice", "n.spice", tmp_path, DEVICES)


def test_tables_of_an_earlier_run_do_not_stand_in(monkeypatch, tmp_path):
    for index in range(len(stress_supply.STATES)):
        (tmp_path / f"stress_supply_state{index}.txt").write_text(" 0 9.9\n")
    state_runs(monkeypatch, tmp_path, {2}, {2})
    with pytest.raises(spice.SimulationError):
        stress_supply.static("h.spice", "n.spice", tmp_path, DEVICES)
