# Loop characterisation as a continuation sweep

Symptom: we tried to solve the points of the loop characterisation in dc sweeps of a point index, with the supplies, codes, replica input, stage 1 input and an extra load conductance taken from tables of the index (behavioural sources), so that ngspice starts each point from the one before. In one sweep of all points at tt on nominal devices that took 25.5 CPU seconds against 19.4 s for separate points, and ngspice still went into gmin stepping at half of the points. At ff_cold sample 1 the sweep failed at its fourth point after true gmin stepping and source stepping.

Cause: Newton from the previous solution did not converge when the swing and replica codes changed or when the replica input flipped. Load and stage 1 input changes converged in a few iterations. Ramping the replica input in steps of a tenth of vdd still needed true gmin stepping at one step near its threshold, and 300 iterations per point (`itl2`) did not help either. When a point of a sweep fails, ngspice solves it again from scratch without the comparator's idle nodesets, which is how the ff_cold mismatch samples lost their operating point before.

Second attempt: the points were grouped into runs that share a code and a replica input, each run one sweep from scratch, so that only load and supply steps were continued. At ff_cold this gave the same readings as the separate points in 50 to 62 CPU seconds a sample against 237 to 321 s. At tt sample 2 the first point of a run (code 80, replica input zero, 200 ohm load) then failed dynamic and true gmin stepping and source stepping and went on to a transient operating point for minutes. Source stepping scales only the independent sources, so it cannot ramp the behavioural supplies of that deck. Above 27 °C two nested sweeps were tried at ss_hot. With the point index inside a sweep of temp, ngspice solved the first point from scratch at the deck's own 100 °C and failed there. With temp inside the point index every point was solved at 27 °C and then at 100 °C, which took 53.9 CPU seconds against 35.4 s for separate sweeps.

Fix: the deck keeps one solve per point with plain sources set by `alter`. A point below 27 °C is solved at its own temperature, which is where most of the time at the cold corners went, and a point above 27 °C keeps its two-point sweep of temp from 27 °C.
