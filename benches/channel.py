#!/usr/bin/env python3
"""Channel bench: differential S21 and a one-UI pulse through the host channel netlist."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enspex import channel, spice  # noqa: E402

CHANNEL = ROOT / "channel" / "host_channel.spice"
STEP = 1e-12
STOP = 6e-9
START = 100e-12
WIDTH = 100e-12
EDGE = 10e-12

# Sources of 1 V per side, so the open-circuit differential source is 2 V and
# v(outp) - v(outn) is Sdd21 directly in the ac run.
DECK = """* channel bench: differential S21 and one-UI pulse
.include {header}
.include {channel}

vp sp 0 dc 0 ac 1 pwl(0 0 {t0} 0 {t1} 1 {t2} 1 {t3} 0)
vn sn 0 dc 0 ac -1 pwl(0 0 {t0} 0 {t1} -1 {t2} -1 {t3} 0)
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn 0 host_channel
rlp outp 0 50
rln outn 0 50

.option noinit

.control
set wr_vecnames=0
ac lin 4000 10meg 40000meg
let s21 = v(outp) - v(outn)
let s21db = db(s21)
meas ac spice_loss_db find s21db at=5e9
wrdata ac.txt s21

tran {step} {stop} 0 {step}
let pulse = v(outp) - v(outn)
meas tran spice_peak max pulse
wrdata tran.txt pulse
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    for path in (header, CHANNEL):
        if not path.exists():
            raise SystemExit(f"missing: {path}")

    deck = folder / "channel.sp"
    deck.write_text(DECK.format(
        header=header.resolve(), channel=CHANNEL,
        t0=f"{START - EDGE / 2:.6g}", t1=f"{START + EDGE / 2:.6g}",
        t2=f"{START + WIDTH - EDGE / 2:.6g}", t3=f"{START + WIDTH + EDGE / 2:.6g}",
        step=f"{STEP:.6g}", stop=f"{STOP:.6g}"))
    log = spice.run(deck)
    figures = spice.measures(log, ["spice_loss_db", "spice_peak"])

    frequency, s21 = channel.read_ac(folder / "ac.txt")
    loss = channel.loss_db(frequency, s21, 5e9)
    if abs(loss + figures["spice_loss_db"]) > 0.01:
        raise SystemExit(f"loss from the table ({loss:.3f} dB) and from ngspice "
                         f"({-figures['spice_loss_db']:.3f} dB) disagree")

    time, pulse = channel.read_tran(folder / "tran.txt")
    grid = np.arange(0, STOP - STEP / 2, STEP)
    source = channel.trapezoid(grid, START - EDGE / 2, WIDTH, EDGE, 2.0)
    reference = channel.response_from_s21(frequency, s21, STEP, source) / 2
    measured = channel.resample(time, pulse, grid)
    if abs(measured.max() - figures["spice_peak"]) > 1e-3 * figures["spice_peak"]:
        raise SystemExit("pulse table and ngspice disagree on the peak")

    print(f"loss_5ghz_db = {loss:.4f}")
    print(f"pulse_error_pct = {channel.pulse_error_pct(measured, reference):.4f}")


if __name__ == "__main__":
    main()
