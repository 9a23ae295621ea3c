#!/usr/bin/env python3
"""Writes channel/host_channel.spice and doc/plots/channel_loss.png from the channel's line parameters."""
import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "host_channel.spice"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

LIGHT = 299792458.0
Z0 = 50.0
F_LOSS = 5e9
TARGET_LOSS_DB = 14.25

# Branch corners span the fit band with a decade to spare below and above, so the
# fitted R(f) and G(f) have no edge droop inside 10 MHz to 40 GHz.
FIT_BAND = (10e6, 40e9)
CORNERS = np.logspace(np.log10(10e6), np.log10(60e9), 6)

# The ladder keeps this share of each segment's delay and the T line carries the rest.
LADDER_DELAY_SHARE = 0.1
SECTION_DELAY = 4e-12


@dataclass
class Segment:
    name: str
    length: float           # m
    permittivity: float     # effective, at 5 GHz
    loss_tangent: float
    rdc: float              # ohm/m, signal and return
    rskin: float            # ohm/m at 1 GHz, roughness included


# Segments, host side first
def segments(host_length):
    return [
        # 3 mil stripline, half-ounce copper, standard FR-4 with rough foil
        Segment("trace", host_length, 3.9, 0.022, 15.0, 198.0),
        # press-fit connector and its vias, as an equivalent line
        Segment("connector", 0.010, 3.0, 0.010, 20.0, 300.0),
        # module edge microstrip up to the gold fingers
        Segment("edge", 0.030, 3.2, 0.015, 10.0, 134.0),
    ]


def fit_grid():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)


def branch_shape(f):
    """Response of one branch with its value taken as 1 at high frequency."""
    x = f[:, None] / CORNERS[None, :]
    return 1j * x / (1 + 1j * x)


def fit_skin(segment):
    """Parallel R-L branches whose series sum follows rskin*sqrt(f)*(1+j), in ohm/m."""
    f = fit_grid()
    shape = branch_shape(f)
    target = segment.rskin * np.sqrt(f / 1e9)
    weight = target + segment.rdc
    matrix = np.vstack([shape.real / weight[:, None], shape.imag / weight[:, None]])
    resistance, _ = nnls(matrix, np.concatenate([target / weight] * 2))
    return resistance


def fit_dielectric(segment):
    """Series R-C branches whose conductance follows 2*pi*f*C*tan(delta), in S/m."""
    f = fit_grid()
    target = 2 * math.pi * f * line_capacitance(segment) * segment.loss_tangent
    conductance, _ = nnls(branch_shape(f).real / target[:, None], np.ones(len(f)))
    return conductance


def line_inductance(segment):
    return Z0 * math.sqrt(segment.permittivity) / LIGHT


def line_capacitance(segment):
    return math.sqrt(segment.permittivity) / (LIGHT * Z0)


def delay(segment):
    return segment.length * math.sqrt(segment.permittivity) / LIGHT


@dataclass
class LineModel:
    """Per-metre arms of one segment: Rdc, external L and C, and the loss branches.

    series_branches are parallel R-L branches (ohm at high frequency) and
    shunt_branches series R-C branches (S at high frequency), all on CORNERS.
    """
    segment: Segment
    inductance: float
    capacitance: float
    series_branches: np.ndarray
    shunt_branches: np.ndarray

    def series(self, f):
        loss = (branch_shape(f) * self.series_branches).sum(axis=1)
        return self.segment.rdc + loss + 2j * math.pi * f * self.inductance

    def shunt(self, f):
        loss = (branch_shape(f) * self.shunt_branches).sum(axis=1)
        return loss + 2j * math.pi * f * self.capacitance


def continuous_model(segment):
    """The board line itself: skin loss in the series arm, dielectric loss in the shunt arm.

    The reactance of the loss branches at 5 GHz is taken off the external L and C,
    so the line is 50 ohm there.
    """
    skin = fit_skin(segment)
    dielectric = fit_dielectric(segment)
    f = np.array([F_LOSS])
    omega = 2 * math.pi * F_LOSS
    internal_l = (branch_shape(f)[0] * skin).sum().imag / omega
    dispersive_c = (branch_shape(f)[0] * dielectric).sum().imag / omega
    return LineModel(segment, line_inductance(segment) - internal_l,
                     line_capacitance(segment) - dispersive_c, skin, dielectric)


def ladder_model(segment, share):
    """Arms with only the given share of the delay and the loss of the whole line.

    With a tenth of the line's L and C, skin loss kept in the series arm alone
    would raise the ladder's impedance far above 50 ohm below a few GHz. So each
    loss is split evenly between the arms, the other arm taking its dual
    (Z0^2 * Y as parallel R-L, Z / Z0^2 as series R-C). Then Z / Y stays Z0^2 and
    sqrt(Z * Y) keeps the line's loss and dispersion to first order.
    """
    line = continuous_model(segment)
    series = line.series_branches / 2 + Z0**2 * line.shunt_branches / 2
    shunt = line.shunt_branches / 2 + line.series_branches / (2 * Z0**2)
    f = np.array([F_LOSS])
    omega = 2 * math.pi * F_LOSS
    dispersive_delay = (branch_shape(f)[0] * series).sum().imag / omega / Z0
    external_delay = share * delay(segment) / segment.length - dispersive_delay
    if external_delay <= 0:
        raise ValueError(f"{segment.name}: delay share {share} leaves no external L or C")
    return LineModel(segment, Z0 * external_delay, external_delay / Z0, series, shunt)


def section_count(segment):
    return max(1, math.ceil(LADDER_DELAY_SHARE * delay(segment) / SECTION_DELAY))


# Two-port algebra
def identity(f):
    one = np.ones_like(f, dtype=complex)
    zero = np.zeros_like(f, dtype=complex)
    return np.array([[one, zero], [zero, one]])


def cascade(first, second):
    return np.einsum("ijf,jkf->ikf", first, second)


def series_element(z):
    return np.array([[np.ones_like(z), z], [np.zeros_like(z), np.ones_like(z)]])


def shunt_element(y):
    return np.array([[np.ones_like(y), np.zeros_like(y)], [y, np.ones_like(y)]])


def continuous_line(model, f):
    z = model.series(f)
    y = model.shunt(f)
    gamma = np.sqrt(z * y) * model.segment.length
    zc = np.sqrt(z / y)
    return np.array([[np.cosh(gamma), zc * np.sinh(gamma)], [np.sinh(gamma) / zc, np.cosh(gamma)]])


def lossless_line(delay_s, f):
    theta = 2 * math.pi * f * delay_s
    return np.array([[np.cos(theta), 1j * Z0 * np.sin(theta)], [1j * np.sin(theta) / Z0, np.cos(theta)]])


def ladder(model, count, f):
    """Pi sections: half shunt, then series and shunt arms, the last shunt halved."""
    step = model.segment.length / count
    z = model.series(f) * step
    y = model.shunt(f) * step
    matrix = shunt_element(y / 2)
    for index in range(count):
        matrix = cascade(matrix, series_element(z))
        matrix = cascade(matrix, shunt_element(y if index < count - 1 else y / 2))
    return matrix


def s_parameters(matrix):
    (a, b), (c, d) = matrix
    denominator = a + b / Z0 + c * Z0 + d
    return 2 / denominator, (a + b / Z0 - c * Z0 - d) / denominator


def physical_channel(host_length, f):
    matrix = identity(f)
    for segment in segments(host_length):
        matrix = cascade(matrix, continuous_line(continuous_model(segment), f))
    return matrix


def ladder_channel(host_length, f):
    matrix = identity(f)
    removed = 0.0
    for segment in segments(host_length):
        matrix = cascade(matrix, ladder(ladder_model(segment, LADDER_DELAY_SHARE), section_count(segment), f))
        removed += (1 - LADDER_DELAY_SHARE) * delay(segment)
    return cascade(matrix, lossless_line(removed, f)), removed


def loss_db(matrix):
    return -20 * np.log10(np.abs(s_parameters(matrix)[0]))


def solve_host_length():
    """Trace length for the target loss at 5 GHz, rounded to 1 mm."""
    f = np.array([F_LOSS])
    exact = brentq(lambda length: loss_db(ladder_channel(length, f)[0])[0] - TARGET_LOSS_DB, 0.05, 0.5)
    return round(exact, 3)


# Netlist
def number(value):
    return f"{value:.6g}"


def arm_lines(model, count):
    """Element lines of one series arm (a to b) and one shunt arm (a to vss) of a segment."""
    step = model.segment.length / count
    series = [f"rdc a s0 {number(model.segment.rdc * step)}",
              f"lext s0 s1 {number(model.inductance * step)}"]
    node = "s1"
    kept = [(r, fc) for r, fc in zip(model.series_branches, CORNERS) if r > 0]
    for index, (resistance, corner) in enumerate(kept, start=1):
        end = "b" if index == len(kept) else f"s{index + 1}"
        r = resistance * step
        series.append(f"rloss{index} {node} {end} {number(r)}")
        series.append(f"lloss{index} {node} {end} {number(r / (2 * math.pi * corner))}")
        node = end
    shunt = [f"cext a vss {{portion*{number(model.capacitance * step)}}}"]
    kept = [(g, fc) for g, fc in zip(model.shunt_branches, CORNERS) if g > 0]
    for index, (conductance, corner) in enumerate(kept, start=1):
        g = conductance * step
        shunt.append(f"rloss{index} a d{index} {{{number(1 / g)}/portion}}")
        shunt.append(f"closs{index} d{index} vss {{portion*{number(g / (2 * math.pi * corner))}}}")
    return series, shunt


def netlist(host_length):
    parts = segments(host_length)
    models = [ladder_model(segment, LADDER_DELAY_SHARE) for segment in parts]
    counts = [section_count(segment) for segment in parts]
    removed = sum((1 - LADDER_DELAY_SHARE) * delay(segment) for segment in parts)
    f = np.array([F_LOSS])
    loss = loss_db(ladder_channel(host_length, f)[0])[0]

    lines = [
        "* generated by channel/make_channel.py from its line parameters; edit that script, not this file",
        f"* loss {loss:.2f} dB at 5 GHz into 50 ohm per side, delay {sum(delay(s) for s in parts) * 1e9:.3f} ns",
        "",
        "* two uncoupled 50 ohm lines, so the differential impedance is 100 ohm",
        ".subckt host_channel inp inn outp outn vss",
        "xlinep inp outp vss host_channel_line",
        "xlinen inn outn vss host_channel_line",
        ".ends host_channel",
        "",
        ".subckt host_channel_line in out vss",
    ]
    node = "in"
    index = 0
    for segment, count in zip(parts, counts):
        lines.append(f"* {segment.name}: {segment.length * 1e3:.0f} mm, {count} sections")
        lines.append(f"xenter_{segment.name} {node} vss host_channel_{segment.name}_shunt portion=0.5")
        for section in range(count):
            index += 1
            end = f"n{index}"
            lines.append(f"xseries{index} {node} {end} host_channel_{segment.name}_series")
            portion = "0.5" if section == count - 1 else "1"
            lines.append(f"xshunt{index} {end} vss host_channel_{segment.name}_shunt portion={portion}")
            node = end
    lines.append("* delay taken out of the ladders")
    lines.append(f"tdelay {node} vss out vss z0={number(Z0)} td={number(removed)} rel=10")
    lines.append(".ends host_channel_line")

    for segment, model, count in zip(parts, models, counts):
        series, shunt = arm_lines(model, count)
        lines += ["", f".subckt host_channel_{segment.name}_series a b"] + series
        lines += [f".ends host_channel_{segment.name}_series"]
        lines += ["", f".subckt host_channel_{segment.name}_shunt a vss portion=1"] + shunt
        lines += [f".ends host_channel_{segment.name}_shunt"]
    return "\n".join(lines) + "\n"


def plot(host_length, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 20e9, 800)
    model, _ = ladder_channel(host_length, f)
    reference = physical_channel(host_length, f)
    point = loss_db(ladder_channel(host_length, np.array([F_LOSS]))[0])[0]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(f / 1e9, loss_db(reference), color="0.6", lw=2.5, label="continuous RLGC line")
    axes.plot(f / 1e9, loss_db(model), color="C0", lw=1, label="ladder and T line (netlist)")
    axes.plot([5], [point], "o", color="C3")
    axes.annotate(f"{point:.2f} dB at 5 GHz", (5, point), textcoords="offset points", xytext=(8, -12))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_xlim(0, 20)
    axes.grid(alpha=0.3)
    axes.set_ylim(bottom=0)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("host_channel, two-port evaluation in make_channel.py (channel model)", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args()
    host_length = solve_host_length()
    NETLIST.write_text(netlist(host_length))
    if not args.no_plot:
        plot(host_length, PLOT)


if __name__ == "__main__":
    main()
