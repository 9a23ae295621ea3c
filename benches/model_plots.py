#!/usr/bin/env python3
"""Writes doc/plots/model_buffer.png and doc/plots/model_eyes.png from a model bench folder."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enspex import measure, prbs  # noqa: E402

UI = 100e-12
MODES = ("off", "single", "double")
WINDOW_BITS = 40


def buffer_plot(data, path, note):
    figure, axes = plt.subplots(len(MODES), 1, figsize=(8, 6.5), sharex=True)
    for axis, mode in zip(axes, MODES):
        time = data[f"{mode}_time"]
        keep = time < time[0] + WINDOW_BITS * UI
        shown = (time[keep] - time[0]) * 1e9
        axis.plot(shown, data[f"{mode}_transistor"][keep] * 1e3, label="schematic")
        axis.plot(shown, data[f"{mode}_model"][keep] * 1e3, "--", label="model")
        axis.set_ylabel(f"{mode} (mV)")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title(f"Pads, 100 ohm load, PRBS7: transistor buffer and model ({note})", fontsize=9)
    axes[-1].set_xlabel("time from the first PRBS7 bit (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=70)
    plt.close(figure)


def eye_plot(data, path, note):
    figure, axes = plt.subplots(1, len(MODES), figsize=(9, 3.2), sharey=True)
    for axis, mode in zip(axes, MODES):
        time, far = data[f"{mode}_far_time"], data[f"{mode}_far"]
        start = time[-1] - (prbs.PERIOD + 25) * UI
        boundary = start + measure.crossing_phase(time, far, UI, start, start + prbs.PERIOD * UI)
        for index in range(prbs.PERIOD):
            origin = boundary + (index - 0.5) * UI
            keep = (time >= origin) & (time <= origin + 2 * UI)
            axis.plot((time[keep] - origin) / UI, far[keep] * 1e3, color="C0", linewidth=0.5, alpha=0.5)
        axis.set_title(mode, fontsize=9)
        axis.set_xlabel("UI")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("far end (mV)")
    figure.suptitle(f"Model far-end eyes through the host channel, PRBS7 ({note})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=70)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="model bench folder holding model_traces.npz")
    parser.add_argument("--note", default="tt", help="run named in the titles")
    arguments = parser.parse_args()
    source = arguments.folder / "model_traces.npz"
    if not source.exists():
        raise SystemExit(f"missing: {source}")
    data = np.load(source)
    out = ROOT / "doc" / "plots"
    buffer_plot(data, out / "model_buffer.png", arguments.note)
    eye_plot(data, out / "model_eyes.png", arguments.note)


if __name__ == "__main__":
    main()
