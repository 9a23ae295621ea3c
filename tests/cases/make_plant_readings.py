#!/usr/bin/env python3
"""Stores the loop plant readings of a model bench run as a test case."""
import argparse
import json
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model run's corner folder, e.g. "
                        "build/sim/model-tt/spec/model/tt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--commit", help="commit the run was made on (default: HEAD)")
    args = parser.parse_args(argv)

    source = Path(args.run) / "plant" / "readings.json"
    data = json.loads(source.read_text())
    for key in ("conditions", "steps", "readings"):
        if key not in data:
            raise SystemExit(f"{source} holds no {key}")
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], check=True,
                                           capture_output=True, text=True).stdout.strip()
    case = {
        "generated": (f"written by tests/cases/make_plant_readings.py from the plant readings of "
                      f"signoff sim signoff/lane.toml model --corner {args.corner}, schematic "
                      f"blocks, commit {commit}"),
        "corner": args.corner,
        **{key: data[key] for key in ("conditions", "steps", "readings")},
    }
    target = HERE / f"plant_readings_{args.corner}.json"
    target.write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
