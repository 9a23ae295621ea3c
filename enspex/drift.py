"""Training and drift runs of the lane logic against the loop plant, and the drift figures."""
import json
import math
import resource
from pathlib import Path

from enspex import logic_sim
from enspex import plant as model

WORD_US = 0.0064
DECISION_US = 64 * WORD_US
SETTLE_US = 4096 * WORD_US
PASS_DECISIONS = 448
TIMEOUT_DECISIONS = 2048

# Every trip code can move one step per round of the four states (64 decisions), so the main
# code follows a moving balance at one code per round at most.
ROUND_US = 64 * DECISION_US

# The ramp is stretched until the balance code moves at most one code per 4 rounds, so the
# trip codes lag it by about a quarter of a step. The holds at 0 and 100 C let them catch up
# before the ramp and before the step.
RAMP_MIN_US = 1000.0
ROUNDS_PER_CODE = 4
HOLD_ROUNDS = 8
STEP_HOLD_ROUNDS = 16

SUPPLY_STEP = 0.05
RAMP_LOW_C = 0.0
RAMP_HIGH_C = 100.0

# Drift runs write CTRL with tx_en low, because the swing does not depend on the data and
# Icarus runs faster with data off.
CTRL_LOOP_ONLY = 6

STATES = ("settle", "calibrate", "ready", "failed")
NUMBERS = ("t_us", "temp_c", "vcc_v", "vdd_v", "swing_mvppd")
CODES = ("swing_code", "replica_code")
FLAGS = ("cal_done", "cal_fail", "loop_fault")
SUPPLIES = {"vcc": "vcc_v", "vdd": "vdd_v"}


class DriftError(ValueError):
    """A trace that is missing, empty or garbled, or a run that cannot give the figures."""


# trace checks

def records_of(trace):
    """The records of a trace (a dict or a JSON file), each checked for its fields and order."""
    if isinstance(trace, (str, Path)):
        path = Path(trace)
        if not path.exists():
            raise DriftError(f"missing trace: {path}")
        try:
            trace = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DriftError(f"garbled trace {path}: {error}") from error
    if not isinstance(trace, dict) or not isinstance(trace.get("records"), list):
        raise DriftError("a trace is a dict with a list of records")
    records = trace["records"]
    if not records:
        raise DriftError("the trace holds no records")
    last = -math.inf
    for index, record in enumerate(records):
        where = f"record {index}"
        if not isinstance(record, dict):
            raise DriftError(f"{where} is not a dict")
        for name in NUMBERS:
            value = record.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise DriftError(f"{where}: {name} is {value!r}")
        for name in CODES:
            check_code(record.get(name), f"{where}: {name}")
        trips = record.get("trips")
        if not isinstance(trips, list) or len(trips) != 4:
            raise DriftError(f"{where}: trips is {trips!r}, not four codes")
        for trip in trips:
            check_code(trip, f"{where}: trips")
        for name in FLAGS:
            if record.get(name) not in (0, 1) or isinstance(record.get(name), bool):
                raise DriftError(f"{where}: {name} is {record.get(name)!r}")
        if record.get("state") not in STATES:
            raise DriftError(f"{where}: state is {record.get('state')!r}")
        if record["swing_mvppd"] <= 0.0 or record["vcc_v"] <= 0.0 or record["vdd_v"] <= 0.0:
            raise DriftError(f"{where}: a swing or supply is not positive")
        if record["t_us"] <= last:
            raise DriftError(f"{where}: time {record['t_us']} us does not follow {last} us")
        last = record["t_us"]
    return records


def check_code(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 127:
        raise DriftError(f"{where} is {value!r}, not a 7-bit code")


def mean_code(trips):
    """Main code the logic sets from four trip codes, each taken half a step above its trip."""
    return min((sum(trips) + 4) // 4, 127)


# figures

def trained_state(records):
    """Codes and swing at the end of calibration: the first ready record, or the failed state.

    The first ready record comes before the first tracking vote, so it holds the code that
    calibration set.
    """
    for index, record in enumerate(records):
        if record["state"] == "ready":
            if record["cal_done"] != 1 or record["cal_fail"] != 0:
                raise DriftError(f"ready at {record['t_us']} us without cal_done alone")
            if record["swing_code"] != mean_code(record["trips"]):
                raise DriftError(f"ready at {record['t_us']} us with code {record['swing_code']}, "
                                 f"not the mean of trips {record['trips']}")
            return trained_summary(record, index)
        if record["state"] == "failed":
            if record["cal_fail"] != 1:
                raise DriftError(f"failed at {record['t_us']} us without cal_fail")
            return trained_summary(record, index)
    raise DriftError(f"the trace ends at {records[-1]['t_us']} us before calibration did")


def trained_summary(record, index):
    return {
        "index": index,
        "t_us": record["t_us"],
        "swing_code": record["swing_code"],
        "replica_code": record["replica_code"],
        "trips": list(record["trips"]),
        "cal_done": record["cal_done"],
        "cal_fail": record["cal_fail"],
        "swing_mvppd": record["swing_mvppd"],
        "temp_c": record["temp_c"],
        "vcc_v": record["vcc_v"],
        "vdd_v": record["vdd_v"],
    }


def swing_excursion(records, trained):
    """Largest swing excursion from the trained value after training, in percent, signed.

    Returns (percent, t_us, swing_mvppd) of the first record where the excursion is largest.
    """
    after = records[trained["index"]:]
    reference = trained["swing_mvppd"]
    worst = max(after, key=lambda record: abs(record["swing_mvppd"] - reference))
    percent = 100.0 * (worst["swing_mvppd"] - reference) / reference
    return percent, worst["t_us"], worst["swing_mvppd"]


def ramp_span(records, trained):
    temps = [record["temp_c"] for record in records[trained["index"]:]]
    return max(temps) - min(temps)


def supply_step(records, trained):
    """Largest jump of either supply between two records after training, as a share of its value.

    Returns (supply, signed percent, index of the first record after the jump), or
    (None, 0.0, None) when no supply moves.
    """
    best = (None, 0.0, None)
    for index in range(trained["index"] + 1, len(records)):
        for supply, key in SUPPLIES.items():
            before = records[index - 1][key]
            percent = 100.0 * (records[index][key] - before) / before
            if abs(percent) > abs(best[1]):
                best = (supply, percent, index)
    return best


def figures(trace):
    """The drift figures of a trace that runs from reset through training, ramp and step."""
    records = records_of(trace)
    trained = trained_state(records)
    if trained["cal_fail"]:
        raise DriftError("calibration failed, so there is no trained swing to drift from")
    percent, worst_us, worst_swing = swing_excursion(records, trained)
    supply, step_percent, step_index = supply_step(records, trained)
    return {
        "swing_drift_pct": abs(percent),
        "swing_excursion_pct": percent,
        "worst_t_us": worst_us,
        "worst_swing_mvppd": worst_swing,
        "ramp_span_c": ramp_span(records, trained),
        # float noise of v * 1.05 is rounded away, far below any step that matters
        "supply_step_pct": round(abs(step_percent), 9),
        "supply_stepped": supply,
        "step_sign": 0 if supply is None else int(math.copysign(1, step_percent)),
        "step_t_us": None if step_index is None else records[step_index]["t_us"],
        "step_code": None if step_index is None else records[step_index]["swing_code"],
        "loop_fault": max(record["loop_fault"] for record in records[trained["index"]:]),
        "trained": trained,
    }


# schedules

def corner_conditions(params, conditions):
    if conditions is None:
        return params.temp_ref_c, params.vcc_nominal_v, params.vdd_nominal_v
    temp_c, vcc, vdd = (float(value) for value in conditions)
    return temp_c, vcc, vdd


def ramp_time(params, vcc, vdd):
    """Ramp length from 0 to 100 C, slow enough for the loop to follow the balance code."""
    move = abs(model.balance_code(params, RAMP_HIGH_C, vcc, vdd)
               - model.balance_code(params, RAMP_LOW_C, vcc, vdd))
    return max(RAMP_MIN_US, ROUNDS_PER_CODE * ROUND_US * move)


def stepped(vcc, vdd, supply, sign):
    factor = 1.0 + sign * SUPPLY_STEP
    return (vcc * factor, vdd) if supply == "vcc" else (vcc, vdd * factor)


def choose_step(params, code, trained_swing, vcc, vdd):
    """Supply and sign of the 5% step that moves the swing furthest from its trained value.

    The swing jumps open loop at the step and then walks monotonically to where the loop
    settles, so the worst point of each candidate is one of those two ends.
    """
    before = model.balance_code(params, RAMP_HIGH_C, vcc, vdd)
    scores = []
    for supply in SUPPLIES:
        for sign in (1, -1):
            new_vcc, new_vdd = stepped(vcc, vdd, supply, sign)
            settled = code + model.balance_code(params, RAMP_HIGH_C, new_vcc, new_vdd) - before
            ends = [model.swing_mvppd(params, value, RAMP_HIGH_C, new_vcc, new_vdd)
                    for value in (code, settled)]
            scores.append((max(abs(end - trained_swing) for end in ends), supply, sign))
    best = max(score for score, _, _ in scores)
    # ties go to the first candidate, VCC up
    for score, supply, sign in scores:
        if score == best:
            return supply, sign


def drift_schedule(corner, start_us, ramp_us, hold_us, step_us, step_hold_us, supply, sign, seed):
    temp_c, vcc, vdd = corner
    approach_us = abs(temp_c - RAMP_LOW_C) / (RAMP_HIGH_C - RAMP_LOW_C) * ramp_us
    low_us = start_us + approach_us
    ramp_start_us = low_us + hold_us
    ramp_end_us = ramp_start_us + ramp_us
    if step_us is None:
        step_us = ramp_end_us + hold_us
    new_vcc, new_vdd = stepped(vcc, vdd, supply, sign)
    points = [
        [0.0, temp_c, vcc, vdd],
        [start_us, temp_c, vcc, vdd],
        [low_us, RAMP_LOW_C, vcc, vdd],
        [ramp_start_us, RAMP_LOW_C, vcc, vdd],
        [ramp_end_us, RAMP_HIGH_C, vcc, vdd],
        [step_us, RAMP_HIGH_C, vcc, vdd],
        [step_us, RAMP_HIGH_C, new_vcc, new_vdd],
    ]
    schedule = {"stop_us": step_us + step_hold_us, "points": points, "seed": int(seed),
                "trace_every": 1, "events": [{"t_us": 0.0, "write": ["CTRL", CTRL_LOOP_ONLY]}]}
    return schedule, ramp_end_us, step_us


# runs

def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(params, schedule, trace, work):
    start = child_cpu_s()
    result = logic_sim.simulate(params, schedule, trace, work=work)
    return result, child_cpu_s() - start


def train(plant, seed, work, conditions=None):
    """The logic from reset to ready (or failed) against the plant at the given conditions.

    plant: PlantParams, a dict of its fields or a JSON file. conditions: (temp_c, vcc_v,
    vdd_v), by default the plant's reference temperature and nominal supplies.
    """
    params = model.load(plant)
    temp_c, vcc, vdd = corner_conditions(params, conditions)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cpu_s = 0.0

    # A short run covers one calibration pass; a run to the time-out follows only when the
    # first did not end calibration.
    lengths = (SETTLE_US + (PASS_DECISIONS + 2 * 64) * DECISION_US,
               SETTLE_US + (TIMEOUT_DECISIONS + PASS_DECISIONS) * DECISION_US)
    for stop_us in lengths:
        schedule = {"stop_us": stop_us, "points": [[0.0, temp_c, vcc, vdd]], "seed": int(seed),
                    "trace_every": 1}
        trace, used = run(params, schedule, work / "train.json", work / "train_sim")
        cpu_s += used
        records = records_of(trace)
        if records[-1]["state"] in ("ready", "failed"):
            break
    trained = trained_state(records)
    return {**trained, "conditions": (temp_c, vcc, vdd), "cpu_s": cpu_s, "trace": trace,
            "trace_file": str(work / "train.json")}


def drift(plant, seed, work, conditions=None, ramp_us=None, hold_rounds=HOLD_ROUNDS,
          step_hold_rounds=STEP_HOLD_ROUNDS):
    """Training, then a 0 to 100 C ramp with the loop running, then a 5% supply step at 100 C.

    The temperature first moves from the training conditions to 0 C at the ramp's rate. The
    step goes on the supply and sign that move the swing furthest, at an instant where the
    main code sits at the upper code of its dither over the hold before the step. Every
    decision is traced, and the excursion is taken against the swing at the end of
    calibration over every decision from there to the end of the run.
    """
    params = model.load(plant)
    corner = corner_conditions(params, conditions)
    _, vcc, vdd = corner
    ramp_us = ramp_time(params, vcc, vdd) if ramp_us is None else float(ramp_us)
    hold_us = hold_rounds * ROUND_US
    step_hold_us = step_hold_rounds * ROUND_US
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    # first guess of the step from the equations, with the code one above the balance's floor
    # as calibration leaves it when the offsets cancel
    code = math.floor(model.balance_code(params, RAMP_HIGH_C, vcc, vdd)) + 1
    trained_code = math.floor(model.balance_code(params, *corner)) + 1
    trained_guess = model.swing_mvppd(params, trained_code, *corner)
    supply, sign = choose_step(params, code, trained_guess, vcc, vdd)

    start_us = SETTLE_US + (PASS_DECISIONS + 2 * 64) * DECISION_US
    step_us = None
    cpu_s = 0.0
    passes = 0
    while True:
        passes += 1
        if passes > 4:
            raise DriftError("no schedule put the step at the upper code of the dither")
        schedule, ramp_end_us, planned_us = drift_schedule(
            corner, start_us, ramp_us, hold_us, step_us, step_hold_us, supply, sign, seed)
        trace_file = work / f"drift_{passes}.json"
        trace, used = run(params, schedule, trace_file, work / "drift_sim")
        cpu_s += used
        records = records_of(trace)
        trained = trained_state(records)
        if trained["cal_fail"]:
            raise DriftError("calibration failed, so there is no trained swing to drift from")

        # calibration that repeated a pass ends after the planned start of the approach
        if trained["t_us"] > start_us - ROUND_US:
            start_us = trained["t_us"] + 4 * ROUND_US
            step_us = None
            continue

        window = [index for index, record in enumerate(records)
                  if ramp_end_us <= record["t_us"] <= planned_us]
        if len(window) < 2:
            raise DriftError("the trace holds no hold at 100 C before the step")
        upper = max(records[index]["swing_code"] for index in window)
        choice = choose_step(params, upper, trained["swing_mvppd"], vcc, vdd)
        first_after = window[-1] + 1
        at_step = (first_after < len(records)
                   and records[window[-1]]["swing_code"] == upper
                   and records[first_after]["swing_code"] == upper)
        if at_step and choice == (supply, sign):
            break

        # Move the step between the last two records of the hold that both hold the upper
        # code. The rerun is the same up to there, because the logic and plant are seeded.
        supply, sign = choice
        pairs = [index for index in window[:-1]
                 if records[index]["swing_code"] == upper
                 and records[index + 1]["swing_code"] == upper]
        if at_step:
            step_us = planned_us
        elif pairs:
            step_us = 0.5 * (records[pairs[-1]]["t_us"] + records[pairs[-1] + 1]["t_us"])
        else:
            raise DriftError(f"the code never held its upper value {upper} for two decisions")

    result = figures(trace)
    if result["step_code"] != upper:
        raise DriftError(f"the step met code {result['step_code']}, not the upper code {upper}")
    return {**result, "upper_code": upper, "ramp_us": ramp_us, "conditions": corner,
            "passes": passes, "cpu_s": cpu_s, "trace": trace, "trace_file": str(trace_file)}


def with_offsets(plant, comparator_share, replica_share):
    """Plant with sample offsets given as shares of swing, as the logic bench sets them.

    The replica offset is a share of the replica output at balance (the reference drop) and
    the comparator offset a share of the tapped reference at the latch.
    """
    params = model.load(plant)
    reference = model.reference_mv(params, params.temp_ref_c)
    changes = model.dump(params)
    changes["comparator_offset_mv"] = comparator_share * params.tap_reference * reference
    changes["replica_offset_mv"] = replica_share * reference
    return model.load(changes)
