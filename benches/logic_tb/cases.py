"""Self-checking cases of the lane logic, with the loop closed around the plant."""
import dataclasses

import cocotb
from cocotb.triggers import Edge, FallingEdge, ReadOnly, RisingEdge, Timer

import harness
from enspex import plant as model
from enspex.prbs import halves, words64

BRING_UP_WORDS = 4096 + 4 * 7 * 16 * harness.DECISION_WORDS + 4096
VOTE_WORDS = 16 * harness.DECISION_WORDS

# Corners from the architecture's budgets: termination at corner temperature, supplies at
# their corner values. The model bench characterises the blocks and passes its own figures.
CORNERS = {
    "tt": dict(temp=27.0, vcc=2.5, vdd=1.2, rterm_ohm=50.0),
    "ss_hot": dict(temp=100.0, vcc=2.375, vdd=1.14, rterm_ohm=55.8 / (1 + 170e-6 * 73)),
    "ss_cold": dict(temp=0.0, vcc=2.375, vdd=1.14, rterm_ohm=54.8 / (1 - 170e-6 * 27)),
    "ff_cold": dict(temp=0.0, vcc=2.625, vdd=1.26, rterm_ohm=44.8 / (1 - 170e-6 * 27)),
}


def check(condition, message):
    if not condition:
        raise AssertionError(message)


def corner_plant(dut, name, **changes):
    corner = CORNERS[name]
    params = dataclasses.replace(model.PlantParams(), rterm_ohm=corner["rterm_ohm"],
                                 replica_rterm_ohm=8 * corner["rterm_ohm"], **changes)
    points = [(0.0, corner["temp"], corner["vcc"], corner["vdd"])]
    return harness.LoopPlant(dut, params, harness.Conditions(points)).start()


async def bring_up(dut, plant=None, corner="tt", **changes):
    """Reset, then the plant answers until the sequencer is done; returns the plant."""
    plant = plant or corner_plant(dut, corner, **changes)
    await harness.reset(dut)
    state = await harness.wait_for_end_of_bring_up(dut, BRING_UP_WORDS)
    check(state == "ready", f"bring-up ended in {state}, not ready")
    return plant


async def calibrated_code(dut, corner="tt", **changes):
    plant = await bring_up(dut, corner=corner, **changes)
    code = int(dut.swing_code.value)
    plant.stop()
    return code, plant


# calibration at each corner

async def calibrate_at(dut, corner):
    plant = await bring_up(dut, corner=corner)
    code = int(dut.swing_code.value)
    balance = plant.balance()
    expected = harness.expected_code(plant.params, *plant.now()[1:])
    swing = plant.swing(code)
    dut._log.info(f"{corner}: code {code}, balance {balance:.2f}, swing {swing:.1f} mVppd")
    check(int(dut.cal_done.value) == 1 and int(dut.cal_fail.value) == 0, "cal_done not set")
    check(code == expected, f"code {code}, not {expected} (balance {balance:.2f})")
    check((await harness.status(dut))["trained_code"] == code, "STATUS does not read the trained code")
    check(abs(swing / 600.0 - 1) <= 0.10, f"swing {swing:.1f} mVppd outside 600 mVppd +-10%")
    plant.stop()


@cocotb.test()
async def calibrate_tt(dut):
    await calibrate_at(dut, "tt")


@cocotb.test()
async def calibrate_ss_hot(dut):
    await calibrate_at(dut, "ss_hot")


@cocotb.test()
async def calibrate_ss_cold(dut):
    await calibrate_at(dut, "ss_cold")


@cocotb.test()
async def calibrate_ff_cold(dut):
    await calibrate_at(dut, "ff_cold")


# a calibration that cannot succeed

@cocotb.test()
async def calibration_fails(dut):
    # a reference drop the replica cannot reach at its top code
    plant = corner_plant(dut, "tt", rref_ohm=12000.0)
    await harness.reset(dut)
    timeout = 2048 * harness.DECISION_WORDS
    state = await harness.wait_for_end_of_bring_up(dut, 4096 + timeout + 4 * VOTE_WORDS)
    check(state == "failed", f"bring-up ended in {state}, not failed")
    check(int(dut.cal_fail.value) == 1 and int(dut.cal_done.value) == 0, "cal_fail not set")
    check(int(dut.swing_code.value) == harness.CODE_RESET,
          f"swing code {int(dut.swing_code.value)} is not the reset value")
    check(plant.decisions >= 2048, f"failed after {plant.decisions} decisions, before the time-out")
    for _ in range(64):
        await RisingEdge(dut.clk_mux)
        await ReadOnly()
        check(int(dut.data_en.value) == 0 and int(dut.data32.value) == 0, "data not held off")
    plant.stop()


# comparator stuck after ready

async def stuck_comparator(dut, level):
    plant = await bring_up(dut)
    trained = int(dut.swing_code.value)
    window = await harness.read(dut, "SWING_WINDOW")
    low = max(window & 0x7F, trained - harness.MARGIN)
    high = min((window >> 8) & 0x7F, trained + harness.MARGIN)
    plant.stuck = level
    for _ in range(80):
        await harness.wait_words(dut, VOTE_WORDS)
        code = int(dut.swing_code.value)
        check(low <= code <= high, f"code {code} left the window {low}..{high}")
        if int(dut.loop_fault.value):
            break
    check(int(dut.loop_fault.value) == 1, "loop_fault not raised")
    frozen = int(dut.swing_code.value)
    trips = await harness.trips(dut)
    await harness.wait_words(dut, 8 * VOTE_WORDS)
    check(int(dut.swing_code.value) == frozen, "code moved after loop_fault")
    check(await harness.trips(dut) == trips, "trip codes moved after loop_fault")
    check(low <= frozen <= high, f"frozen code {frozen} outside the window")
    plant.stop()


@cocotb.test()
async def comparator_stuck_low(dut):
    await stuck_comparator(dut, 0)


@cocotb.test()
async def comparator_stuck_high(dut):
    await stuck_comparator(dut, 1)


# the window's edge

@cocotb.test()
async def window_edge_fault(dut):
    plant = await bring_up(dut)
    code = int(dut.swing_code.value)
    edge = code - 4
    await harness.write(dut, "SWING_WINDOW", (edge << 8) | 24)
    await harness.wait_words(dut, 2 * VOTE_WORDS)
    check(int(dut.loop_fault.value) == 1, "loop_fault not raised with the mean past the edge")
    check(int(dut.swing_code.value) == edge, f"code {int(dut.swing_code.value)}, not the edge {edge}")
    await harness.wait_words(dut, 4 * VOTE_WORDS)
    check(int(dut.swing_code.value) == edge, "code moved after loop_fault")
    plant.stop()


# overrides clamped to the trained window

async def override(dut, value):
    plant = await bring_up(dut)
    window = await harness.read(dut, "SWING_WINDOW")
    low, high = window & 0x7F, (window >> 8) & 0x7F
    trained = (await harness.status(dut))["trained_code"]
    await harness.write(dut, "SWING", value)
    await harness.write(dut, "CTRL", harness.ctrl(override=True))
    await harness.wait_words(dut, 4)
    expected = harness.limit(value, trained, low, high)
    code = int(dut.swing_code.value)
    check(code == expected, f"override {value} gave code {code}, not {expected}")
    check(await harness.read(dut, "SWING") == expected, "SWING does not read the clamped code")
    await harness.wait_words(dut, 4 * VOTE_WORDS)
    check(int(dut.swing_code.value) == expected, "the loop moved an overridden code")
    plant.stop()


@cocotb.test()
async def override_zero(dut):
    await override(dut, 0)


@cocotb.test()
async def override_full_scale(dut):
    await override(dut, 127)


@cocotb.test()
async def override_inside(dut):
    await override(dut, harness.expected_code(model.PlantParams(), 27.0, 2.5, 1.2) + 3)


# mode change mid-stream

async def collect_halves(dut, count, sink):
    for _ in range(count):
        await RisingEdge(dut.clk_mux)
        await ReadOnly()
        sink.append(int(dut.data32.value))


async def first_data(dut):
    """Waits for the first data half after data_en; returns the halves seen from it on."""
    if not int(dut.data_en.value):
        await RisingEdge(dut.data_en)
    for cycle in range(8):
        await RisingEdge(dut.clk_mux)
        await ReadOnly()
        if int(dut.data32.value):
            return int(dut.data32.value), cycle
    raise AssertionError("no data within 8 mux cycles of data_en")


async def capture_from_enable(dut, count):
    """Halves from the first one after data_en rises; the first must be the seed word's."""
    await RisingEdge(dut.data_en)
    first, cycle = await first_data(dut)
    check(cycle <= 3, f"first data {cycle} mux cycles after data_en")
    seen = [first]
    await collect_halves(dut, count - 1, seen)
    return seen


def check_stream(seen, start=0):
    expected = halves(words64((start + len(seen)) // 2 + 2))
    for index, value in enumerate(seen):
        if value != expected[start + index]:
            raise AssertionError(f"half {start + index}: {value:#010x}, expected "
                                 f"{expected[start + index]:#010x}")


def stream_position(first):
    """Index of a half in the first period of the reference stream (127 halves)."""
    period = halves(words64(64))
    matches = [index for index in range(127) if period[index] == first]
    check(len(matches) == 1, f"half {first:#010x} found {len(matches)} times in a period")
    return matches[0]


@cocotb.test()
async def mode_change_mid_stream(dut):
    plant = await bring_up(dut)
    first, _ = await first_data(dut)
    seen = [first]
    states = []

    async def watch_state():
        while True:
            await Edge(dut.u_logic.state)
            states.append(int(dut.u_logic.state.value))

    watcher = cocotb.start_soon(watch_state())
    collector = cocotb.start_soon(collect_halves(dut, 400, seen))
    edges = []

    async def when_changed(signal):
        await Edge(signal)
        edges.append((harness.now_ns(), int(dut.clk_word.value), int(dut.clk_mux.value)))

    writes = [("EMPH", 9, dut.code_a), ("CTRL", harness.ctrl(emph=2), dut.en_b),
              ("CTRL", harness.ctrl(emph=1), dut.en_b), ("SWING", 70, None),
              ("CTRL", harness.ctrl(emph=1, override=True), dut.swing_code),
              ("CTRL", harness.ctrl(emph=1, loop=False), None),
              ("CTRL", harness.ctrl(emph=1), None)]
    for name, value, signal in writes:
        waiter = cocotb.start_soon(when_changed(signal)) if signal is not None else None
        await harness.write(dut, name, value)
        await harness.wait_words(dut, 3)
        if waiter is not None:
            check(waiter.done(), f"{name} write did not reach its output")
    await collector
    watcher.cancel()

    # every output moved with a word clock edge, where both clocks have just risen
    for time_ns, word, mux in edges:
        check(word == 1 and mux == 1, f"an output moved at {time_ns} ns, off a word edge")
    check(int(dut.en_a.value) == 1 and int(dut.en_b.value) == 0, "single mode not in effect")
    check(not states, f"the sequencer moved during mode changes: {states}")
    check(plant.decisions > 0, "the plant was not running")
    check_stream(seen, stream_position(seen[0]))
    plant.stop()


# reset during data

@cocotb.test()
async def reset_during_data(dut):
    plant = await bring_up(dut)
    await first_data(dut)
    await harness.wait_words(dut, 100)
    await Timer(2.1, "ns")
    dut.rst_n.value = 0
    await Timer(0.5, "ns")
    await ReadOnly()
    outputs = {"data32": 0, "data_en": 0, "bias_en": 0, "swing_code": harness.CODE_RESET,
               "en_a": 0, "en_b": 0, "code_a": 0, "code_b": 0, "cal_done": 0, "cal_fail": 0,
               "loop_fault": 0, "cmp_clk": 0}
    for name, value in outputs.items():
        got = getattr(dut, name).value
        check(got.is_resolvable and int(got) == value, f"{name} is {got} in reset, not {value}")
    await harness.wait_words(dut, 10)
    await FallingEdge(dut.clk_word)
    dut.rst_n.value = 1
    capture = cocotb.start_soon(capture_from_enable(dut, 40))
    state = await harness.wait_for_end_of_bring_up(dut, BRING_UP_WORDS)
    check(state == "ready", f"bring-up after reset ended in {state}")
    check_stream(await capture)
    plant.stop()


# comparator offsets

async def offset_case(dut, fraction):
    reference, plant = await calibrated_code(dut)
    offset = fraction * plant.params.tap_reference * model.reference_mv(plant.params, 27.0)
    code, plant = await calibrated_code(dut, comparator_offset_mv=offset)
    swing0 = plant.swing(reference)
    swing = plant.swing(code)
    step = plant.swing(reference + 1) - swing0
    allowed = 0.5 * step + 0.005 * swing0
    dut._log.info(f"offset {100 * fraction:+.0f}%: code {code} against {reference}, "
                  f"swing {swing:.2f} against {swing0:.2f} mVppd")
    check(abs(swing - swing0) <= allowed,
          f"trained swing {swing:.2f} mVppd against {swing0:.2f}, more than {allowed:.2f} apart")


@cocotb.test()
async def comparator_offset_plus(dut):
    await offset_case(dut, 0.03)


@cocotb.test()
async def comparator_offset_minus(dut):
    await offset_case(dut, -0.03)


# target between two codes

@cocotb.test()
async def target_between_codes(dut):
    # reference halfway between the replica outputs of codes 63 and 64
    base = model.PlantParams()
    halfway = 0.5 * (model.replica_mv(base, 63, 1, 27.0, 2.5, 1.2)
                     + model.replica_mv(base, 64, 1, 27.0, 2.5, 1.2))
    rref = halfway / (1e-3 * base.iref_ua)
    plant = await bring_up(dut, rref_ohm=rref)
    codes = set()
    for _ in range(64):
        await harness.wait_words(dut, harness.DECISION_WORDS * 4)
        codes.add(int(dut.swing_code.value))
    dut._log.info(f"codes while tracking: {sorted(codes)}")
    check(max(codes) - min(codes) <= 1, f"the code moved over {sorted(codes)}")
    check(min(codes) >= 63 and max(codes) <= 64, f"codes {sorted(codes)} are not 63 and 64")
    plant.stop()


# emphasis table and modes

@cocotb.test()
async def emphasis_table_monotonic(dut):
    await harness.reset(dut)
    pairs = []
    for index in range(32):
        await harness.write(dut, "EMPH", index)
        value = await harness.read(dut, "EMPH")
        check(value & 0x1F == index, f"EMPH reads index {value & 0x1F}, not {index}")
        pairs.append(((value >> 8) & 0x1F, (value >> 16) & 0x1F))
    for index in range(1, 32):
        (a0, b0), (a1, b1) = pairs[index - 1], pairs[index]
        check(a1 >= a0 and b1 >= b0 and (a1, b1) != (a0, b0),
              f"index {index}: {pairs[index]} does not rise from {pairs[index - 1]}")
    check(pairs[31] == (max(a for a, _ in pairs), max(b for _, b in pairs)),
          "the top entry is not the largest")


@cocotb.test()
async def emphasis_modes(dut):
    await harness.reset(dut)
    await harness.write(dut, "EMPH", 17)
    for mode, enables in ((0, (0, 0)), (1, (1, 0)), (2, (1, 1)), (0, (0, 0))):
        await harness.write(dut, "CTRL", harness.ctrl(emph=mode))
        await harness.wait_words(dut, 2)
        got = (int(dut.en_a.value), int(dut.en_b.value))
        check(got == enables, f"mode {mode} gives en_a, en_b = {got}, not {enables}")


# PRBS7 words

@cocotb.test()
async def prbs_words(dut):
    plant = corner_plant(dut, "tt")
    await harness.reset(dut)
    capture = cocotb.start_soon(capture_from_enable(dut, 2 * 127 + 4))
    state = await harness.wait_for_end_of_bring_up(dut, BRING_UP_WORDS)
    check(state == "ready", f"bring-up ended in {state}, not ready")
    check_stream(await capture)
    plant.stop()


# tracking through a temperature ramp with a replica offset

@cocotb.test()
async def tracking_with_replica_offset(dut):
    # A replica offset of 4% of swing puts two trip codes above the balance and two below.
    # Stage 4's gain falls 6% from 0 to 100 C, and each trip code must follow it.
    changes = dict(replica_offset_mv=0.04 * 300.0, main_gain_temp_per_c=-6e-4,
                   replica_gain_temp_per_c=-6e-4)
    params = dataclasses.replace(model.PlantParams(), **changes)
    ramp_us = 1000.0
    conditions = harness.Conditions([(0.0, 0.0, 2.5, 1.2), (300.0, 0.0, 2.5, 1.2),
                                     (300.0 + ramp_us, 100.0, 2.5, 1.2)])
    plant = harness.LoopPlant(dut, params, conditions).start()
    await harness.reset(dut)
    plant.origin_us = harness.now_ns() / 1000.0
    state = await harness.wait_for_end_of_bring_up(dut, BRING_UP_WORDS)
    check(state == "ready", f"bring-up ended in {state}, not ready")
    start = int(dut.swing_code.value)
    end_ns = 1000.0 * (plant.origin_us + 300.0 + ramp_us + 100.0)
    await Timer(round(1000.0 * (end_ns - harness.now_ns())), "ps")
    code = int(dut.swing_code.value)
    balance = plant.balance()
    dut._log.info(f"code {start} at 0 C, {code} at 100 C against a balance of {balance:.2f}")
    check(int(dut.loop_fault.value) == 0, "loop_fault raised during the ramp")
    check(abs(code - balance) <= 1.0, f"code {code} is more than one step from {balance:.2f}")
    check(code - start >= 6, f"the code moved {code - start} steps, too few for the ramp")
    plant.stop()


# offsets of whole steps, which the four-state mean must cancel exactly

def step_mv(params):
    """Replica output for one code step at tt, where the plant is linear in the code."""
    return (model.replica_mv(params, 1, 1, 27.0, 2.5, 1.2)
            - model.replica_mv(params, 0, 1, 27.0, 2.5, 1.2))


async def whole_step_offsets(dut, replica_steps, comparator_steps):
    base = model.PlantParams()
    step = step_mv(base)
    expected = harness.expected_code(base, 27.0, 2.5, 1.2)
    code, plant = await calibrated_code(dut, replica_offset_mv=replica_steps * step,
                                        comparator_offset_mv=comparator_steps * base.tap_replica * step)
    trips = await harness.trips(dut)
    dut._log.info(f"offsets of {replica_steps} and {comparator_steps} steps: code {code}, "
                  f"trips {trips}")
    spread = 2 * (abs(replica_steps) + abs(comparator_steps))
    check(max(trips) - min(trips) == spread, f"trips {trips} do not spread by {spread} codes")
    check(code == expected, f"code {code}, not the zero-offset code {expected}")


@cocotb.test()
async def offset_replica_plus(dut):
    await whole_step_offsets(dut, 3, 0)


@cocotb.test()
async def offset_replica_minus(dut):
    await whole_step_offsets(dut, -2, 0)


@cocotb.test()
async def offset_comparator_plus(dut):
    await whole_step_offsets(dut, 0, 2)


@cocotb.test()
async def offset_comparator_minus(dut):
    await whole_step_offsets(dut, 0, -3)


@cocotb.test()
async def offset_both(dut):
    await whole_step_offsets(dut, 3, -2)


# the balance at the register window's edges

def rref_for_balance(balance):
    """Reference resistor that puts the tt balance at a given code."""
    base = model.PlantParams()
    check(base.tap_replica == base.tap_reference, "the taps are not equal")
    return model.replica_mv(base, balance, 1, 27.0, 2.5, 1.2) / (1e-3 * base.iref_ua)


async def window_edge(dut, balance, edge_of):
    plant = await bring_up(dut, rref_ohm=rref_for_balance(balance))
    window = await harness.read(dut, "SWING_WINDOW")
    edge = edge_of(window & 0x7F, (window >> 8) & 0x7F)
    expected = harness.expected_code(plant.params, 27.0, 2.5, 1.2)
    check(expected == edge, f"the plant trains {expected}, not the edge {edge}")
    check(int(dut.swing_code.value) == edge, f"code {int(dut.swing_code.value)}, not {edge}")
    await harness.wait_words(dut, 8 * VOTE_WORDS)
    check(int(dut.loop_fault.value) == 0, "loop_fault raised at the edge")
    check(int(dut.swing_code.value) == edge, f"code moved to {int(dut.swing_code.value)}")
    plant.stop()


@cocotb.test()
async def window_edge_low(dut):
    await window_edge(dut, 11.5, lambda low, high: low)


@cocotb.test()
async def window_edge_high(dut):
    await window_edge(dut, 115.5, lambda low, high: high)


@cocotb.test()
async def window_edge_beyond(dut):
    plant = corner_plant(dut, "tt", rref_ohm=rref_for_balance(116.5))
    await harness.reset(dut)
    timeout = 2048 * harness.DECISION_WORDS
    state = await harness.wait_for_end_of_bring_up(dut, 4096 + timeout + 4 * VOTE_WORDS)
    check(state == "failed", f"a balance above the window ended in {state}, not failed")
    check(int(dut.swing_code.value) == harness.CODE_RESET, "the code is not the reset value")
    plant.stop()


# emphasis cap

async def table_codes(dut, index):
    await harness.write(dut, "EMPH", index)
    value = await harness.read(dut, "EMPH")
    check(value & 0x1F == index, f"EMPH reads index {value & 0x1F}, not {index}")
    return (value >> 8) & 0x1F, (value >> 16) & 0x1F


async def emphasis_in_effect(dut):
    await harness.wait_words(dut, 2)
    value = await harness.read(dut, "EMPH")
    outputs = (int(dut.code_a.value), int(dut.code_b.value))
    check(outputs == ((value >> 8) & 0x1F, (value >> 16) & 0x1F), "EMPH does not read the outputs")
    capped = (await harness.status(dut))["emph_capped"]
    return value & 0x1F, outputs, capped


@cocotb.test()
async def emphasis_cap_on_loop_fault(dut):
    plant = await bring_up(dut)
    await harness.write(dut, "CTRL", harness.ctrl(emph=2))
    capped = await table_codes(dut, harness.EMPH_CAP)
    below = await table_codes(dut, harness.EMPH_CAP - 3)
    top = await table_codes(dut, 31)
    check(top != capped, "the capped entry is the top entry")
    check(await emphasis_in_effect(dut) == (31, top, 0), "the top entry is not in effect")

    plant.stuck = 1
    for _ in range(80):
        await harness.wait_words(dut, VOTE_WORDS)
        if int(dut.loop_fault.value):
            break
    check(int(dut.loop_fault.value) == 1, "loop_fault not raised")
    check(await emphasis_in_effect(dut) == (31, capped, 1), "the emphasis is not capped on loop_fault")

    # an index below the cap is left alone
    await harness.write(dut, "EMPH", harness.EMPH_CAP - 3)
    check(await emphasis_in_effect(dut) == (harness.EMPH_CAP - 3, below, 1), "a lower index moved")
    await harness.write(dut, "EMPH", 31)

    # clearing loop_fault lifts the cap
    plant.stuck = None
    await harness.write(dut, "CTRL", harness.ctrl(emph=2, loop=False))
    result = await emphasis_in_effect(dut)
    check(int(dut.loop_fault.value) == 0, "loop_fault not cleared")
    check(result == (31, top, 0), "the cap stayed after loop_fault cleared")
    plant.stop()


@cocotb.test()
async def emphasis_cap_above_margin(dut):
    plant = await bring_up(dut)
    trained = (await harness.status(dut))["trained_code"]
    await harness.write(dut, "CTRL", harness.ctrl(emph=2))
    capped = await table_codes(dut, harness.EMPH_CAP)
    top = await table_codes(dut, 31)

    # an override held at the trained window's top keeps the top entry
    await harness.write(dut, "SWING", 127)
    await harness.write(dut, "CTRL", harness.ctrl(emph=2, override=True))
    result = await emphasis_in_effect(dut)
    check(int(dut.swing_code.value) == trained + harness.MARGIN,
          f"override gave {int(dut.swing_code.value)}, not {trained + harness.MARGIN}")
    check(result == (31, top, 0), "capped at the trained window's top")

    # a register window above the trained window wins and the code passes the margin
    floor = trained + harness.MARGIN + 3
    await harness.write(dut, "SWING_WINDOW", (116 << 8) | floor)
    result = await emphasis_in_effect(dut)
    check(int(dut.swing_code.value) == floor, f"code {int(dut.swing_code.value)}, not {floor}")
    check(int(dut.loop_fault.value) == 0, "loop_fault raised, so the case does not isolate the margin")
    check(result == (31, capped, 1), "the emphasis is not capped above the margin")

    await harness.write(dut, "SWING_WINDOW", (116 << 8) | 12)
    result = await emphasis_in_effect(dut)
    check(int(dut.swing_code.value) == trained + harness.MARGIN, "the code did not come back")
    check(result == (31, top, 0), "the cap stayed inside the margin")
    plant.stop()
