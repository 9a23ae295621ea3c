"""Structural checks on the lane logic as Yosys synthesises it."""
import json
import shutil
import subprocess
from pathlib import Path

from enspex.logic_sim import RTL, LogicSimError, sources

TOP = "lane_logic"
COMPARATOR = "cmp_out"


def synthesise(work, rtl_dir=RTL, top=TOP):
    """Generic Yosys synthesis of the RTL, flattened; returns the JSON netlist as a dict."""
    if shutil.which("yosys") is None:
        raise LogicSimError("missing tool: yosys")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{top}.json"
    if netlist.exists():
        netlist.unlink()
    files = " ".join(str(path) for path in sources(rtl_dir))
    script = f"read_slang {files} --top {top}; synth -top {top} -flatten; write_json {netlist}"
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    (work / "yosys.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise LogicSimError(f"yosys failed with {run.returncode}:\n{run.stderr[-2000:]}")
    return read_netlist(netlist, top)


def read_netlist(path, top=TOP):
    path = Path(path)
    if not path.exists():
        raise LogicSimError(f"missing netlist: {path}")
    try:
        design = json.loads(path.read_text())
        module = design["modules"][top]
        module["ports"], module["cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise LogicSimError(f"garbled netlist {path}: {error!r}") from error
    return module


FLOP_PREFIXES = ("$_DFF_", "$_DFFE_", "$_SDFF_", "$_SDFFE_", "$_SDFFCE_", "$_DFFSR_", "$_DFFSRE_",
                 "$_ALDFF_", "$_ALDFFE_")
FLOP_CELLS = {"$dff", "$adff", "$dffe", "$adffe", "$sdff", "$sdffe", "$sdffce", "$dffsr", "$dffsre",
              "$aldff", "$aldffe"}


def is_flop(cell):
    kind = cell.get("type", "")
    return kind.startswith(FLOP_PREFIXES) or kind in FLOP_CELLS


def loads(module, bit):
    """(cell name, pin) of every cell input and (port name, None) of every output on a net bit."""
    found = []
    for name, cell in module["cells"].items():
        directions = cell.get("port_directions")
        if not isinstance(directions, dict):
            raise LogicSimError(f"cell {name} has no pin directions")
        for pin, bits in cell["connections"].items():
            if directions.get(pin) == "input" and bit in bits:
                found.append((name, pin))
    for name, port in module["ports"].items():
        if port.get("direction") == "output" and bit in port["bits"]:
            found.append((name, None))
    return found


def flop_stage(module, bit, what):
    """The flop that is the single load of a net bit, on its D pin; raises with the reason."""
    found = loads(module, bit)
    if len(found) != 1:
        raise ValueError(f"{what} loads {len(found)} cells or ports, not one flop")
    name, pin = found[0]
    cell = module["cells"].get(name)
    if cell is None or pin != "D" or not is_flop(cell):
        kind = "an output port" if cell is None else cell["type"]
        raise ValueError(f"{what} loads {kind} ({name}, pin {pin}), not the D pin of a flop")
    return name, cell


def synchroniser_problem(module, port=COMPARATOR):
    """None when the port loads one flop whose output loads one flop on the same clock, else why."""
    if port not in module["ports"] or module["ports"][port].get("direction") != "input":
        raise LogicSimError(f"the netlist has no input port {port}")
    bits = module["ports"][port]["bits"]
    if len(bits) != 1:
        raise LogicSimError(f"{port} is {len(bits)} bits wide, not one")
    try:
        first_name, first = flop_stage(module, bits[0], port)
        outputs = first["connections"].get("Q")
        if not outputs or len(outputs) != 1:
            raise ValueError(f"the first flop {first_name} has no single Q bit")
        second_name, second = flop_stage(module, outputs[0], f"the first flop {first_name}")
        if first["connections"].get("C") != second["connections"].get("C"):
            raise ValueError(f"{first_name} and {second_name} are not on the same clock")
    except ValueError as error:
        return str(error)
    return None


def check_synchroniser(work, rtl_dir=RTL):
    """Synthesises the RTL and returns None when the comparator input passes two flops, else why."""
    return synchroniser_problem(synthesise(work, rtl_dir))
