"""Deck parts shared by the DAC, replica and comparator benches."""
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enspex import spice  # noqa: E402

import block_measure as measure  # noqa: E402
from buffer_deck import environment  # noqa: E402,F401

SWING_BITS = 7
EMPHASIS_BITS = 5
# swing code of the nominal main tail (6 mA at tt) until the logic trains it
NOMINAL_SWING = 64




def code_sources(prefix, code, width):
    """Static bit sources of a code at vdd levels, LSB first.

    Plain sources, because bit sources computed from a swept control voltage stopped the operating
    point from converging at ss_hot.
    """
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {{vdd*{level}}}\n"
                   for bit, level in enumerate(measure.bits(code, width)))


def alter_code(prefix, code, width, vdd):
    """Control lines that set a code's bit sources without reloading the circuit."""
    return "".join(f"alter v{prefix}{bit} dc = {vdd * level:g}\n"
                   for bit, level in enumerate(measure.bits(code, width)))


def supply(name):
    """The corner's value of vdd or vcc, as signoff sets it."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SystemExit(f"missing environment: SIGNOFF_{name.upper()}")
    return float(value)


def pins(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def bias_lines():
    """bias_gen with IREF behind 1 MOhm and en high; imain is swing_dac's reference and sink_line the replica's."""
    return ("IREF 0 iref 50u\nRIREF iref 0 1Meg\nVEN en 0 {vdd}\n"
            "XBIAS iref ib_tree ib_clk ib_lvl ib_pre ib_ref spare_a spare_b ibias3 ibias4 sink_line en vcc vdd 0 bias_gen\n")


def dac_lines(swing=NOMINAL_SWING, replica=NOMINAL_SWING, emphasis_a=0, emphasis_b=0):
    """swing_dac and emph_dac on static codes, with the emphasis enables on parameters."""
    return (code_sources("sc", swing, SWING_BITS) + code_sources("rc", replica, SWING_BITS)
            + code_sources("ea", emphasis_a, EMPHASIS_BITS) + code_sources("eb", emphasis_b, EMPHASIS_BITS)
            + "VENA en_a 0 {vdd*enable_a}\nVENB en_b 0 {vdd*enable_b}\n"
            + f"XSWING {pins('sc', SWING_BITS)} {pins('rc', SWING_BITS)} ib_ref imain irep imain_copy "
              "vcc vdd 0 swing_dac\n"
            + f"XEMPH {pins('ea', EMPHASIS_BITS)} {pins('eb', EMPHASIS_BITS)} en_a en_b imain_copy "
              "iemph_a iemph_b vcc vdd 0 emph_dac\n")


def params(**values):
    return "".join(f".param {name}={value}\n" for name, value in values.items())


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(text, folder, name):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    before = cpu_seconds()
    log = spice.run(deck)
    return log, cpu_seconds() - before


def rows(log, count):
    """Values echoed by the deck as 'row v1 v2 ...', count a line, in order."""
    found = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "row":
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise measure.MeasureError(f"unreadable row {line!r}") from error
        if len(values) != count:
            raise measure.MeasureError(f"row {line!r} holds {len(values)} values, expected {count}")
        found.append(values)
    if not found:
        raise measure.MeasureError("no rows in the log")
    return found
