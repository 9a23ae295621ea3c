import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enspex import logic_sim, logic_structure  # noqa: E402
from enspex.logic_sim import LogicSimError  # noqa: E402

SLIPS = ROOT / "tests" / "slips"


def patched_rtl(tmp_path, patch):
    """A copy of rtl/ with a slip applied, as the slip runner applies it to the tree."""
    shutil.copytree(logic_sim.RTL, tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(SLIPS / patch)],
                   cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "rtl"


# small netlists

def flop(d, q, clock=2):
    return {"type": "$_DFF_PN0_", "port_directions": {"C": "input", "D": "input", "Q": "output", "R": "input"},
            "connections": {"C": [clock], "D": [d], "Q": [q], "R": [3]}}


def gate(a, y):
    return {"type": "$_NOT_", "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [a], "Y": [y]}}


def netlist(cells, width=1):
    return {"ports": {"cmp_out": {"direction": "input", "bits": list(range(10, 10 + width))},
                      "clk_word": {"direction": "input", "bits": [2]},
                      "swing_code": {"direction": "output", "bits": [40]}},
            "cells": cells}


def test_two_flops_pass():
    assert logic_structure.synchroniser_problem(netlist({"meta": flop(10, 20), "sync": flop(20, 21),
                                                         "use": gate(21, 40)})) is None


def test_comparator_into_logic_is_caught():
    problem = logic_structure.synchroniser_problem(netlist({"use": gate(10, 20), "sync": flop(20, 21)}))
    assert "not the D pin of a flop" in problem


def test_comparator_into_two_flops_is_caught():
    problem = logic_structure.synchroniser_problem(netlist({"meta": flop(10, 20), "other": flop(10, 22),
                                                            "sync": flop(20, 21)}))
    assert "loads 2" in problem


def test_first_flop_into_two_loads_is_caught():
    cells = {"meta": flop(10, 20), "sync": flop(20, 21), "use": gate(20, 40)}
    assert "loads 2" in logic_structure.synchroniser_problem(netlist(cells))
    cells = {"meta": flop(10, 20), "use": gate(20, 21), "sync": flop(21, 22)}
    assert "not the D pin of a flop" in logic_structure.synchroniser_problem(netlist(cells))


def test_flop_on_another_pin_or_clock_is_caught():
    other_pin = flop(11, 20)
    other_pin["connections"]["R"] = [10]
    assert "pin R" in logic_structure.synchroniser_problem(netlist({"meta": other_pin}))
    cells = {"meta": flop(10, 20), "sync": flop(20, 21, clock=5)}
    assert "same clock" in logic_structure.synchroniser_problem(netlist(cells))


def test_comparator_to_output_port_is_caught():
    design = netlist({})
    design["ports"]["swing_code"]["bits"] = [10]
    assert "output port" in logic_structure.synchroniser_problem(design)


def test_netlist_without_the_port_fails():
    design = netlist({"meta": flop(10, 20)})
    del design["ports"]["cmp_out"]
    with pytest.raises(LogicSimError, match="no input port"):
        logic_structure.synchroniser_problem(design)
    with pytest.raises(LogicSimError, match="2 bits"):
        logic_structure.synchroniser_problem(netlist({}, width=2))


def test_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(LogicSimError, match="missing netlist"):
        logic_structure.read_netlist(tmp_path / "none.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"modules": {"lane_logic": {"ports": {}')
    with pytest.raises(LogicSimError, match="garbled"):
        logic_structure.read_netlist(path)
    path.write_text(json.dumps({"modules": {"other": {}}}))
    with pytest.raises(LogicSimError, match="garbled"):
        logic_structure.read_netlist(path)


def test_missing_yosys(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(LogicSimError, match="missing tool: yosys"):
        logic_structure.synthesise(tmp_path)


def test_yosys_failure(tmp_path):
    broken = tmp_path / "rtl"
    broken.mkdir()
    (broken / "lane_logic.sv").write_text("module lane_logic (input logic a;\n")
    with pytest.raises(LogicSimError, match="yosys failed"):
        logic_structure.synthesise(tmp_path / "run", rtl_dir=broken)


# the lane logic itself

def test_synchroniser_of_the_rtl(tmp_path):
    assert logic_structure.check_synchroniser(tmp_path) is None


def test_synchroniser_as_wire_is_caught(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "sync_as_wire.patch")
    problem = logic_structure.check_synchroniser(tmp_path / "run", rtl_dir=rtl)
    assert problem is not None and "cmp_out" in problem
