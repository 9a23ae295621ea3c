#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the cocotb cases around the plant."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enspex import logic_sim  # noqa: E402


def summary(unknown, cases, misses):
    """Lines the bench prints: each miss, then the three figures."""
    lines = [f"unknown after reset: {name}" for name in unknown]
    lines += [f"miss {name}: {message}" for name, message in misses.items()]
    lines += [f"failures = {len(misses)}", f"cases = {cases}",
              f"reset_unknown_outputs = {len(unknown)}"]
    return lines


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        unknown = logic_sim.reset_test(work / "reset")
        expected = logic_sim.case_names(logic_sim.BENCH / "cases.py")
        results = logic_sim.run_cocotb("cases", work / "cases")
        cases, misses = logic_sim.read_results(results, expected)
    except logic_sim.LogicSimError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for line in summary(unknown, cases, misses):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
