"""The pad capacitance deck on stand-in pads with a known capacitance."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enspex import spice  # noqa: E402

DECK = (ROOT / "benches" / "pad.sp").read_text()
HEADER = ".param vcc=2.5 vdd=1.2\n"


def junction(bias):
    """Capacitance in fF of the stand-in junction: 200 fF, vj 0.7 V, grading 0.5."""
    return 200 / math.sqrt(1 + bias / 0.7)


def run_deck(folder, pad):
    deck = Path(folder) / "pad_case.sp"
    body = DECK.split("\n", 1)[1]
    deck.write_text(DECK.split("\n", 1)[0] + "\n" + HEADER + pad + body)
    return spice.measures(spice.run(deck), ["cpad_low_ff", "cpad_high_ff", "cpad_ff"])


def test_fixed_capacitor(tmp_path):
    pad = ".subckt tx_pad pad core vcc vdd vss\nC1 pad vss 150f\nR1 pad core 1\n.ends\n"
    values = run_deck(tmp_path, pad)
    assert values["cpad_ff"] == pytest.approx(150, rel=1e-3)


def test_junction_to_ground_worst_at_high_bias(tmp_path):
    pad = (".subckt tx_pad pad core vcc vdd vss\nD1 vss pad dpad\nR1 pad core 1\n.ends\n"
           ".model dpad d(is=1e-30 cjo=200f vj=0.7 m=0.5)\n")
    values = run_deck(tmp_path, pad)
    assert values["cpad_low_ff"] == pytest.approx(junction(1.4), rel=1e-2)
    assert values["cpad_high_ff"] == pytest.approx(junction(1.9), rel=1e-2)
    assert values["cpad_ff"] == pytest.approx(junction(1.9), rel=1e-2)


def test_junction_to_vcc_worst_at_low_bias(tmp_path):
    pad = (".subckt tx_pad pad core vcc vdd vss\nD1 pad vcc dpad\nR1 pad core 1\n.ends\n"
           ".model dpad d(is=1e-30 cjo=200f vj=0.7 m=0.5)\n")
    values = run_deck(tmp_path, pad)
    assert values["cpad_ff"] == pytest.approx(junction(1.1), rel=1e-2)


def test_missing_pad_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_deck(tmp_path, "")
