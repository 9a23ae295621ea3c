"""Replica against the main path at DC: output current match, offset and the reference drop at code 64."""
import sys

import numpy as np

import block_deck as deck
import block_measure as measure
import swing_dac
from enspex import characterise, spice

# stage 1 input from the serialiser, static, 0.3 V single-ended through 50 Ohm
INPUT_SWING = 0.3


def main():
    header, netlist, folder = deck.environment()
    vcc = deck.supply("vcc")
    solve, last = swing_dac.solve_lines(deck.supply("temp"))
    # The comparator's held decision has two stable states. Without a start in one of them the
    # ff_hot_lowsupply crossing found no operating point at 27 C.
    idle = "\n".join(characterise.idle_nodesets(deck.supply("vdd"), synchroniser=False))
    text = f"""* replica against the main path
.include {header}
.include {netlist}
{deck.params(enable_a=1, enable_b=1, one=1)}
VCC vcc 0 {{vcc}}
VDD vdd 0 {{vdd}}
{deck.bias_lines()}{deck.dac_lines()}
* main path with a static input and a 100 Ohm rppd load at the pads
VIP source_p 0 {{vcc - {INPUT_SWING} + {INPUT_SWING}*one}}
VIN source_n 0 {{vcc - {INPUT_SWING}*one}}
RIP source_p inp 50
RIN source_n inn 50
XPRE inp inn stage1p stage1n ib_pre vcc vdd 0 tx_predriver
XDRV stage1p stage1n corep coren imain iemph_a iemph_b ibias3 ibias4 vcc vdd 0 tx_driver
XPADP padp corep vcc vdd 0 tx_pad
XPADN padn coren vcc vdd 0 tx_pad
* rppd like the replica's 800 Ohm at eight times the width (two of the termination's units), so
* the output ratio is the ratio of currents at every corner
XRLOAD0 padp load_mid 0 rppd w=40u l=7.423u
XRLOAD1 load_mid padn 0 rppd w=40u l=7.423u

* replica with its comparator as the load
VONE one 0 {{vdd*one}}
XREP one irep ibias3 ibias4 sink_line vrepp vrepn vrefp vrefn vcc vdd 0 replica
XCMP vrepp vrepn vrefp vrefn 0 0 decision vcc vdd 0 replica_cmp
{idle}
.control
{solve}
let main_out = v(padp){last} - v(padn){last}
let replica_out = v(vrepp){last} - v(vrepn){last}
let reference = v(vrefp){last} - v(vrefn){last}
echo row 1 $&main_out $&replica_out $&reference
alter vone dc = 0
alter vip dc = {vcc - INPUT_SWING:.6g}
alter vin dc = {vcc:.6g}
{solve}
let main_out = v(padp){last} - v(padn){last}
let replica_out = v(vrepp){last} - v(vrepn){last}
let reference = v(vrefp){last} - v(vrefn){last}
echo row 0 $&main_out $&replica_out $&reference
.endc
.end
"""
    log, cpu = deck.run(text, folder, "replica")
    rows = np.array(deck.rows(log, 4))
    if rows.shape[0] != 2 or list(rows[:, 0]) != [1, 0]:
        raise measure.MeasureError("expected one row at one and one at zero")
    _, main_one, replica_one, reference = rows[0]
    _, main_zero, replica_zero, _ = rows[1]

    print(f"main_one_mv = {main_one * 1e3:.3f}")
    print(f"replica_one_mv = {replica_one * 1e3:.3f}")
    print(f"replica_zero_mv = {replica_zero * 1e3:.3f}")
    print(f"reference_mv = {reference * 1e3:.3f}")
    print(f"current_error_pct = {(replica_one / main_one - 1) * 100:.4f}")
    print(f"replica_offset_pct = {measure.replica_offset_pct(replica_one, replica_zero):.4f}")
    print(f"main_offset_pct = {measure.replica_offset_pct(main_one, main_zero):.4f}")
    # how far the loop will move the code from 64, since it trips where the replica meets the reference
    print(f"reference_over_replica_pct = {(reference / replica_one - 1) * 100:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"replica failed: {error}")
        sys.exit(1)
