"""Decks of the model bench: buffer records in each emphasis mode, tree edges, pad and channel ac."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import buffer_deck  # noqa: E402
import cml_tree  # noqa: E402
from enspex import channel, prbs, spice  # noqa: E402

UI = 100e-12
WARM = 0.4e-9
STEP = 1e-12

# probes of the buffer records: stage 1 input and output, the two high-pass nodes, the pads
PROBES = [
    ("input", "v(inp) - v(inn)"),
    ("stage1", "v(s1p) - v(s1n)"),
    ("filter_a", "v(xdrv.hpf_ap) - v(xdrv.hpf_an)"),
    ("filter_b", "v(xdrv.hpf_bp) - v(xdrv.hpf_bn)"),
    ("pads", "v(padp) - v(padn)"),
]

DRIVER = "XDRV s1p s1n corep coren imain iemph_a iemph_b ibias3 ibias4 vccb vdd 0 tx_driver"

# Off mode takes the emphasis tails' bases to ground, single mode that of path B only.
MODE_LINES = {
    "off": "XDRV s1p s1n corep coren imain 0 0 ibias3 ibias4 vccb vdd 0 tx_driver",
    "single": "XDRV s1p s1n corep coren imain iemph_a 0 ibias3 ibias4 vccb vdd 0 tx_driver",
    "double": DRIVER,
}
MODES = tuple(MODE_LINES)


def warm_bits():
    return [0] * int(round(WARM / UI))


def step_bits():
    """Long runs for both steps, then single and double bits of each sign."""
    bits = [1] * 12 + [0] * 12
    for width in (1, 2):
        bits += [1] * width + [0] * 6
    bits += [1] * 6
    for width in (1, 2):
        bits += [0] * width + [1] * 6
    return bits + [0] * 6


def record_bits():
    """Every bit of a buffer record from t = 0: warm-up, the step part, one PRBS7 period and two more bits."""
    return warm_bits() + step_bits() + list(prbs.prbs7(prbs.PERIOD + 2))


def record_parts():
    """First and last bit (exclusive) of the step and PRBS7 parts."""
    first = len(warm_bits())
    steps = first + len(step_bits())
    return {"step": (first, steps), "prbs": (steps, steps + prbs.PERIOD)}


def buffer_record_deck(header, netlist, mode, table, klu=False):
    """Transient of stage 1, tx_driver, pads and the 100 ohm load in one mode, with KLU when klu."""
    if mode not in MODE_LINES:
        raise ValueError(f"unknown emphasis mode {mode!r}")
    bits = record_bits()
    intervals = [(bit, UI) for bit in bits]
    stop = len(bits) * UI
    names = " ".join(name for name, _ in PROBES)
    lets = "\n".join(f"let {name} = {expression}" for name, expression in PROBES)
    control = f"run\n{lets}\nwrdata {table} {names}\n"
    text = buffer_deck.buffer_deck(header, netlist, intervals, stop, control=control,
                                   lines=buffer_deck.bias_gen_lines(), extra=buffer_deck.KLU if klu else "")
    return buffer_deck.swap(text, DRIVER, MODE_LINES[mode]), bits, stop


def read_record(table):
    time, columns = spice.read_wrdata(table, len(PROBES))
    return time, {name: columns[:, index] for index, (name, _) in enumerate(PROBES)}


# serialiser: CML 8:1 tree into stage 1 on the lane's sources, streams from lvl_up, lines from bias_gen

TREE_FIRST = cml_tree.FIRST_WINDOW
# ramp of the fitted output source
TREE_DATA_EDGE = 60e-12
TREE_SETTLE_BITS = 12
TREE_FIT_BITS = 24
TREE_LOAD = "XPRE qp qn s1p s1n ib_pre vcc_load vdd 0 tx_predriver"


def tree_bits():
    return list(prbs.prbs7(8 * ((TREE_SETTLE_BITS + TREE_FIT_BITS + 8) // 8 + 3)))


def tree_deck(header, netlist, table):
    """8:1 tree at 10 Gb/s on PRBS7, loaded by stage 1; returns the deck, its bits and the stop time.

    Output bit n leaves between TREE_FIRST + n UI and one UI later, plus the tree's delay.
    """
    bits = tree_bits()
    stop = TREE_FIRST + (TREE_SETTLE_BITS + TREE_FIT_BITS + 2) * UI
    lines = ["* serialiser edges for the model", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in cml_tree.INCLUDES] + [""]
    lines += cml_tree.bench_lines(bits, TREE_LOAD)
    # KLU halved the run at tt with the earlier square-clock sources. Its operating point leaves the
    # latches in other states, which the settle bits flush (0.15 mV against the default solver then).
    lines += ["", ".option klu", ".control", f"tran 1p {stop:.4e} 0 4p", "let serial = v(qp) - v(qn)",
              f"wrdata {table} serial", ".endc", ".end"]
    return "\n".join(lines) + "\n", bits, stop


def read_tree(table):
    time, columns = spice.read_wrdata(table, 1)
    return time, columns[:, 0]


# pads and channel: response at the pads and at the far end to one current at the driver

TRANSFER_POINTS = 2048
TRANSFER_PERIOD_POINTS = 32768
CHANNEL = ROOT / "channel" / "host_channel.spice"
NEAR_LOAD = "RLOAD padp padn 100\n"
FAR_LOAD = ("Xchannel padp padn farp farn 0 host_channel\n"
            "VCCF vccf 0 {vcc}\n"
            "XFARP farp farcp vccf vdd 0 tx_pad\nXFARN farn farcn vccf vdd 0 tx_pad\n"
            "RTERM farcp farcn 100\n")


def transfer_grid(step=STEP):
    spacing = 1 / (TRANSFER_PERIOD_POINTS * step)
    return spacing, TRANSFER_POINTS * spacing


def transfer_deck(header, netlist, end, table):
    """ac run of stage 1, tx_driver and pads, held at a one, with a differential current at the driver.

    end is 'near' (100 ohm at the pads, as the buffer records) or 'far' (channel, far pads and 100 ohm).
    """
    if end not in ("near", "far"):
        raise ValueError(f"unknown end {end!r}")
    first, last = transfer_grid()
    probe = "v(padp) - v(padn)" if end == "near" else "v(farp) - v(farn)"
    control = (f"ac lin {TRANSFER_POINTS} {first:.10e} {last:.10e}\n"
               f"let response = {probe}\nwrdata {table} response\n")
    text = buffer_deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, control=control,
                                   lines=buffer_deck.bias_gen_lines())
    text = buffer_deck.swap(text, ".tran", "* .tran")
    text = buffer_deck.swap(text, "VDP dp tp AC 0.5", "VDP dp tp")
    text = buffer_deck.swap(text, "VDN dn tn AC 0.5 180", "VDN dn tn")
    text = buffer_deck.swap(text, "XPADN padn coren vccb vdd 0 tx_pad\n",
                            "XPADN padn coren vccb vdd 0 tx_pad\nITP 0 corep AC 1\nITN 0 coren AC 1 180\n")
    if end == "far":
        text = buffer_deck.swap(text, NEAR_LOAD, FAR_LOAD)
        text = buffer_deck.swap(text, f".include {netlist}\n", f".include {netlist}\n.include {CHANNEL}\n")
    return text


def read_transfer(table):
    return channel.read_ac(table)
