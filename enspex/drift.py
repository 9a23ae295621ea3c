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

# Every step is 5% of the supply before it and stays inside the specified range, the nominal
# plus or minus 5%. It is taken at both ends of the ramp.
SUPPLY_STEP = 0.05
SUPPLY_NOMINAL_V = {"vcc": 2.5, "vdd": 1.2}
SUPPLY_TOLERANCE = 0.05
RAMP_LOW_C = 0.0
RAMP_HIGH_C = 100.0
ENDS_C = (RAMP_LOW_C, RAMP_HIGH_C)

# tries at a step whose code changed at the step itself, each one pair of records earlier
STEP_ATTEMPTS = 3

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
        "loop_fault": max(record["loop_fault"] for record in records),
        "trained": trained,
    }


def summary(runs):
    """Figures over every drift run of a plant.

    A run in which loop_fault rose has failed, so it is counted and gives no drift figure. The
    swing drift is the largest excursion of the other runs, or None when every run faulted. The
    ramp span is the least of the runs that step at the top of the ramp, and the supply step the
    least of them all.
    """
    if not runs:
        raise DriftError("no drift run to take figures from")
    clean = [run for run in runs if not run["loop_fault"]]
    ramps = [run for run in runs if run["end_c"] == RAMP_HIGH_C]
    if not ramps:
        raise DriftError("no drift run went up the ramp")
    worst = max(clean, key=lambda run: run["swing_drift_pct"]) if clean else None
    return {
        "drift_runs": len(runs),
        "drift_loop_fault": len(runs) - len(clean),
        "swing_drift_pct": None if worst is None else worst["swing_drift_pct"],
        "worst": worst,
        "ramp_span_c": min(run["ramp_span_c"] for run in ramps),
        "supply_step_pct": min(run["supply_step_pct"] for run in runs),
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


def supply_range(supply):
    nominal = SUPPLY_NOMINAL_V[supply]
    return nominal * (1 - SUPPLY_TOLERANCE), nominal * (1 + SUPPLY_TOLERANCE)


def inside(value, limits):
    low, high = limits
    return low * (1 - 1e-9) <= value <= high * (1 + 1e-9)


def supply_steps(vcc, vdd):
    """The 5% steps that stay inside the specified range, each (supply, sign, vcc_v, vdd_v).

    From a supply at the low end of its range the step goes up, from the high end down, and
    from the nominal both ways. The supplies are those after the step, with a value that lands
    within rounding of the range's edge put on it.
    """
    steps = []
    for supply, value in (("vcc", vcc), ("vdd", vdd)):
        limits = supply_range(supply)
        if not inside(value, limits):
            raise DriftError(f"{supply} of {value:g} V lies outside its specified range "
                             f"{limits[0]:g} to {limits[1]:g} V")
        for sign in (1, -1):
            after = value * (1 + sign * SUPPLY_STEP)
            if not inside(after, limits):
                continue
            after = min(max(after, limits[0]), limits[1])
            steps.append((supply, sign, after, vdd) if supply == "vcc" else
                         (supply, sign, vcc, after))
        if not any(step[0] == supply for step in steps):
            raise DriftError(f"no 5% step of {supply} from {value:g} V stays inside its range")
    return steps


def drift_schedule(corner, start_us, ramp_us, hold_us, end_c, step=None, step_us=None,
                   step_hold_us=0.0, seed=0):
    """One drift run: from the corner to 0 C, a hold there, and for end_c = 100 C the ramp and a
    hold at 100 C. A step (supply, sign, vcc_v, vdd_v) goes on at step_us, by default the end
    of the hold at end_c, and the run stops step_hold_us later. Without a step it stops there.

    Returns the schedule, the (first, last) instants of the hold at each end, and step_us.
    """
    temp_c, vcc, vdd = corner
    approach_us = abs(temp_c - RAMP_LOW_C) / (RAMP_HIGH_C - RAMP_LOW_C) * ramp_us
    low_us = start_us + approach_us
    ramp_start_us = low_us + hold_us
    ramp_end_us = ramp_start_us + ramp_us
    holds = {RAMP_LOW_C: (low_us, ramp_start_us), RAMP_HIGH_C: (ramp_end_us, ramp_end_us + hold_us)}
    if end_c not in holds:
        raise DriftError(f"a drift run ends at {RAMP_LOW_C:g} or {RAMP_HIGH_C:g} C, not {end_c}")
    first, last = holds[end_c]
    step_us = last if step_us is None else float(step_us)
    if not first <= step_us <= last:
        raise DriftError(f"a step at {step_us:g} us lies outside the hold from {first:g} to "
                         f"{last:g} us")

    points = [[0.0, temp_c, vcc, vdd], [start_us, temp_c, vcc, vdd], [low_us, RAMP_LOW_C, vcc, vdd]]
    if end_c == RAMP_HIGH_C:
        points += [[ramp_start_us, RAMP_LOW_C, vcc, vdd], [ramp_end_us, RAMP_HIGH_C, vcc, vdd]]
    points.append([step_us, end_c, vcc, vdd])
    stop_us = step_us
    if step is not None:
        points.append([step_us, end_c, step[2], step[3]])
        stop_us = step_us + step_hold_us
    schedule = {"stop_us": stop_us, "points": points, "seed": int(seed), "trace_every": 1,
                "events": [{"t_us": 0.0, "write": ["CTRL", CTRL_LOOP_ONLY]}]}
    return schedule, holds, step_us


def target_code(params, codes, trained_swing, end_c, step):
    """The lowest or highest code of the hold, whichever the step takes further from the trained
    swing open loop; ties go to the highest."""
    _, _, vcc, vdd = step
    low, high = min(codes), max(codes)
    away = {code: abs(model.swing_mvppd(params, code, end_c, vcc, vdd) - trained_swing)
            for code in (low, high)}
    return high if away[high] >= away[low] else low


def step_instants(records, hold, code):
    """Instants halfway between two records of the hold that both hold code, latest first."""
    first, last = hold
    inside_hold = [index for index, record in enumerate(records)
                   if first <= record["t_us"] <= last]
    if len(inside_hold) < 2:
        raise DriftError(f"the trace holds no hold from {first:g} to {last:g} us")
    pairs = [index for index in inside_hold[:-1]
             if index + 1 in inside_hold and records[index]["swing_code"] == code
             and records[index + 1]["swing_code"] == code]
    if not pairs:
        raise DriftError(f"the code never held {code} for two decisions from {first:g} to {last:g} us")
    return [0.5 * (records[index]["t_us"] + records[index + 1]["t_us"]) for index in reversed(pairs)]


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
    """Training, then the 0 to 100 C ramp with the loop running and every 5% supply step that
    stays in range at each end of it, one run a step and an end.

    A first run without a step goes through both holds. Since the logic and plant are seeded,
    every stepped run repeats it up to its step, so the step can be put at an instant where the
    main code sits at the end of its dither that the step takes furthest from the trained swing.
    Every decision is traced, and each run's excursion is taken against the swing at the end of
    calibration over every decision from there to the end of the run.
    """
    params = model.load(plant)
    corner = corner_conditions(params, conditions)
    _, vcc, vdd = corner
    steps = supply_steps(vcc, vdd)
    ramp_us = ramp_time(params, vcc, vdd) if ramp_us is None else float(ramp_us)
    hold_us = hold_rounds * ROUND_US
    step_hold_us = step_hold_rounds * ROUND_US
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cpu_s = 0.0

    # run without a step; calibration that repeated a pass ends after the planned approach
    start_us = SETTLE_US + (PASS_DECISIONS + 2 * 64) * DECISION_US
    for _ in range(2):
        schedule, holds, _ = drift_schedule(corner, start_us, ramp_us, hold_us, RAMP_HIGH_C,
                                            seed=seed)
        probe, used = run(params, schedule, work / "probe.json", work / "drift_sim")
        cpu_s += used
        records = records_of(probe)
        trained = trained_state(records)
        if trained["cal_fail"]:
            raise DriftError("calibration failed, so there is no trained swing to drift from")
        if trained["t_us"] <= start_us - ROUND_US:
            break
        start_us = trained["t_us"] + 4 * ROUND_US
    else:
        raise DriftError(f"calibration ended at {trained['t_us']:g} us, after the approach")

    runs = []
    for end_c in ENDS_C:
        first, last = holds[end_c]
        codes = [record["swing_code"] for record in records if first <= record["t_us"] <= last]
        for step in steps:
            code = target_code(params, codes, trained["swing_mvppd"], end_c, step)
            instants = step_instants(records, holds[end_c], code)
            name = f"{step[0]}_{'up' if step[1] > 0 else 'down'}_{end_c:g}c"
            for attempt, step_us in enumerate(instants[:STEP_ATTEMPTS], start=1):
                schedule, _, _ = drift_schedule(corner, start_us, ramp_us, hold_us, end_c, step,
                                                step_us, step_hold_us, seed)
                trace_file = work / f"drift_{name}.json"
                trace, used = run(params, schedule, trace_file, work / "drift_sim")
                cpu_s += used
                result = figures(trace)
                if result["step_code"] == code:
                    break
            else:
                raise DriftError(f"run {name}: the step never met code {code}")
            runs.append({**result, "name": name, "end_c": end_c, "step": list(step),
                         "target_code": code, "attempts": attempt, "ramp_us": ramp_us,
                         "trace": trace, "trace_file": str(trace_file)})

    return {**summary(runs), "runs": runs, "trained": trained, "ramp_us": ramp_us,
            "conditions": corner, "steps": steps, "cpu_s": cpu_s, "probe": probe}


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
