# Bias enable stress stops in the vdd-first power-up at ff_hot_lowsupply

**Symptom.** `signoff sim benches/crossed_corners.toml stress_enable --corner ff_hot_lowsupply -j 1`
on commit 3e5702e (schematic) stopped in its vdd-first deck with "Timestep too small; time =
4.639e-07, timestep = 2.5e-22: trouble with xunit_ibias3.xq". The only other message in the log
was "The temperature limiting function received NaN", from the limiter on the self-heating node of
the kit's npn13G2. The vcc-first deck and the other two crossings ran through. On commit 6ac552c,
before bias_gen gained sink_line, the same bench ran through at this crossing.

**What the circuit does there.** At 463.9 ns vcc is 1.518 V of its 100 ns ramp (vdd and IREF are
up), the bus sits at 1.455 V, and ibias3 rises at 19 mV/ns through 0.786 V with its followers
saturated, their collectors 11 mV above the line. The bench's unit tail on ibias3 (xunit_ibias3) is
just turning on: it carries 0.26 mA with 1.36 V of Vce and 0.88 K of self-heating, and reaches 1 mA
about 11 ns later with no overshoot. The run took 318 steps in a row at the 200 ps limit, from the
start of the vcc ramp at 400.3 ns to the stop, so the truncation error never asked for a shorter
step, and then the step fell from 200 ps to 2.5e-22 s at one time point.

**Cause.** Numerical. Hand runs of the same deck (header, cells and the kit's start-up file with one
thread, ngspice 45) gave:

| Transient settings | Result |
|---|---|
| Gear, 200 ps limit (the bench's) | stops at 463.9 ns |
| Gear, 200 ps, itl4 40, or abstol 1e-13, or gmin 1e-11 | stops at 463.9 ns |
| Gear, 200 ps, reltol 5e-4 | runs through |
| Gear, 100 ps or 50 ps limit | runs through |
| trapezoidal rule, 200 ps | runs through |

Up to 463.9 ns the trapezoidal run and the stopped run agree within 2.8 mV on every node. From 440
to 500 ns no node of the trapezoidal run turns back more than three times with steps above 0.1 mV,
so nothing rings. At the stop the hottest device in the deck (the bench's reference copy) is 6.8 K
above ambient. The vdd-first figures of the trapezoidal and 50 ps runs agree within 3.3 mV (largest lv
terminal voltage 1.1433 and 1.1435 V). The NaN appears only in the stopped run, and a NaN
carried into every retry would explain why cutting the step down to 2.5e-22 s did not recover.

**Fix.** The bench keeps Gear and its 200 ps limit and sets reltol to 5e-4 (commit 07f0dcc,
`benches/stress_enable.py`). A 100 ps limit also ran through but moved the en-edge peaks further and
took 148 CPU-s against 80 s at tt. With reltol 5e-4 the bench takes 77 to 94 CPU-s a corner on a
shared machine, against 80 to 86 s before.

**Locked corners before and after.** `signoff sim signoff/lane.toml stress_enable --corner C -j 1`
on 3e5702e and on 07f0dcc (schematic) print the same line currents to within 4e-6 mA, line voltages
to within 1e-5 V, floor ratios to within 1e-6 and error figures to within 0.0005 points. The
counts (lv_devices_over, lines_floating, bias_npn_warnings) stay 0. These figures move by more (each
cell gives the reading on 3e5702e, then on 07f0dcc):

| Figure | tt | ff_cold | ss_hot | ss_cold |
|---|---|---|---|---|
| lv_vmax_v | 1.20461, 1.20461 | 1.26694, 1.2636 | 1.14568, 1.14568 | 1.14679, 1.14679 |
| bias_vce_max_v | 1.38193, 1.38408 | 1.41408, 1.41578 | 1.32254, 1.32296 | 1.41656, 1.43142 |
| bias_vbc_max_v | 0.267509, 0.267509 | 0.325098, 0.326103 | 0.216403, 0.21632 | 0.34951, 0.34932 |
| bias_vce_powerup_max_v | 1.47545, 1.47542 | 1.51406, 1.5141 | 1.38049, 1.38049 | 1.56941, 1.56942 |
| line_ripple_mv | 0.0651649, 0.0666437 | 0.0573157, 0.0583596 | 0.00624637, 0.00480059 | 0.0518202, 0.050677 |

The three peak figures that move are taken on the 1 ns en edge at 1100 ns, which the bench crosses
in about 25 points. The vcc-first deck of each corner was run once more by hand with reltol 1e-4 and
a 20 ps step limit to 1110 ns (schematic, the decks of 07f0dcc), and in every case the new reading
is the closer one:

| Corner | Peak | Before | After | 20 ps run |
|---|---|---|---|---|
| tt | Vce of xb.xqclamp | 1.38193 V | 1.38408 V | 1.39154 V |
| ff_cold | lv, en inverter | 1.26694 V | 1.26359 V | 1.26336 V |
| ff_cold | Vce of xb.xqclamp | 1.41408 V | 1.41578 V | 1.42229 V |
| ff_cold | Vbc of xb.xqsbc | 0.32485 V | 0.32589 V | 0.32699 V |
| ss_hot | Vce of xb.xqclamp | 1.32254 V | 1.32296 V | 1.33189 V |
| ss_cold | Vce of xb.xqflad | 1.41593 V | 1.43142 V | 1.45569 V |

At ff_cold the old 1.26694 V came from an undershoot of enable_bar to -6.9 mV that the 20 ps run does
not have. In that run enable_bar instead kicks 3.4 mV above vdd through the gate-drain capacitance
as en rises.
The bench still reads the en-edge Vce peaks 7 to 24 mV low, the most at ss_cold, against at least
144 mV of room to the kit's 1.6 V. The 20 ps runs took about 6.5 CPU-minutes a deck to 1110 ns, so
the bench keeps its own step limit.

Earlier reference runs with a breakpoint grid across the edge in place of the step limit (10 ps at
tt and ff_cold, 2.5 ps at ff_cold) stopped on "timestep too small" on xmux.xa1.xq5 between 1100.9
and 1105.9 ns. Their peaks up to the stop agree with the 20 ps runs within 0.5 mV.

**At the crossings after the fix.** stress_enable runs through at all three crossings on 07f0dcc
(schematic). At ff_hot_lowsupply it reads 1.14361 V of largest lv terminal voltage and 1.43238 V
of bias_gen npn Vce through power-up, against 1.1436 V and 1.4381 V on commit 6ac552c.
