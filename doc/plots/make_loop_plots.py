#!/usr/bin/env python3
"""Training and drift plots of the logic against the plant at its defaults, and the offset runs."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from enspex import drift  # noqa: E402
from enspex import plant as model  # noqa: E402

HERE = Path(__file__).resolve().parent
SEED = 1
SOURCE = ("RTL in Icarus against the plant equations at their defaults, seed 1, "
          "doc/plots/make_loop_plots.py")

# The budget slopes are assumptions for a stress run, not block figures: stage 4 gain falling
# 6% from 0 to 100 C in the main path and the replica alike, and 2% of swing open loop for a
# 5% step of either supply, seen by the replica too.
BUDGET_SLOPES = dict(main_gain_temp_per_c=-6e-4, replica_gain_temp_per_c=-6e-4,
                     main_gain_vcc_per_v=0.02 / 0.125, replica_gain_vcc_per_v=0.02 / 0.125,
                     dac_vdd_per_v=0.02 / 0.06)

# comparator and replica offsets as shares of swing, then slopes
SAMPLES = [
    ("defaults, comparator +3%, replica +4%", 0.03, 0.04, {}),
    ("defaults, comparator -3%, replica +4%", -0.03, 0.04, {}),
    ("budget slopes, comparator +3%, replica +4%", 0.03, 0.04, BUDGET_SLOPES),
    ("budget slopes, comparator -3%, replica +4%", -0.03, 0.04, BUDGET_SLOPES),
]


def column(records, name):
    return [record[name] for record in records]


def plot_training(result, path):
    records = result["trace"]["records"]
    end = result["index"] + 64
    shown = records[:end]
    times = column(shown, "t_us")
    figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=90)
    for state in range(4):
        axes.step(times, [record["trips"][state] for record in shown], where="post",
                  linewidth=1.0, label=f"trip code, state {state}")
    axes.step(times, column(shown, "replica_code"), where="post", color="0.6", linewidth=0.6,
              label="replica code")
    axes.step(times, column(shown, "swing_code"), where="post", color="k", linewidth=1.6,
              label="main swing code")

    # state boundaries
    for previous, record in zip(shown, shown[1:]):
        if record["state"] != previous["state"]:
            axes.axvline(record["t_us"], color="0.3", linestyle=":", linewidth=0.8)
            axes.text(record["t_us"] + 2, 4, record["state"], fontsize=7)
    axes.set_xlabel("time from the release of reset (us)")
    axes.set_ylabel("code")
    axes.set_ylim(0, 127)
    axes.legend(fontsize=6, loc="upper right", ncol=2)
    axes.set_title(f"Model figure: training at {result['conditions'][0]:g} C, main code "
                   f"{result['swing_code']}, {result['swing_mvppd']:.1f} mVppd\n{SOURCE}",
                   fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_drift(result, path):
    records = result["trace"]["records"]
    trained = result["trained"]
    shown = records[trained["index"]:]
    times = column(shown, "t_us")
    reference = trained["swing_mvppd"]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7.0, 5.6), dpi=90)

    axes[0].plot(times, [100.0 * (value / reference - 1) for value in column(shown, "swing_mvppd")],
                 color="k", linewidth=1.0)
    axes[0].axhline(0.0, color="0.6", linewidth=0.6)
    axes[0].plot([result["worst_t_us"]], [result["swing_excursion_pct"]], "o", color="r",
                 markersize=4)
    axes[0].set_ylabel("swing from\ntrained (%)")
    axes[1].step(times, column(shown, "swing_code"), where="post", color="k", linewidth=1.0)
    axes[1].set_ylabel("main code")
    axes[2].plot(times, column(shown, "temp_c"), color="tab:red", linewidth=1.0)
    axes[2].set_ylabel("temperature\n(C)")
    for key, label in (("vcc_v", "VCC"), ("vdd_v", "VDD")):
        axes[3].plot(times, [100.0 * (value / trained[key] - 1) for value in column(shown, key)],
                     linewidth=1.0, label=label)
    axes[3].set_ylabel("supply from\ntrained (%)")
    axes[3].legend(fontsize=6, loc="upper left")
    axes[3].set_xlabel("time from the release of reset (us)")
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(7)
    axes[0].set_title(f"Model figure: drift from {trained['swing_mvppd']:.1f} mVppd, largest "
                      f"excursion {result['swing_excursion_pct']:+.2f}%, ramp "
                      f"{result['ramp_us']:g} us, {result['supply_stepped'].upper()} step "
                      f"{result['step_sign'] * result['supply_step_pct']:+.0f}%\n{SOURCE}",
                      fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def summary(name, result):
    trained = result["trained"]
    worst = result["worst"]
    text = (f"{name}: trained code {trained['swing_code']}, replica code "
            f"{trained['replica_code']}, trips {trained['trips']}, trained swing "
            f"{trained['swing_mvppd']:.2f} mVppd, {result['drift_runs']} runs, "
            f"{result['drift_loop_fault']} with loop_fault, ramp_span_c = "
            f"{result['ramp_span_c']:g}, supply_step_pct = {result['supply_step_pct']:g}, ramp "
            f"{result['ramp_us']:g} us, {result['cpu_s']:.1f} CPU s")
    if worst is None:
        return text + ", no run without loop_fault"
    return (text + f", swing_drift_pct = {result['swing_drift_pct']:.3f} in run {worst['name']} "
            f"({worst['swing_excursion_pct']:+.3f}% at {worst['worst_t_us']:.1f} us, step at code "
            f"{worst['target_code']})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "loop_plots"))
    parser.add_argument("--no-offsets", action="store_true", help="skip the offset and slope runs")
    args = parser.parse_args(argv)
    work = Path(args.work)
    params = model.PlantParams()

    trained = drift.train(params, SEED, work / "train")
    print(f"train at defaults: code {trained['swing_code']}, replica code "
          f"{trained['replica_code']}, trips {trained['trips']}, cal_done {trained['cal_done']}, "
          f"cal_fail {trained['cal_fail']}, {trained['swing_mvppd']:.2f} mVppd, "
          f"{trained['cpu_s']:.1f} CPU s")
    plot_training(trained, HERE / "training_trace.png")

    result = drift.drift(params, SEED, work / "drift")
    print(summary("drift at defaults", result))
    plot_drift({**result["worst"], "trained": result["trained"]}, HERE / "drift_trace.png")

    if not args.no_offsets:
        for index, (name, comparator, replica, slopes) in enumerate(SAMPLES):
            sample = drift.with_offsets(model.PlantParams(**slopes), comparator, replica)
            print(summary(f"drift, {name}", drift.drift(sample, SEED, work / f"sample{index}")))


if __name__ == "__main__":
    main()
