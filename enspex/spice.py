"""ngspice runs for the benches: start-up file, batch run, measures and wrdata tables."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from enspex import measure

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


# Hot corners are reached from START_C by a dc sweep of the temperature in TEMP_STEP_C steps.
START_C = 27.0
TEMP_STEP_C = 7.5
SWEEP_ITERATIONS = 200

ANALYSES = (".tran", ".ac", ".op", ".dc", ".noise")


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


def unfinished_tables(paths, stop=None):
    """Indices of the wrdata tables that are missing, empty or garbled, or, with stop given, end short
    of it, as the table of a transient that ngspice aborted does."""
    unfinished = []
    for index, path in enumerate(paths):
        path = Path(path)
        lines = [line for line in path.read_text().split("\n") if line.strip()] if path.is_file() else []
        try:
            last = float(lines[-1].split()[0]) if lines else None
        except ValueError:
            last = None
        if last is None or (stop is not None and not last >= stop * (1 - 1e-9)):
            unfinished.append(index)
    return unfinished


# starts at a hot corner

def temperature_sweep(temp_c, start_c=START_C):
    """dc command that solves at start_c and steps the temperature to temp_c."""
    temp_c, start_c = float(temp_c), float(start_c)
    for value in (temp_c, start_c):
        if not np.isfinite(value) or not -60 <= value <= 200:
            raise SimulationError(f"temperature {value} C is outside the model range")
    if abs(temp_c - start_c) < 1e-9:
        return f"dc temp {start_c:g} {start_c:g} 1"
    steps = int(np.ceil(abs(temp_c - start_c) / TEMP_STEP_C - 1e-9))
    return f"dc temp {start_c:g} {temp_c:g} {(temp_c - start_c) / steps:.6g}"


def node_voltages(raw):
    """Node voltages of the last point of a raw file."""
    names, data = measure.read_ngspice_raw(raw)
    return {name.lower()[2:-1]: data[-1, index] for index, name in enumerate(names)
            if name.lower().startswith("v(") and name.endswith(")")}


def nodesets(state):
    """Nodeset lines for node voltages; nodes inside compiled models cannot take one."""
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(state.items()) if "#" not in node]


# KLU takes no nodeset on a node without a diagonal entry of its own: a node tied only to rppd (the
# kit's r3_cmc model) or held by a voltage source.
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
ACTIVE_MODELS = ("npn13g2", "sg13_lv_nmos", "sg13_lv_pmos")
NODESET = re.compile(r"^\.nodeset v\(([^)]+)\)=\S+$", re.IGNORECASE)


def held_nodes(text):
    """Nodes of the voltage-defined elements (V, B, E, H) on the top level of a netlist."""
    nodes, depth = set(), 0
    for line in measure.spice_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word[0] in "vbeh":
            nodes.update(line.split()[1:3])
    return nodes - {"0"}


def klu_nodesets(lines, cells_text, top_text):
    """The nodeset lines that KLU can take, for a top level of top_text over the cells of cells_text.

    A node is dropped when a voltage source holds it, or when it touches a kit resistor and no
    transistor. Every line must be a plain nodeset of one node.
    """
    text = cells_text + "\n" + top_text
    resistive = {node for device in measure.mos_devices(text, RESISTOR_MODELS, 3) for node in device[1:3]}
    active = {node for device in measure.mos_devices(text, ACTIVE_MODELS, 4) for node in device[1:]}
    held = held_nodes(top_text)
    kept = []
    for line in lines:
        match = NODESET.match(line.strip())
        if not match:
            raise SimulationError(f"not a nodeset of one node: {line!r}")
        node = match.group(1).lower()
        if node in held or (node in resistive and node not in active):
            continue
        kept.append(line)
    return kept


def circuit_only(text):
    """The deck without its analyses, control block and .end."""
    kept, control = [], False
    for line in text.splitlines():
        word = line.strip().split(" ")[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word not in ANALYSES + (".end",):
            kept.append(line)
    if control:
        raise SimulationError("control block without .endc")
    return "\n".join(kept) + "\n"


def with_nodesets(text, lines):
    """The deck with nodeset lines placed before its control block, or before .end."""
    rows = text.splitlines()
    for index, line in enumerate(rows):
        if line.strip().lower() in (".control", ".end"):
            return "\n".join(rows[:index] + list(lines) + rows[index:]) + "\n"
    raise SimulationError("deck has neither a control block nor .end")


def warm_start(text, folder, name, temp_c):
    """Nodesets that carry the deck's circuit from START_C to temp_c by a dc sweep of the temperature.

    At ss_hot the kit's devices give no operating point in plain Newton iterations, and dynamic
    gmin stepping from zero fails there, so ngspice falls back on true gmin stepping, which takes
    minutes. From these nodesets dynamic gmin stepping completes.
    """
    deck = Path(folder) / f"{name}_start.sp"
    raw = deck.with_suffix(".raw").name
    deck.write_text(circuit_only(text) + f".option itl2={SWEEP_ITERATIONS}\n.control\n{temperature_sweep(temp_c)}\n"
                    f"write {raw}\n.endc\n.end\n")
    run(deck)
    state = node_voltages(deck.with_suffix(".raw"))
    if not state:
        raise SimulationError(f"{deck.name} wrote no node voltages")
    return nodesets(state)
