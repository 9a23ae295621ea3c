# Reset with the NMOS lines off passes the enable stress row

Symptom. A copy of bias_gen with en switching off the PMOS mirror of the NMOS lines (a pull-up
`XMOFF mirror_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u` beside the level shift) leaves ib_lvl and
ibias4 without current in reset, which is the case of DR8 in the design review. stress_enable
reports both lines as floating at every corner, but bias_enable_lv still passes. The figures are
from `signoff sim signoff/lane.toml stress_enable` on a copy of commit 5383b97 with that change,
schematic.

| Corner | lv_vmax_v with the change | Without it | lines_floating with the change |
|---|---|---|---|
| tt | 1.2616 V | 1.2046 V | 2 |
| ss_hot | 1.2521 V | 1.1457 V | 2 |
| ss_cold | 1.1503 V | 1.1468 V | 2 |
| ff_cold | 1.3127 V | 1.2669 V | 2 |

stress_supply at ff_cold reads 0.920 V with the change and 0.797 V without it, because stage 3 stays
on and holds the stage 4 tail low.

Cause. The bench raises en 0.6 us after the second supply has come up. With the tail and bleeds
nearly off, the lvl_up emitters (the switch drains) creep up towards the cascode base and are still
rising when en goes high. In a hand run of the bench's vcc_first deck at ff_cold (vdd up at 0.4 us)
with en held low, the drain of an lvl_up switch reads 1.306 V at 1.09 us, 1.333 V at 3 us and 1.345
V at 10 us, so the node passes 1.32 V only after the bench has raised en.

Fix. None yet. Holding en low until 3 us into the run, or a row on lines_floating, would catch the
case. The lane's circuit fault on this row is floor_cascode_tap, which the row catches at every
corner without a longer hold.
