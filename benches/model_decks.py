"""Decks of the model bench: buffer records in each emphasis mode, tree edges, pad and channel ac."""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import block_deck  # noqa: E402
import buffer_deck  # noqa: E402
import cml_tree  # noqa: E402
from enspex import channel, measure, prbs, spice  # noqa: E402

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


# bias of the records and ac runs

SWING_BITS = 7
EMPHASIS_BITS = 5
# emphasis index of the lane, in double mode
EMPHASIS_INDEX = 31
EMPHASIS_TABLE = ROOT / "rtl" / "emph_table.sv"


@dataclass(frozen=True)
class Bias:
    """DAC codes at which the buffer is recorded: the trained swing and replica codes and an emphasis pair."""
    swing_code: int
    replica_code: int
    code_a: int
    code_b: int

    def __post_init__(self):
        for name, width in (("swing_code", SWING_BITS), ("replica_code", SWING_BITS),
                            ("code_a", EMPHASIS_BITS), ("code_b", EMPHASIS_BITS)):
            value = getattr(self, name)
            if isinstance(value, bool) or int(value) != value or not 0 <= value < 2 ** width:
                raise ValueError(f"{name} {value!r} does not fit {width} bits")

    def as_dict(self):
        return {"model_swing_code": self.swing_code, "model_replica_code": self.replica_code,
                "model_emphasis_code_a": self.code_a, "model_emphasis_code_b": self.code_b}


def emphasis_codes(index, table=EMPHASIS_TABLE):
    """(code_a, code_b) of a boost index, read from the emphasis table of the logic."""
    pattern = re.compile(rf"5'd{int(index)}:\s*begin\s+code_a\s*=\s*5'd(\d+);\s*code_b\s*=\s*5'd(\d+);")
    found = pattern.findall(Path(table).read_text())
    if len(found) != 1:
        raise ValueError(f"boost index {index} appears {len(found)} times in {table}")
    return tuple(int(code) for code in found[0])


def lane_bias(swing_code, replica_code, index=EMPHASIS_INDEX, table=EMPHASIS_TABLE):
    """Bias of the lane deck: the trained codes and the emphasis table's pair at the lane's index."""
    return Bias(swing_code, replica_code, *emphasis_codes(index, table))


LANE_TOP = ROOT / "netlists" / "lane_top.spice"
LANE_INSTANCES = ("xbias", "xswing", "xemph")
# lane_top nets of those instances under their names in the records
RECORD_NETS = {"vcc_bias": "vccr", "vcc_swing": "vccr", "vcc_emph": "vccr", "vdd_bias": "vdd",
               "vdd_swing": "vdd", "vdd_emph": "vdd", "vss": "0", "ib_pre": "ibpre",
               **{f"swing{bit}": f"sc{bit}" for bit in range(SWING_BITS)},
               **{f"rep{bit}": f"rc{bit}" for bit in range(SWING_BITS)},
               **{f"code_a{bit}": f"ea{bit}" for bit in range(EMPHASIS_BITS)},
               **{f"code_b{bit}": f"eb{bit}" for bit in range(EMPHASIS_BITS)}}
# lane_top ports that the records drive themselves
RECORD_PORTS = {"iref", "en", "en_a", "en_b", "vcc", "vdd", "vss"}


def lane_instances(path=LANE_TOP):
    """lane_top's bias_gen, swing_dac and emph_dac instances with their nets renamed for the records.

    A lane_top port on them that the records neither rename nor drive is an error, so a new DAC pin
    cannot be left floating here.
    """
    lines = measure.spice_lines(Path(path).read_text())
    header = [line.split() for line in lines if line.startswith(".subckt lane_top ")]
    if len(header) != 1:
        raise ValueError(f"{path} defines lane_top {len(header)} times")
    ports = set(measure.positional(header[0])[2:])
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens[0] in LANE_INSTANCES:
            if tokens[0] in found:
                raise ValueError(f"{path} holds {tokens[0]} twice")
            found[tokens[0]] = tokens
    missing = [name for name in LANE_INSTANCES if name not in found]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    result = []
    for name in LANE_INSTANCES:
        nets = measure.positional(found[name])[1:-1]
        floating = sorted(net for net in nets if net in ports and net not in RECORD_NETS and net not in RECORD_PORTS)
        if floating:
            raise ValueError(f"lane_top port {', '.join(floating)} of {name} has no source in the records")
        params = [token for token in found[name][1:] if "=" in token]
        cell = measure.positional(found[name])[-1]
        result.append(" ".join([name.upper(), *(RECORD_NETS.get(net, net) for net in nets), cell, *params]))
    return result


def dac_lines(bias):
    """bias_gen, swing_dac and emph_dac as lane_top has them, with the codes of bias and both paths enabled.

    Stage 2 and the emphasis tails take their lines from the DACs, as in the lane. bias_gen's imain
    output is the replica's reference there and is left open here.
    """
    if not isinstance(bias, Bias):
        raise TypeError(f"bias must be a Bias, got {type(bias).__name__}")
    bias_gen, *dacs = lane_instances()
    return ("IREF 0 iref 50u\nRIREF iref 0 1Meg\nVEN en 0 {vdd}\n" + bias_gen + "\n"
            + block_deck.code_sources("sc", bias.swing_code, SWING_BITS)
            + block_deck.code_sources("rc", bias.replica_code, SWING_BITS)
            + block_deck.code_sources("ea", bias.code_a, EMPHASIS_BITS)
            + block_deck.code_sources("eb", bias.code_b, EMPHASIS_BITS)
            + "VENA en_a 0 {vdd}\nVENB en_b 0 {vdd}\n"
            + "".join(line + "\n" for line in dacs))


# buffer records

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


# The records and ac runs solve with KLU from zero at every corner. At ss_hot KLU finds their operating
# points by gmin stepping in seconds, where the default solver fell back on true gmin stepping for
# minutes even from nodesets carried up from 27 C. Both give the same tables within 2 uV.
def buffer_record_deck(header, netlist, mode, table, bias, klu=True):
    """Transient of stage 1, tx_driver, pads and the 100 ohm load in one mode at bias, with KLU when klu."""
    if mode not in MODE_LINES:
        raise ValueError(f"unknown emphasis mode {mode!r}")
    bits = record_bits()
    intervals = [(bit, UI) for bit in bits]
    stop = len(bits) * UI
    names = " ".join(name for name, _ in PROBES)
    lets = "\n".join(f"let {name} = {expression}" for name, expression in PROBES)
    control = f"run\n{lets}\nwrdata {table} {names}\n"
    text = buffer_deck.buffer_deck(header, netlist, intervals, stop, control=control,
                                   lines=dac_lines(bias), extra=buffer_deck.KLU if klu else "")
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


def tree_deck(header, netlist, table, klu=True):
    """8:1 tree at 10 Gb/s on PRBS7, loaded by stage 1, with KLU when klu; returns the deck, its bits
    and the stop time.

    Output bit n leaves between TREE_FIRST + n UI and one UI later, plus the tree's delay.
    """
    bits = tree_bits()
    stop = TREE_FIRST + (TREE_SETTLE_BITS + TREE_FIT_BITS + 2) * UI
    lines = ["* serialiser edges for the model", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in cml_tree.INCLUDES] + [""]
    lines += cml_tree.bench_lines(bits, TREE_LOAD)
    # KLU halved the run at tt with the earlier square-clock sources. Its operating point leaves the
    # latches in other states, which the settle bits flush (0.15 mV against the default solver then).
    lines += ["", ".option klu" if klu else "* default solver", ".control", f"tran 1p {stop:.4e} 0 4p",
              "let serial = v(qp) - v(qn)",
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


def transfer_deck(header, netlist, end, table, bias):
    """ac run of stage 1, tx_driver and pads at bias, held at a one, with a differential current at the driver.

    end is 'near' (100 ohm at the pads, as the buffer records) or 'far' (channel, far pads and 100 ohm).
    """
    if end not in ("near", "far"):
        raise ValueError(f"unknown end {end!r}")
    first, last = transfer_grid()
    probe = "v(padp) - v(padn)" if end == "near" else "v(farp) - v(farn)"
    control = (f"ac lin {TRANSFER_POINTS} {first:.10e} {last:.10e}\n"
               f"let response = {probe}\nwrdata {table} response\n")
    text = buffer_deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, control=control, lines=dac_lines(bias),
                                   extra=buffer_deck.KLU)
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
