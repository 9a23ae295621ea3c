"""Icarus and cocotb runs of the lane logic: the reset test, the bench cases and the loop runner."""
import json
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from enspex import plant as model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic_tb"
TOP = "logic_tb"


class LogicSimError(RuntimeError):
    """A run that could not be made or read: a missing tool, a crash, a garbled result."""


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicSimError(f"missing tool: {tool} (Icarus Verilog)")
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise LogicSimError(f"missing Python package: {error.name}") from error


def sources(rtl_dir=RTL):
    files = sorted(Path(rtl_dir).glob("*.sv"))
    if not files:
        raise LogicSimError(f"no SystemVerilog in {rtl_dir}")
    return files


# reset test

def parse_reset_log(text):
    """Names of the outputs reported unknown; the log must end its checks with the done line."""
    names = []
    checked = None
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("unknown"):
            parts = line.split()
            if len(parts) != 2 or parts[0] != "unknown":
                raise LogicSimError(f"garbled reset test line: {line!r}")
            names.append(parts[1])
        elif line.startswith("outputs checked = "):
            checked = int(line.split("=", 1)[1])
        elif line == "reset test done":
            done = True
    if not done or checked is None:
        raise LogicSimError("the reset test did not finish")
    if checked < 1 or len(names) > checked:
        raise LogicSimError(f"reset test checked {checked} outputs and reported {len(names)}")
    return names


def reset_test(work, rtl_dir=RTL):
    """Compiles the RTL with the reset testbench in Icarus, runs it, and returns the unknown outputs."""
    require_tools()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "reset_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(BENCH), "-s", "reset_tb", "-o", str(binary)]
        + [str(path) for path in sources(rtl_dir)] + [str(BENCH / "reset_tb.sv")],
        capture_output=True, text=True)
    if compile_run.returncode:
        raise LogicSimError(f"iverilog failed:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise LogicSimError(f"vvp failed with {run.returncode}:\n{run.stderr}")
    return parse_reset_log(run.stdout)


# cocotb runs

def run_cocotb(module, work, extra_env=None, rtl_dir=RTL, testcase=None):
    """Builds the RTL under the cocotb top and runs one test module; returns the results file."""
    require_tools()
    from cocotb_tools.runner import get_runner

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    if results.exists():
        results.unlink()
    # the runner hands its own sys.path to the simulator's Python
    for folder in (str(BENCH), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner = get_runner("icarus")
    env = {"COCOTB_RANDOM_SEED": "1"}
    env.update(extra_env or {})
    log = work / "sim.log"
    try:
        runner.build(sources=[*sources(rtl_dir), BENCH / "logic_tb.sv"], hdl_toplevel=TOP,
                     build_dir=work / "build", timescale=("1ns", "1ps"),
                     includes=[BENCH], build_args=["-g2012"], always=True, log_file=work / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=work / "build",
                    test_dir=work, extra_env=env, results_xml=str(results),
                    log_file=log, testcase=testcase)
    except SystemExit as error:
        # the runner exits when the simulator fails; a results file may still be there
        if not results.exists():
            raise LogicSimError(f"simulation of {module} failed ({error.code}), see {log}") from None
    except Exception as error:
        raise LogicSimError(f"simulation of {module} could not run: {error}") from error
    if not results.exists():
        raise LogicSimError(f"no results file from {module}, see {log}")
    return results


def read_results(path, expected):
    """Cases run and missed from a cocotb results file, against the expected case names.

    A case that failed an assertion is a listed miss. A case that is missing, errored or
    failed on any other exception is a crash, and so is a missing or garbled file.
    """
    path = Path(path)
    if not path.exists():
        raise LogicSimError(f"missing results file: {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicSimError(f"garbled results file {path}: {error}") from error
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name or name in outcome:
            raise LogicSimError(f"results file names case {name!r} twice or not at all")
        if case.find("error") is not None:
            raise LogicSimError(f"case {name} errored")
        failure = case.find("failure")
        if failure is None:
            if case.find("skipped") is not None:
                raise LogicSimError(f"case {name} was skipped")
            outcome[name] = None
        elif failure.get("type") == "AssertionError":
            outcome[name] = failure.get("message") or "failed"
        else:
            raise LogicSimError(f"case {name} crashed: {failure.get('type')}: "
                                f"{failure.get('message')}")
    missing = [name for name in expected if name not in outcome]
    if missing:
        raise LogicSimError(f"cases without a result: {missing}")
    extra = [name for name in outcome if name not in expected]
    if extra:
        raise LogicSimError(f"unexpected cases in the results: {extra}")
    misses = {name: message for name, message in outcome.items() if message is not None}
    return len(outcome), misses


def case_names(module_file):
    """Names of the cocotb tests in a module file, in order."""
    import ast

    tree = ast.parse(Path(module_file).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise LogicSimError(f"no cocotb tests in {module_file}")
    return names


# loop runner

def _load_schedule(schedule):
    if isinstance(schedule, (str, Path)):
        schedule = json.loads(Path(schedule).read_text())
    if not isinstance(schedule, dict) or "stop_us" not in schedule:
        raise ValueError("a schedule is a dict with stop_us and points or events")
    return schedule


def simulate(plant, schedule, trace, work=None, rtl_dir=RTL):
    """Runs the real logic in Icarus against the plant and writes a JSON trace; returns it.

    plant: enspex.plant.PlantParams, a dict of its fields, or a JSON file of them.
    schedule: a dict or a JSON file with
        stop_us: length of the run in us, from the release of reset;
        points: [[t_us, temp_c, vcc_v, vdd_v], ...], linear between points and held outside
            (default: the plant's reference temperature and nominal supplies);
        events (optional): [{"t_us": 500, "write": ["CTRL", 7]}, {"t_us": 900, "stuck": 0}], a
            register write, or the comparator stuck at 0 or 1 (null frees it);
        trace_every (optional): decisions between trace records, 16 by default (6.55 us).
    trace: path of the JSON trace, {"plant": {...}, "schedule": {...}, "records": [...]}, where
        each record holds t_us, temp_c, vcc_v, vdd_v, state (settle, calibrate, ready, failed),
        swing_code, replica_code, trips (the four states' trip codes), swing_mvppd, cal_done,
        cal_fail, loop_fault, and the emphasis outputs en_a, en_b, code_a and code_b.
    work: folder for the build and logs (default: beside the trace).

    Registers are named as in the README (CTRL, SWING, SWING_WINDOW, EMPH, TIMING). Icarus runs
    about 110 us of logic a CPU second with PRBS data on and about 280 us with it off, so a long
    drift run can write CTRL = 6 (loop and PRBS enabled, tx_en low) at its start.
    """
    params = model.load(plant)
    schedule = _load_schedule(schedule)
    trace = Path(trace).resolve()
    work = Path(work) if work is not None else trace.parent / (trace.stem + "_sim")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    plant_file = work / "plant.json"
    schedule_file = work / "schedule.json"
    plant_file.write_text(json.dumps(model.dump(params), indent=1))
    schedule_file.write_text(json.dumps(schedule, indent=1))
    if trace.exists():
        trace.unlink()
    results = run_cocotb("loop_run", work, rtl_dir=rtl_dir, extra_env={
        "LOGIC_PLANT": str(plant_file), "LOGIC_SCHEDULE": str(schedule_file),
        "LOGIC_TRACE": str(trace)})
    count, misses = read_results(results, ["run_schedule"])
    if misses or not trace.exists():
        raise LogicSimError(f"loop run failed: {misses or 'no trace written'}")
    return json.loads(trace.read_text())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        raise SystemExit("usage: python -m enspex.logic_sim PLANT.json SCHEDULE.json TRACE.json")
    result = simulate(*argv)
    print(f"records = {len(result['records'])}")


if __name__ == "__main__":
    main()
