"""Writes rtl/emph_table.sv from the boosts that the buffer bench measured for candidate code pairs.

Run the buffer bench at tt on the candidates, then this script on what it wrote:
    EMPH_CANDIDATES=$PWD/benches/emph_candidates.csv signoff sim signoff/lane.toml buffer --corner tt
    build/venv/bin/python benches/emph_table.py build/signoff/lane.sim.buffer/spec/buffer/tt/candidates.csv
"""
import sys
from pathlib import Path

import block_measure as measure

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "benches/emph_table.py"


def read_candidates(path):
    """(boost_db, code_a, code_b) from lines 'code_a,code_b,boost_db'."""
    candidates = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 3:
            raise measure.MeasureError(f"{path}: unreadable line {line!r}")
        try:
            candidates.append((float(fields[2]), int(fields[0]), int(fields[1])))
        except ValueError as error:
            raise measure.MeasureError(f"{path}: unreadable line {line!r}") from error
    return candidates


def main(path):
    candidates = read_candidates(path)
    chosen = measure.choose_table(candidates)
    pairs = [candidates[index][1:] for index in chosen]
    if pairs[0] != (0, 0):
        raise measure.MeasureError("index 0 must be the pair with no emphasis code")
    (ROOT / "rtl").mkdir(exist_ok=True)
    (ROOT / "rtl" / "emph_table.sv").write_text(measure.write_table(pairs, GENERATOR))
    for index, choice in enumerate(chosen):
        boost, code_a, code_b = candidates[choice]
        print(f"{index:2d}  a {code_a:2d}  b {code_b:2d}  {boost:7.3f} dB")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: emph_table.py CANDIDATES_CSV")
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (measure.MeasureError, OSError) as error:
        print(f"emph_table failed: {error}")
        sys.exit(1)
