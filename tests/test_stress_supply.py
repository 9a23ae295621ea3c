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
    states = [0.7, 0.75, 0.2, 0.3, 1.21]
    devices = [("xdrv.xm4", "xdrv.tail4", "ibias4", "0", "0")]
    figures = stress_supply.figures(states, [1.43, 0.9], 1.1, 1.0, devices)
    assert figures["lv_state_vcc1_vdd0_iref0_v"] == 0.7
    assert figures["lv_state_vcc1_vdd1_iref1_v"] == 1.21
    assert figures["lv_lines_off_vdd0_v"] == 1.43
    assert figures["lv_terminal_max_v"] == 1.43
    assert figures["lv_limit_misses"] == 1
    assert figures["lv_devices"] == 1
    figures = stress_supply.figures(states, [0.5, 0.9], 1.1, 1.3, devices)
    assert figures["lv_terminal_max_v"] == 1.3
    assert figures["lv_limit_misses"] == 0
    with pytest.raises(buffer_measure.MeasureError):
        stress_supply.figures(states[:4], [0.5, 0.9], 1.1, 1.3, devices)
