"""Drivers shared by the logic cases and the loop runner: clocks, registers and the plant."""
import dataclasses

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from enspex import plant as model

WORD_NS = 6.4
DECISION_WORDS = 64
CODE_RESET = 64
MARGIN = 28
EMPH_CAP = 25

REGISTERS = {"CTRL": 0, "SWING": 1, "SWING_WINDOW": 2, "EMPH": 3, "STATUS": 4, "TRIPS": 5,
             "TIMING": 6}
STATES = {0: "settle", 1: "calibrate", 2: "ready", 3: "failed"}

# CTRL fields
TX_EN = 1 << 0
PRBS_EN = 1 << 1
LOOP_EN = 1 << 2
EMPH_SHIFT = 3
SWING_OVERRIDE = 1 << 5


def ctrl(tx=True, prbs=True, loop=True, emph=0, override=False):
    return ((TX_EN if tx else 0) | (PRBS_EN if prbs else 0) | (LOOP_EN if loop else 0)
            | (emph << EMPH_SHIFT) | (SWING_OVERRIDE if override else 0))


def now_ns():
    return get_sim_time("ns")


class Conditions:
    """Temperature and supplies against time: points (t_us, temp_c, vcc_v, vdd_v), linear between."""

    def __init__(self, points):
        if not points:
            raise ValueError("a schedule needs at least one point")
        rows = [tuple(float(value) for value in point) for point in points]
        for row in rows:
            if len(row) != 4:
                raise ValueError(f"schedule point {row} is not (t_us, temp_c, vcc_v, vdd_v)")
        times = [row[0] for row in rows]
        if times != sorted(times):
            raise ValueError("schedule points are not in time order")
        self.rows = rows

    def at(self, t_us):
        rows = self.rows
        if t_us <= rows[0][0]:
            return rows[0][1:]
        for before, after in zip(rows, rows[1:]):
            if t_us <= after[0]:
                span = after[0] - before[0]
                weight = 0.0 if span == 0 else (t_us - before[0]) / span
                return tuple(a + weight * (b - a) for a, b in zip(before[1:], after[1:]))
        return rows[-1][1:]


class LoopPlant:
    """The analog side of the loop, answering the logic at every comparator clock."""

    def __init__(self, dut, params, conditions=None, rng=None):
        self.dut = dut
        self.params = model.load(params)
        self.conditions = conditions or Conditions([(0.0, self.params.temp_ref_c,
                                                     self.params.vcc_nominal_v,
                                                     self.params.vdd_nominal_v)])
        self.rng = rng
        self.stuck = None
        self.decisions = 0
        self.listeners = []
        self.task = None
        self.origin_us = 0.0

    def start(self):
        self.task = cocotb.start_soon(self.run())
        return self

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def now(self):
        t_us = now_ns() / 1000.0
        return (t_us,) + tuple(self.conditions.at(t_us - self.origin_us))

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            t_us, temp_c, vcc, vdd = self.now()
            code = int(dut.replica_code.value)
            one = int(dut.replica_one.value)
            cross = int(dut.cmp_cross.value)
            if self.stuck is None:
                bit = model.decide(self.params, code, one, cross, temp_c, vcc, vdd, self.rng)
            else:
                bit = self.stuck
            dut.cmp_out.value = bit
            self.decisions += 1
            for listener in self.listeners:
                listener(t_us, temp_c, vcc, vdd)

    def swing(self, code):
        t_us, temp_c, vcc, vdd = self.now()
        return model.swing_mvppd(self.params, code, temp_c, vcc, vdd)

    def balance(self):
        t_us, temp_c, vcc, vdd = self.now()
        return model.balance_code(self.params, temp_c, vcc, vdd)


# A balance this close to a whole code leaves the trip to the comparator's tie, so no exact
# code can be asked of it.
TIE_CODES = 0.02


def expected_code(params, temp_c, vcc, vdd):
    """Code that calibration must train on the noise-free plant without offsets.

    It is the lowest code whose replica output exceeds the reference drop at the taps, the
    code just above the balance.
    """
    clean = dataclasses.replace(model.load(params), replica_offset_mv=0.0,
                                comparator_offset_mv=0.0, comparator_noise_mv=0.0)
    balance = model.balance_code(clean, temp_c, vcc, vdd)
    if abs(balance - round(balance)) < TIE_CODES:
        raise ValueError(f"balance {balance:.4f} is within {TIE_CODES} of a code")
    for code in range(128):
        if model.comparator_input_mv(clean, code, 1, 0, temp_c, vcc, vdd) > 0.0:
            return code
    raise ValueError(f"no code reaches the reference (balance {balance:.2f})")


def limit(code, trained, low, high):
    """Code the logic sets for a wanted code, clamped as the swing loop clamps it."""
    code = min(max(code, max(trained - MARGIN, 0)), trained + MARGIN)
    return min(max(code, low), high)


async def idle_inputs(dut):
    dut.tx_data.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    dut.cmp_out.value = 0


async def reset(dut, words=8):
    await idle_inputs(dut)
    dut.rst_n.value = 0
    await wait_words(dut, words)
    await FallingEdge(dut.clk_word)
    dut.rst_n.value = 1


async def write(dut, name, value):
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = REGISTERS[name]
    dut.reg_wdata.value = int(value) & 0xFFFFFFFF
    dut.reg_write.value = 1
    await RisingEdge(dut.clk_word)
    await FallingEdge(dut.clk_word)
    dut.reg_write.value = 0


async def read(dut, name):
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = REGISTERS[name]
    await Timer(1, "ns")
    return int(dut.reg_rdata.value)


async def status(dut):
    value = await read(dut, "STATUS")
    return {"state": STATES[value & 3], "cal_done": (value >> 2) & 1, "cal_fail": (value >> 3) & 1,
            "loop_fault": (value >> 4) & 1, "emph_capped": (value >> 5) & 1,
            "replica_code": (value >> 8) & 0x7F, "trained_code": (value >> 16) & 0x7F}


async def trips(dut):
    value = await read(dut, "TRIPS")
    return [(value >> (8 * index)) & 0x7F for index in range(4)]


async def wait_words(dut, words):
    await Timer(round(words * WORD_NS * 1000), "ps")


async def wait_for_end_of_bring_up(dut, limit_words):
    """Waits until the sequencer leaves settle and calibration; returns the state reached."""
    step = DECISION_WORDS * 16
    waited = 0
    while waited < limit_words:
        await wait_words(dut, step)
        waited += step
        if int(dut.cal_done.value) or int(dut.cal_fail.value):
            break
    return (await status(dut))["state"]
