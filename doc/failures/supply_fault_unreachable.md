# Supply fault not caught in any state bias_gen reaches

Symptom. The planted fault `no_tail_bleed` (the stage 4 tail bleed of tx_driver left out) was caught by
`supply_order_lv` only in the lines-off state, where ideal sources held every bias line at 0 V. With
that state taken out and the buffer fed from bias_gen alone, the row no longer catches it. At ff_cold
stress_supply reads a largest sg13_lv terminal voltage of 0.8009 V with the patch and 0.7972 V without
it, against 1.32 V (`signoff sim signoff/lane.toml stress_supply --corner ff_cold`, commit d7f06ca,
schematic; the patched run on a copy of the same tree).

Cause. bias_gen's npn lines are followers off a bus that hangs from vcc, and its servo only trims that
bus. With IREF open the servo pulls the bus down by its tail current alone, so the lines still sit at
0.93 V (1.01 V with IREF), and with vdd down they sit at 1.04 V. en only switches the emphasis floor.
So whenever vcc is up, ibias3 keeps stage 3 on, the stage 4 bases stay about 1.55 to 1.67 V, and the
tail node stays below 0.8 V with or without the bleed. The tail reaches 1.43 V only with stage 3 off
and ibias4 at 0 V, and bias_gen never gets there. ibias4 also has its own vdd-off floor from vcc.

What was tried, all at ff_cold with the patch applied (tail node, largest):

| State | With the bleed | Without it |
|---|---|---|
| vcc up, vdd and IREF down | 0.686 V | 0.695 V |
| vcc and vdd up, IREF open, en high or low | 0.745 V | 0.749 V |
| vcc and vdd up, IREF on, en low | 0.575 V | 0.578 V |
| vcc first, then vdd, IREF and en (100 ns ramps) | 0.797 V | 0.801 V |
| vdd and IREF first, then vcc | 0.607 V | 0.610 V |
| vdd first with en low, vcc with IREF open, then IREF, then en | 0.755 V | 0.759 V |
| dc sweep of vcc from 0 to 2.625 V in the first three states (a slow ramp, hand run) | 0.744 V | 0.749 V |
| bias_gen's ibias4 vdd-off floor also removed, vdd down (hand run) | 0.750 V | 0.921 V |

Fix. None yet. The bench now holds the buffer to 1.32 V in every state that bias_gen reaches, and the
fault stays in as a listed miss. Whether the bleed stays is a question for the stage 4 rework. It costs
0.2 to 0.8 mA of stage 4 tail and guards no state that bias_gen reaches, and the buffer has no other
sg13_lv device than the stage 4 tail NMOS.
