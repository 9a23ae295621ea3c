"""Drift run of the swing loop: its schedule, the plant parameters handed to the logic runner, and its figures."""
import numpy as np

NOMINAL = {"vcc": 2.5, "vdd": 1.2}
# A code moves at most every 6.6 us, so a calibration that walks a fair part of the 128 codes in four
# states needs most of a millisecond after the 26 us of bias settling.
TRAIN_S = 1e-3
RAMP_S = 2e-3
HOLD_S = 200e-6
AFTER_STEP_S = 400e-6
RAMP_C = (0.0, 100.0)
STEP_SHARE = 0.05

# blocks whose transfer the plant needs, each from its own bench at the corner
PLANT_BLOCKS = ("swing_dac", "replica", "replica_cmp", "buffer")


class DriftError(ValueError):
    pass


def schedule(vcc=NOMINAL["vcc"], vdd=NOMINAL["vdd"]):
    """Training at 0 C, a 0 to 100 C ramp with the loop running, then a 5% step of both supplies at 100 C.

    The step goes towards the other side of nominal, so a supply at its low corner steps up to
    nominal and one at nominal or above steps down, and the step never leaves the supply range.
    """
    def stepped(value, nominal):
        return value + STEP_SHARE * nominal if value < nominal else value - STEP_SHARE * nominal

    step_at = TRAIN_S + RAMP_S + HOLD_S
    points = [
        (0.0, RAMP_C[0], vcc, vdd),
        (TRAIN_S, RAMP_C[0], vcc, vdd),
        (TRAIN_S + RAMP_S, RAMP_C[1], vcc, vdd),
        (step_at, RAMP_C[1], vcc, vdd),
        (step_at, RAMP_C[1], stepped(vcc, NOMINAL["vcc"]), stepped(vdd, NOMINAL["vdd"])),
        (step_at + AFTER_STEP_S, RAMP_C[1], stepped(vcc, NOMINAL["vcc"]), stepped(vdd, NOMINAL["vdd"])),
    ]
    return {"trained_at_s": TRAIN_S,
            "points": [{"time_s": t, "temperature_c": c, "vcc_v": a, "vdd_v": d} for t, c, a, d in points]}


def plant_parameters(blocks, corner=None):
    """Parameter file of the loop plant from the block figures; every block the plant needs must be there.

    blocks maps a block name to its figures (for the buffer: swing at the nominal tail and its slopes).
    """
    missing = [name for name in PLANT_BLOCKS if name not in blocks]
    return {"corner": corner, "blocks": {name: blocks[name] for name in PLANT_BLOCKS if name in blocks},
            "missing": missing}


def _column(trace, name):
    try:
        values = np.array([float(entry[name]) for entry in trace])
    except (KeyError, TypeError, ValueError) as error:
        raise DriftError(f"trace entry without a numeric {name}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise DriftError(f"trace {name} holds values that are not finite")
    return values


def figures(trace, drift_schedule):
    """Swing excursion from its trained value after training, and the temperature span and supply step run.

    The trained swing is the last one logged at or before the end of training. Temperature and vcc
    are read from the trace, so the figures say what the logic ran through, not what was asked.
    """
    if not isinstance(trace, list) or len(trace) < 3:
        raise DriftError("trace must be a list of three entries or more")
    time = _column(trace, "time_s")
    if np.any(np.diff(time) < 0):
        raise DriftError("trace time is not sorted")
    swing = _column(trace, "swing")
    temperature = _column(trace, "temperature_c")
    vcc = _column(trace, "vcc_v")
    trained_at = float(drift_schedule["trained_at_s"])
    before = np.flatnonzero(time <= trained_at)
    after = time > trained_at
    if len(before) == 0 or not np.any(after):
        raise DriftError("trace does not cover both training and drift")
    trained = swing[before[-1]]
    if trained <= 0:
        raise DriftError(f"trained swing {trained} is not positive")
    running = time >= trained_at
    return {"swing_drift_pct": float(100 * np.max(np.abs(swing[after] - trained)) / trained),
            "ramp_span_c": float(np.max(temperature[running]) - np.min(temperature[running])),
            "supply_step_pct": float(100 * (np.max(vcc[running]) - np.min(vcc[running])) / NOMINAL["vcc"]),
            "trained_swing_mvppd": float(trained * 1e3)}
