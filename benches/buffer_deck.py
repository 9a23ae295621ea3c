"""Deck parts shared by the output buffer benches."""
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enspex import spice  # noqa: E402

# KLU in place of the default sparse solver. At ss_hot the default needed true gmin stepping for about
# 90 s an operating point and 30 ms a factorisation, where KLU found the point by dynamic gmin stepping in
# 5 s and factored ten times faster. Every deck that uses it must still fail on a missed operating point.
KLU = ".option klu\n"

# CML input at the top level, single-ended
SWING = 0.3
EDGE = 25e-12
SOURCE_OHM = 50


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"missing environment: {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.exists():
            raise SystemExit(f"missing file: {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def pwl(intervals, edge=EDGE, start=0.0):
    """PWL points (time, 0 or -SWING) for (bit, duration) intervals, edges starting at each boundary."""
    level = {1: 0.0, 0: -SWING}
    time = start
    previous = intervals[0][0]
    points = [(0.0, level[previous])]
    for bit, duration in intervals:
        if bit != previous:
            points.append((time, level[previous]))
            points.append((time + edge, level[bit]))
            previous = bit
        time += duration
    points.append((time, level[previous]))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points), time


def invert(intervals):
    return [(1 - bit, duration) for bit, duration in intervals]


def source_lines(name, positive, reference, ac, points, breakpoints=True):
    """A PWL data source between positive and reference, with its ac stimulus.

    Without breakpoints the PWL is a B-source expression of time, which sets no breakpoints, so the
    step limit alone sets the time points across the edges.
    """
    if breakpoints:
        return f"V{name} {positive} {reference} {ac} PWL({points})\n"
    values = points.split()
    if len(values) < 4 or len(values) % 2:
        raise ValueError("PWL points must come in two pairs or more")
    pairs = ", ".join(f"{time}, {level}" for time, level in zip(values[0::2], values[1::2]))
    edge = f"{positive}_edge"
    return f"V{name} {positive} {edge} {ac}\nB{name} {edge} {reference} V=pwl(time, {pairs})\n"


def npn_line(name, current):
    """Bench copy of the npn line reference: diode npn over a 5 kOhm rppd, buffered."""
    return (f"IREF{name} vccr nref{name} {current:.6e}\n"
            f"XQREF{name} nref{name} nref{name} eref{name} 0 npn13G2\n"
            f"XRREF{name} eref{name} 0 0 rppd w=0.5u l=9.6u\n"
            f"E{name} {name} 0 nref{name} 0 1\n")


def nmos_line(name, current=50e-6):
    return (f"IREF{name} vdd {name} {current:.6e}\n"
            f"XMREF{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=0.5u\n")


def bias_gen_lines(main=None, emphasis=None):
    """The lines from bias_gen itself, with IREF behind 1 MOhm and en high.

    main and emphasis, when given, are the IREF of extra bias_gen instances that feed imain and both
    emphasis lines, which stand in for the swing and emphasis DACs at a raised setting.
    """
    main_node = "imain_fixed" if main is not None else "imain"
    emphasis_nodes = ("iemph_a_fixed", "iemph_b_fixed") if emphasis is not None else ("iemph_a", "iemph_b")
    text = ("IREF 0 iref 50u\nRIREF iref 0 1Meg\nVEN en 0 {vdd}\n"
            f"XBIAS iref ib_tree ib_clk ib_lvl ibpre {main_node} {emphasis_nodes[0]} {emphasis_nodes[1]} ibias3 ibias4 "
            "sink_line en vccr vdd 0 bias_gen\n")
    for name, current, outputs in (("main", main, "imain m_a m_b"), ("emph", emphasis, "e_main iemph_a iemph_b")):
        if current is None:
            continue
        prefix = name[0]
        text += (f"IREF{name} 0 iref_{name} {current:.6e}\nRIREF{name} iref_{name} 0 1Meg\n"
                 f"XBIAS{name} iref_{name} {prefix}_tree {prefix}_clk {prefix}_lvl {prefix}_pre {outputs} "
                 f"{prefix}_3 {prefix}_4 {prefix}_ref en vccr vdd 0 bias_gen\n")
    return text


def bench_lines(emphasis):
    return (npn_line('ibpre', 50e-6) + npn_line('imain', 50e-6) + npn_line('iemph_a', emphasis[0])
            + npn_line('iemph_b', emphasis[1]) + npn_line('ibias3', 50e-6) + nmos_line('ibias4'))


# stage 1's real previous stage: the last cml_sel of the CML tree, with a clk_ef holding its a side selected
SELECTOR_OHM = 500
SELECTOR_EDGE = 30e-12


def selector_lines():
    """cml_sel (1 mA, 300 Ohm loads) driving stage 1, its a inputs from the bench through a latch's 500 Ohm."""
    return ("* previous stage: cml_sel with a selected by a static clock through clk_ef\n"
            "VCKP ckp_s vccb -0.15\nVCKN ckn_s vccb -0.55\nRCKP ckp_s ckp 50\nRCKN ckn_s ckn 50\n"
            "XCLK ckp ckn kp kn ib_clk vccb vdd 0 clk_ef\n"
            "VBP bp_s vccb -0.3\nVBN bn_s vccb 0\n"
            f"RBP bp_s selbp {SELECTOR_OHM}\nRBN bn_s selbn {SELECTOR_OHM}\n"
            f"RSP dp selap {SELECTOR_OHM}\nRSN dn selan {SELECTOR_OHM}\n"
            "XSEL selap selan selbp selbn kp kn inp inn ib_tree vccb vdd 0 cml_sel itail=1m\n"
            "XWQP inp 0 cparasitic c=10f\nXWQN inn 0 cparasitic c=10f\n")


def buffer_deck(header, netlist, intervals, stop, emphasis=(50e-6, 50e-6), extra="", control="",
                step="2p", max_step="4p", pads=True, lines=None, driver="source", breakpoints=True):
    """Stage 1, tx_driver, pads and a 100 Ohm differential load, driven by a top-level CML source.

    driver "selector" puts the real previous stage (cml_sel) between the source and stage 1.
    breakpoints False drives the source from a B-source PWL that sets no breakpoints.
    """
    lines = lines if lines is not None else bench_lines(emphasis)
    edge = SELECTOR_EDGE if driver == "selector" else EDGE
    points_p, _ = pwl(intervals, edge=edge)
    points_n, _ = pwl(invert(intervals), edge=edge)
    pad_lines = ("XPADP padp corep vccb vdd 0 tx_pad\nXPADN padn coren vccb vdd 0 tx_pad\n" if pads else
                 "XCPP corep 0 cparasitic c=200f\nXCPN coren 0 cparasitic c=200f\nVSP corep padp 0\nVSN coren padn 0\n")
    if driver == "selector":
        source = selector_lines()
    elif driver == "source":
        source = f"RSP dp inp {SOURCE_OHM}\nRSN dn inn {SOURCE_OHM}\n"
    else:
        raise ValueError(f"unknown driver {driver!r}")
    return f"""* output buffer bench
.include {header}
.include {netlist}

* supplies
VCCB vccb 0 {{vcc}}
VCCR vccr 0 {{vcc}}
VDD vdd 0 {{vdd}}

* bias lines
{lines}
* top-level CML source
VTP tp 0 {{vcc}}
VTN tn 0 {{vcc}}
{source_lines("DP", "dp", "tp", "AC 0.5", points_p, breakpoints)}{source_lines("DN", "dn", "tn", "AC 0.5 180", points_n, breakpoints)}{source}
* buffer, pads and far load
XPRE inp inn s1p s1n ibpre vccb vdd 0 tx_predriver
XDRV s1p s1n corep coren imain iemph_a iemph_b ibias3 ibias4 vccb vdd 0 tx_driver
{pad_lines}RLOAD padp padn 100
{extra}
.tran {step} {stop:.6e} 0 {max_step}
.control
{control}
.endc
.end
"""


def swap(text, old, new):
    """Replace a deck fragment that must be there."""
    if old not in text:
        raise spice.SimulationError(f"deck fragment not found: {old.strip()!r}")
    return text.replace(old, new)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck_text, folder, name):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(deck_text)
    before = cpu_seconds()
    log = spice.run(deck)
    return log, cpu_seconds() - before
