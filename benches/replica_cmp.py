"""replica_cmp trip points: a staircase of replica error at the 2.44 MHz clock, straight and crossed."""
import sys

import numpy as np

import block_deck as deck
import block_measure as measure
from enspex import spice

PERIOD = 64 / 156.25e6
CLOCK_EDGE = 200e-12
# decisions start after the taps settle
FIRST_EDGE = 20 * PERIOD
# replica error staircase, referred to the replica's differential output
SPAN = 64e-3
STEP = 2e-3
COMMON_MODE = 1.5
TARGET = 0.3
# output impedances of the replica (400 Ohm and 800 Ohm across) and of the reference
REPLICA_OHMS = 200
REFERENCE_OHMS = 1000


def staircase(levels, start):
    """PWL of a level held from half a period before each decision to half a period after."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        change = start + (index - 0.5) * PERIOD
        if index:
            points.append((change, levels[index - 1]))
            points.append((change + 20e-9, level))
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def main():
    header, netlist, folder = deck.environment()
    levels = np.arange(-SPAN, SPAN + STEP / 2, STEP)
    count = levels.size
    sweep = np.concatenate([levels, levels])
    cross_at = FIRST_EDGE + (count - 0.5) * PERIOD
    stop = FIRST_EDGE + 2 * count * PERIOD
    table = folder / "replica_cmp.txt"
    text = f"""* replica_cmp trip points
.include {header}
.include {netlist}
VDD vdd 0 {{vdd}}

* replica error e: the replica sits at TARGET + e and the reference at TARGET
VE excess 0 PWL({staircase(sweep, FIRST_EDGE)})
BRP rep_p 0 V={COMMON_MODE} + ({TARGET} + v(excess)) / 2
BRN rep_n 0 V={COMMON_MODE} - ({TARGET} + v(excess)) / 2
VFP ref_p 0 {COMMON_MODE + TARGET / 2}
VFN ref_n 0 {COMMON_MODE - TARGET / 2}
RRP rep_p inp {REPLICA_OHMS}
RRN rep_n inn {REPLICA_OHMS}
RFP ref_p refp {REFERENCE_OHMS}
RFN ref_n refn {REFERENCE_OHMS}

* clock and crossing from the logic through 50 Ohm
VCK clock 0 PULSE(0 {{vdd}} {FIRST_EDGE - CLOCK_EDGE / 2:.9g} {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE:.9g} {PERIOD:.9g})
RCK clock clk 50
VCR crossing 0 PWL(0 0 {cross_at:.9g} 0 {cross_at + 1e-9:.9g} {{vdd}})
RCR crossing cross 50

XCMP inp inn refp refn cross clk out vdd 0 replica_cmp
* synchroniser input
XLP sync out vdd vdd sg13_lv_pmos w=1u l=0.13u
XLN sync out 0 0 sg13_lv_nmos w=0.5u l=0.13u

* trapezoidal integration stalled at a decision edge (timestep too small on the inputs)
.option method=gear
.tran 0.2n {stop:.9g} 0 2n
.control
run
wrdata {table} v(out)
.endc
.end
"""
    log, cpu = deck.run(text, folder, "replica_cmp")
    time, columns = spice.read_wrdata(table, 1)
    vdd = deck.supply("vdd")
    taken = measure.decisions(time, columns[:, 0], PERIOD, FIRST_EDGE, 2 * count, vdd / 2)
    straight, straight_band = measure.trip_level(levels, taken[:count], rising=True)
    crossed, crossed_band = measure.trip_level(levels, taken[count:], rising=False)
    comparator, divider = measure.offsets(straight, crossed)

    print(f"trip_straight_mv = {straight * 1e3:.2f}")
    print(f"trip_crossed_mv = {crossed * 1e3:.2f}")
    print(f"comparator_offset_mv = {comparator * 1e3:.2f}")
    print(f"divider_offset_mv = {divider * 1e3:.2f}")
    print(f"mixed_band_mv = {max(straight_band, crossed_band) * 1e3:.2f}")
    print(f"resolution_mv = {STEP * 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"replica_cmp failed: {error}")
        sys.exit(1)
