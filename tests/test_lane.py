import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402


def test_best_phase_centre_of_open_run():
    assert lane.best_phase([5, 0, 0, 0, 3, 7]) == 2
    assert lane.best_phase([5, 3, 0, 0, 0, 7]) == 3


def test_best_phase_longest_run_wins_either_order():
    assert lane.best_phase([0, 9, 0, 0, 0, 9, 0, 9]) == 3
    assert lane.best_phase([0, 0, 0, 9, 0, 9, 9, 9]) == 1


def test_best_phase_wraps_around_the_ui():
    # run 5, 6, 0, 1
    assert lane.best_phase([0, 0, 4, 4, 4, 0, 0]) == 6


def test_best_phase_fewest_not_zero():
    assert lane.best_phase([9, 2, 2, 5, 2]) == 1


def test_best_phase_empty():
    with pytest.raises(ValueError):
        lane.best_phase([])


NETLIST = """* two levels
.subckt inner a b vcc vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
XM2 a b mid vcc sg13_lv_pmos w=2u
+ l=0.13u
XQ1 a b mid vss npn13G2
.ends inner
.subckt lane_top p q vcc vss params: k=1
Xone p q vcc vss inner
Xtwo q n2 vcc vss inner
.ends lane_top
"""


def test_flatten_maps_ports_and_internal_nets(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(NETLIST)
    subckts = lane.read_subckts([path])
    leaves = lane.flatten(subckts, "xlane", ["in", "out", "vcc", "0"])
    devices = lane.lv_devices(leaves)
    assert ("xlane.xone.xm1", "in", "out", "0", "0") in devices
    assert ("xlane.xone.xm2", "in", "out", "xlane.xone.mid", "vcc") in devices
    assert ("xlane.xtwo.xm1", "out", "xlane.n2", "0", "0") in devices
    assert len(devices) == 4


def test_flatten_port_count_mismatch(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(NETLIST.replace("Xtwo q n2 vcc vss inner", "Xtwo q n2 vss inner"))
    with pytest.raises(ValueError):
        lane.flatten(lane.read_subckts([path]), "xlane", ["in", "out", "vcc", "0"])


def test_unclosed_subckt(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(NETLIST.replace(".ends lane_top", ""))
    with pytest.raises(ValueError):
        lane.read_subckts([path])


def test_clock_phases():
    # 312.5 MHz rises at 2 ns, so it starts high and first falls at 0.4 ns
    line = lane.clock_source("ck", "cks", 3.2e-9, 50e-12, 0, 1.2, False)
    assert line == "Vck cks 0 PULSE(1.2 0 3.75e-10 5e-11 5e-11 1.55e-09 3.2e-09)"
    # its complement starts low and first rises at 0.4 ns
    line = lane.clock_source("ckb", "ckbs", 3.2e-9, 50e-12, 0, 1.2, True)
    assert line == "Vckb ckbs 0 PULSE(0 1.2 3.75e-10 5e-11 5e-11 1.55e-09 3.2e-09)"
    # 625 MHz starts low and first rises at 0.4 ns
    line = lane.clock_source("c", "cs", 1.6e-9, 50e-12, 0, 1.2, False)
    assert line == "Vc cs 0 PULSE(0 1.2 3.75e-10 5e-11 5e-11 7.5e-10 1.6e-09)"
    # 5 GHz rises at t = 0, so it starts high and first falls at 0.1 ns
    line = lane.clock_source("f", "fs", 0.2e-9, 30e-12, "lo", "hi", False)
    assert line == "Vf fs 0 PULSE(hi lo 8.5e-11 3e-11 3e-11 7e-11 2e-10)"


def test_word_timing():
    assert lane.launch_time(1) == pytest.approx(2.6e-9)
    assert lane.launch_time(2) - lane.launch_time(1) == pytest.approx(3.2e-9)
    words = lane.lane_words(4)
    assert all(0 <= word < 2 ** 32 for word in words)
    assert "".join(map(str, lane.sent_bits(words)[:16])) == "1111111000000100"
