"""ngspice runs for the benches: start-up file, batch run, measures and wrdata tables."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"doAnalyses: .*", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
]


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    """Start-up file beside the deck: the kit's compiled models and one thread."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = pdk / name
        if not path.exists():
            raise SimulationError(f"compiled model missing: {path}")
        lines.append(f"osdi {path}")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, log=None):
    """Run one deck in batch mode in its own folder and return the log text."""
    deck = Path(deck).resolve()
    folder = deck.parent
    write_spiceinit(folder)
    log = Path(log) if log else deck.with_suffix(".log")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} on {deck} (see {log})")
    for pattern in ERROR_PATTERNS:
        hit = pattern.search(text)
        if hit:
            raise SimulationError(f"{deck.name}: '{hit.group(0).strip()}' (see {log})")
    return text


MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def measures(text, names):
    """Values printed as 'name = number'; a missing or failed measure raises."""
    found = {}
    for name, value in MEASURE.findall(text):
        found[name.lower()] = value
    values = {}
    for name in names:
        key = name.lower()
        if re.search(rf"^\s*{re.escape(key)}\s*.*failed", text, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"measure {name} failed")
        if key not in found:
            raise SimulationError(f"measure {name} not in the log")
        values[name] = float(found[key])
    return values


def read_wrdata(path, count):
    """Table written by 'wrdata path v1 v2 ...': returns time and an array of count columns."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"waveform table missing: {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    time = data[:, 0]
    return time, data[:, 1::2]
