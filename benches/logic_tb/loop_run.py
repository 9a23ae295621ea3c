"""Loop runner: the logic against the plant over a schedule of temperature, supplies and events."""
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

import harness
from enspex import plant as model


def record(dut, plant, t_us, temp_c, vcc, vdd):
    trips_word = int(dut.u_logic.trips.value)
    code = int(dut.swing_code.value)
    return {
        "t_us": round(t_us, 4),
        "temp_c": temp_c,
        "vcc_v": vcc,
        "vdd_v": vdd,
        "state": harness.STATES[int(dut.u_logic.state.value)],
        "swing_code": code,
        "replica_code": int(dut.replica_code.value),
        "trips": [(trips_word >> (7 * index)) & 0x7F for index in range(4)],
        "swing_mvppd": model.swing_mvppd(plant.params, code, temp_c, vcc, vdd),
        "cal_done": int(dut.cal_done.value),
        "cal_fail": int(dut.cal_fail.value),
        "loop_fault": int(dut.loop_fault.value),
        "en_a": int(dut.en_a.value),
        "en_b": int(dut.en_b.value),
        "code_a": int(dut.code_a.value),
        "code_b": int(dut.code_b.value),
    }


async def play_events(dut, plant, events, origin_us):
    for event in sorted(events, key=lambda item: float(item["t_us"])):
        wait_us = origin_us + float(event["t_us"]) - harness.now_ns() / 1000.0
        if wait_us > 0:
            await Timer(round(wait_us * 1e6), "ps")
        if "write" in event:
            name, value = event["write"]
            await harness.write(dut, name, int(value))
        elif "stuck" in event:
            plant.stuck = None if event["stuck"] is None else int(event["stuck"])
        else:
            raise ValueError(f"unknown schedule event {event}")


@cocotb.test()
async def run_schedule(dut):
    params = model.load(os.environ["LOGIC_PLANT"])
    schedule = json.loads(Path(os.environ["LOGIC_SCHEDULE"]).read_text())
    points = schedule.get("points") or [(0.0, params.temp_ref_c, params.vcc_nominal_v,
                                         params.vdd_nominal_v)]
    every = int(schedule.get("trace_every", 16))
    if every < 1:
        raise ValueError("trace_every must be at least 1")
    rng = np.random.default_rng(int(schedule.get("seed", 1)))

    await harness.reset(dut)
    origin_us = harness.now_ns() / 1000.0
    plant = harness.LoopPlant(dut, params, harness.Conditions(points), rng)
    plant.origin_us = origin_us
    records = []

    def listen(t_us, temp_c, vcc, vdd):
        if plant.decisions % every == 0:
            records.append(record(dut, plant, t_us - origin_us, temp_c, vcc, vdd))

    plant.listeners.append(listen)
    plant.start()
    if schedule.get("events"):
        cocotb.start_soon(play_events(dut, plant, schedule["events"], origin_us))
    await Timer(round(float(schedule["stop_us"]) * 1e6), "ps")
    plant.stop()

    Path(os.environ["LOGIC_TRACE"]).write_text(json.dumps(
        {"plant": model.dump(params), "schedule": schedule, "records": records}, indent=0))
