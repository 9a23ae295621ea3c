"""Figures of the stage 4 stress bench, taken from its waveform tables."""
import math
from collections import namedtuple

import numpy as np

from enspex import plant

# device rules at every corner
VBC_INTERNAL_LIMIT = 0.5
VCE_LIMIT = 1.6
VBE_LIMIT = 1.6
LV_LIMIT = 1.32

# stage 4 rows
STAGE4_LIMITS = {"vbc_internal_max_v": VBC_INTERNAL_LIMIT, "vce_max_v": VCE_LIMIT, "steering_max": 0.88,
                 "compression_db": 1.0}
# the pad peak is held to 2.6 times the low-frequency amplitude at ss_cold only
PEAK_LIMIT = {"ss_cold": 2.6}

Terminal = namedtuple("Terminal", "vce vbe")

# The random lines of the swing error budget, each at 3 sigma in percent of the calibrated swing
# (ENSPEX TX lane architecture, Calibration and emphasis control, swing error table).
RANDOM_LINES_PCT = {"main tail against its copy": 0.8, "replica tail and strings": 2.1,
                    "main path gain resistors": 1.8, "offsets after the four-state mean": 1.0,
                    "divider mismatch": 1.0}
# A 5% step of either supply, open loop, in percent of the swing (same section, drift budget).
SUPPLY_STEP_PCT = 2.0

# amplitudes that the bench takes from its pad and stage 2 waveforms
LEVELS = ("swing", "stage2_swing", "drift", "pad_peak", "stage2_peak", "fast_stage2", "fast_pads", "slow_pads",
          "gain")


class StressError(ValueError):
    pass


def _wave(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise StressError(f"{name} is not a numeric waveform") from None
    if values.ndim != 1 or values.size == 0:
        raise StressError(f"{name} is not a non-empty 1-D waveform")
    if not np.all(np.isfinite(values)):
        raise StressError(f"{name} holds a value that is not finite")
    return values


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise StressError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise StressError(f"{name} must be positive, got {value}")
    return value


def table_columns(names, table):
    """Columns of a waveform table by name: {name: array}, one column a name."""
    names = list(names)
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError):
        raise StressError("the table is not numeric") from None
    if table.ndim != 2 or table.shape[0] == 0:
        raise StressError(f"the table has shape {table.shape}, not rows of columns")
    if table.shape[1] != len(names) or len(set(names)) != len(names):
        raise StressError(f"the table has {table.shape[1]} columns for {len(set(names))} distinct names")
    return {name: _wave(name, table[:, index]) for index, name in enumerate(names)}


def internal_vbc(vbc):
    """Largest internal Vbc of each device over the run: {device: volts}."""
    if not vbc:
        raise StressError("no internal Vbc waveform")
    return {device: float(np.max(_wave(device, wave))) for device, wave in vbc.items()}


def _node(voltages, net, device):
    if net == "0":
        return 0.0
    if net not in voltages:
        raise StressError(f"{device}: net {net} was not saved")
    return _wave(net, voltages[net])


def _same_length(device, waves):
    lengths = {np.size(wave) for wave in waves if np.ndim(wave)}
    if len(lengths) > 1:
        raise StressError(f"{device}: its nets have tables of unequal length")


def terminal_extremes(voltages, terminals):
    """Largest Vce (collector less emitter) and Vbe of each npn13G2 over the run.

    terminals holds the collector, base and emitter nets of each device, and ground is '0'.
    """
    if not terminals:
        raise StressError("no npn13G2 terminals to check")
    results = {}
    for device, nets in terminals.items():
        if len(nets) != 3:
            raise StressError(f"{device}: {len(nets)} nets, not collector, base and emitter")
        collector, base, emitter = (_node(voltages, net, device) for net in nets)
        _same_length(device, (collector, base, emitter))
        results[device] = Terminal(float(np.max(collector - emitter)), float(np.max(base - emitter)))
    return results


def lv_terminal_max(voltages, terminals):
    """Largest voltage between any two terminals of each sg13_lv device over the run: {device: volts}."""
    if not terminals:
        raise StressError("no sg13_lv terminals to check")
    results = {}
    for device, nets in terminals.items():
        if len(nets) != 4:
            raise StressError(f"{device}: {len(nets)} nets, not drain, gate, source and bulk")
        waves = [_node(voltages, net, device) for net in nets]
        _same_length(device, waves)
        results[device] = max(float(np.max(np.abs(first - second)))
                              for index, first in enumerate(waves) for second in waves[index + 1:])
    return results


def steering_max(current_p, current_n):
    """Largest difference of the two side currents over their sum, either side ahead."""
    current_p = _wave("positive side current", current_p)
    current_n = _wave("negative side current", current_n)
    if current_p.shape != current_n.shape:
        raise StressError("the side currents have unequal length")
    tail = current_p + current_n
    if np.any(tail <= 0):
        raise StressError("the side currents do not sum to a positive tail")
    return float(np.max(np.abs(current_p - current_n) / tail))


def tail_current(current_p, current_n):
    """Mean of the two side currents together over the run."""
    current_p = _wave("positive side current", current_p)
    current_n = _wave("negative side current", current_n)
    if current_p.shape != current_n.shape:
        raise StressError("the side currents have unequal length")
    return float(np.mean(current_p + current_n))


def compression_db(stage2_amplitude, gain, pad_amplitude):
    """How far the pad amplitude falls short of stage 2 times its small-signal gain, positive when short."""
    predicted = _positive("stage 2 amplitude", stage2_amplitude) * _positive("gain", gain)
    return float(20 * np.log10(predicted / _positive("pad amplitude", pad_amplitude)))


def peak_ratio(peak, swing):
    """Peak magnitude over the low-frequency amplitude, half the peak-to-peak swing."""
    return _positive("peak", peak) / (_positive("swing", swing) / 2)


def peak_shortfall_db(stage2_peak, stage2_swing, pad_peak, pad_swing):
    """How far the pad peak falls short of the stage 2 peak scaled by the ratio of the settled swings."""
    predicted = _positive("stage 2 peak", stage2_peak) * _positive("pad swing", pad_swing) / _positive(
        "stage 2 swing", stage2_swing)
    return float(20 * np.log10(predicted / _positive("pad peak", pad_peak)))


def boost_db(fast, slow):
    """The 1010 fundamental at the bit rate over that of the slow pattern."""
    return float(20 * np.log10(_positive("fast fundamental", fast) / _positive("slow fundamental", slow)))


def _devices(vbc, terminal, stage4):
    stage4 = list(stage4)
    if not stage4:
        raise StressError("no stage 4 device")
    missing = [device for device in stage4 if device not in terminal]
    if missing:
        raise StressError(f"stage 4 devices without terminals: {missing[:3]}")
    missing = [device for device in terminal if device not in vbc]
    if missing:
        raise StressError(f"devices without an internal Vbc: {missing[:3]}")
    others = sorted(device for device in terminal if device not in stage4)
    if not others:
        raise StressError("no npn13G2 outside stage 4")
    return stage4, others


def npn_figures(vbc, terminal, stage4):
    """Worst internal Vbc, terminal Vce and terminal Vbe of stage 4 and of the other npn13G2 devices.

    vbc holds each device's largest internal Vbc and terminal its Terminal, as the functions above
    give them.
    """
    stage4, others = _devices(vbc, terminal, stage4)
    return {
        "vbc_internal_max_v": max(vbc[device] for device in stage4),
        "vce_max_v": max(terminal[device].vce for device in stage4),
        "vbe_max_v": max(terminal[device].vbe for device in stage4),
        "others_vbc_internal_max_v": max(vbc[device] for device in others),
        "others_vce_max_v": max(terminal[device].vce for device in others),
        "others_vbe_max_v": max(terminal[device].vbe for device in others),
    }


def others_limit_misses(vbc, terminal, lv, stage4):
    """Rule breaches outside stage 4, a device counted once for each rule it breaks.

    Every npn13G2 is held to its internal Vbc, terminal Vce and terminal Vbe limits, and every
    sg13_lv device (lv, its largest terminal voltage) to LV_LIMIT.
    """
    _, others = _devices(vbc, terminal, stage4)
    if not lv:
        raise StressError("no sg13_lv device")
    misses = 0
    for device in others:
        misses += vbc[device] > VBC_INTERNAL_LIMIT
        misses += terminal[device].vce > VCE_LIMIT
        misses += terminal[device].vbe > VBE_LIMIT
    misses += sum(value > LV_LIMIT for value in lv.values())
    return int(misses)


def stage4_limit_misses(figures, corner):
    """Stage 4 rows past their limits at the corner."""
    limits = dict(STAGE4_LIMITS)
    if corner in PEAK_LIMIT:
        limits["peak_ratio"] = PEAK_LIMIT[corner]
    missing = [name for name in limits if name not in figures]
    if missing:
        raise StressError(f"figures missing: {missing}")
    return int(sum(figures[name] > limit for name, limit in limits.items()))


def closest_others(vbc, terminal, stage4, count=8):
    """The other npn13G2 devices nearest their internal Vbc or terminal Vce limit, nearest first."""
    _, others = _devices(vbc, terminal, stage4)
    margin = {device: min(VBC_INTERNAL_LIMIT - vbc[device], VCE_LIMIT - terminal[device].vce) for device in others}
    return sorted(others, key=lambda device: (margin[device], device))[:count]


def stage4_figures(vbc, terminal, lv, stage4, current_p, current_n, levels, corner):
    """Every figure of the stage 4 stress bench, in the order it prints them.

    levels holds the amplitudes taken from the pad and stage 2 waveforms: swing and stage2_swing
    (settled peak to peak), drift, pad_peak and stage2_peak, fast_stage2 and fast_pads (1010
    fundamentals at the bit rate), slow_pads (at the slow pattern's rate) and gain (stage 2 to
    the pads at half the bit rate).
    """
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise StressError(f"levels missing: {missing}")
    drift = float(levels["drift"])
    if not np.isfinite(drift) or drift < 0:
        raise StressError(f"the slow drift reads {drift}")

    npn = npn_figures(vbc, terminal, stage4)
    figures = {name: npn[name] for name in ("vbc_internal_max_v", "vce_max_v", "vbe_max_v")}
    figures["steering_max"] = steering_max(current_p, current_n)
    figures["compression_db"] = compression_db(levels["fast_stage2"], levels["gain"], levels["fast_pads"])
    figures["peak_shortfall_db"] = peak_shortfall_db(levels["stage2_peak"], levels["stage2_swing"],
                                                     levels["pad_peak"], levels["swing"])
    figures["peak_ratio"] = peak_ratio(levels["pad_peak"], levels["swing"])
    figures["boost_top_db"] = boost_db(levels["fast_pads"], levels["slow_pads"])
    figures["swing_mvppd"] = _positive("swing", levels["swing"]) * 1e3
    figures["slow_drift_mv"] = drift * 1e3
    figures["tail_ma"] = tail_current(current_p, current_n) * 1e3
    figures["stage2_peak_ratio"] = peak_ratio(levels["stage2_peak"], levels["stage2_swing"])
    for name in ("others_vbc_internal_max_v", "others_vce_max_v", "others_vbe_max_v"):
        figures[name] = npn[name]
    if not lv:
        raise StressError("no sg13_lv device")
    figures["lv_terminal_max_v"] = max(lv.values())
    figures["stage4_limit_misses"] = stage4_limit_misses(figures, corner)
    figures["others_limit_misses"] = others_limit_misses(vbc, terminal, lv, stage4)
    figures["devices_checked"] = len(terminal) + len(lv)
    return figures


# stimulus of the stage 4 rating

def line_tails(terminals, line):
    """Devices whose base is on a bias line and whose collector is not, sorted by name."""
    if not terminals:
        raise StressError("no npn13G2 terminals")
    tails = []
    for device, nets in terminals.items():
        if len(nets) != 3:
            raise StressError(f"{device}: {len(nets)} nets, not collector, base and emitter")
        collector, base, _ = nets
        if base == line and collector != line:
            tails.append(device)
    if not tails:
        raise StressError(f"no tail on {line}")
    return sorted(tails)


def emphasis_ratio(codes, units=32):
    """Both emphasis tails over the main tail, with each path at (0.5 + code) / units of it."""
    if codes is None or not list(codes):
        raise StressError("no emphasis code")
    codes = list(codes)
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < units:
            raise StressError(f"emphasis code {code!r} is outside 0 to {units - 1}")
    return sum((0.5 + code) / units for code in codes)


# swing bound of the stage 4 rating

def random_share(lines=RANDOM_LINES_PCT):
    """Root sum of squares of the random budget lines, as a share of the swing."""
    if not lines:
        raise StressError("no random budget line")
    try:
        values = [float(value) for value in lines.values()]
    except (TypeError, ValueError):
        raise StressError(f"random budget lines must be numbers: {lines}") from None
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise StressError(f"random budget lines must be finite and not negative: {lines}")
    return math.sqrt(sum(value ** 2 for value in values)) / 100


def calibrated_swing(params, temp_c, vcc, vdd):
    """(swing at the balance code in mVppd, one DAC step there in mV, balance code) of a plant.

    The balance code is where the offset-free replica meets the reference. On nominal devices the
    four-state mean cancels the offsets to first order and rounds to a code, and the bound's DAC
    step covers that rounding.
    """
    if params is None:
        raise StressError("no plant")
    balance = float(plant.balance_code(params, temp_c, vcc, vdd))
    if not math.isfinite(balance) or not 0 <= balance <= 127:
        raise StressError(f"the balance code reads {balance}")
    swing = float(plant.swing_mvppd(params, balance, temp_c, vcc, vdd))
    step = float(plant.swing_mvppd(params, balance + 1, temp_c, vcc, vdd)) - swing
    if not (math.isfinite(swing) and swing > 0 and math.isfinite(step) and step > 0):
        raise StressError(f"the plant gives {swing} mVppd with a step of {step} mV")
    return swing, step, balance


def swing_bound(nominal_mvppd, step_mvppd, random, supply_pct):
    """The parts of the swing bound and their sum, in mVppd.

    The bound is the nominal calibrated swing, plus the random budget at 3 sigma (random, a share)
    and the open-loop supply step (supply_pct) as shares of it, plus one DAC step.
    """
    nominal = _positive("nominal swing", nominal_mvppd)
    step = _positive("DAC step", step_mvppd)
    try:
        random = float(random)
        supply = float(supply_pct) / 100
    except (TypeError, ValueError):
        raise StressError(f"budget shares are not numbers: {random!r}, {supply_pct!r}") from None
    if not (math.isfinite(random) and random >= 0 and math.isfinite(supply) and supply >= 0):
        raise StressError(f"budget shares must be finite and not negative: {random}, {supply}")
    parts = {"nominal_swing_mvppd": nominal, "random_3sigma_mvppd": nominal * random,
             "dac_step_mvppd": step, "supply_step_mvppd": nominal * supply}
    parts["swing_bound_mvppd"] = sum(parts.values())
    return parts
