# Loop characterisation as one continuation sweep

Symptom: we tried to solve every point of the loop characterisation in one dc sweep of a point index, with each input taken from a table of the index, so that ngspice starts each point from the one before. At tt on nominal devices that took 25.5 CPU seconds against 19.4 s for the separate points, and ngspice still went into gmin stepping at half of the points. At ff_cold sample 1 the sweep failed at its fourth point after true gmin stepping and source stepping.

Cause: Newton from the previous solution did not converge when the swing and replica codes changed or when the replica input flipped. Load and stage 1 input changes converged in a few iterations. Ramping the replica input in steps of a tenth of vdd still needed true gmin stepping at one step near its threshold, and 300 iterations per point (`itl2`) did not help either. When a point of a sweep fails, ngspice solves it again from scratch without the comparator's idle nodesets, which is how the ff_cold mismatch samples lost their operating point before.

Fix: the points are grouped into runs that share a code, a replica input and a temperature. Each run is one dc sweep that starts from scratch with the idle nodesets, and only its load and supply steps are continued. Runs below 27 °C start at the corner's temperature, and runs above 27 °C still pass through 27 °C first.
