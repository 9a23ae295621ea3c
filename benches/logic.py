#!/usr/bin/env python3
"""Logic bench: the Icarus reset test, the cocotb cases around the plant and the synchroniser check."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enspex import logic_sim, logic_structure  # noqa: E402

SYNCHRONISER = "synchroniser_structure"

# cases that fail on this design, with the reason; each is printed and not counted
LISTED_MISSES = {}


def summary(unknown, cases, misses, listed=None):
    """Lines the bench prints: each miss, then the figures.

    A listed miss is printed with its reason and not counted, and a listed case that passes is
    counted as a failure, so that the list cannot go stale.
    """
    listed = LISTED_MISSES if listed is None else listed
    lines = [f"unknown after reset: {name}" for name in unknown]
    failures = 0
    for name, message in misses.items():
        if name in listed:
            lines.append(f"listed miss {name}: {message} ({listed[name]})")
        else:
            lines.append(f"miss {name}: {message}")
            failures += 1
    for name in listed:
        if name not in misses:
            lines.append(f"miss {name}: passes, so it is no longer a listed miss")
            failures += 1
    lines += [f"failures = {failures}", f"cases = {cases}",
              f"listed_misses = {sum(name in misses for name in listed)}",
              f"reset_unknown_outputs = {len(unknown)}"]
    return lines


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        unknown = logic_sim.reset_test(work / "reset")
        expected = logic_sim.case_names(logic_sim.BENCH / "cases.py")
        unknown_listed = [name for name in LISTED_MISSES if name not in expected]
        if unknown_listed:
            raise logic_sim.LogicSimError(f"listed misses that are not cases: {unknown_listed}")
        results = logic_sim.run_cocotb("cases", work / "cases")
        cases, misses = logic_sim.read_results(results, expected)
        problem = logic_structure.check_synchroniser(work / "structure")
    except logic_sim.LogicSimError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    cases += 1
    if problem is not None:
        misses[SYNCHRONISER] = problem
    for line in summary(unknown, cases, misses):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
