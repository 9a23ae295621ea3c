# Lane start without gmin stepping at ss_hot

**Symptom.** At ss_hot the lane's operating point fails plain Newton iterations and dynamic gmin
stepping from the nodesets of the two partial operating points, and only true gmin stepping
completes (536 CPU-s with KLU in the clean-clone CI run of ad3a7c1). With the DACs, the replica and
the comparator back in lane_top and the square clocks of CI, tt and ss_cold converge in plain Newton
iterations and ss_hot again needs true gmin stepping, now for 13.8 wall-minutes (`signoff sim` on
e9d9b8b and aeeee3b, eight to ten ngspice jobs on the machine). With the sine clocks (91ea823) tt
and ss_cold needed true gmin stepping as well (about 2 and 1.6 minutes) and ss_hot 16 minutes.

**What was tried.** Each start was run by hand on op-only or short decks made from the ss_hot lane
deck of 3764034 (schematic, lane_top without the DACs, 2026-12-21), one ngspice thread a run, on a
machine running eight to ten ngspice jobs.

| Start | Result |
|---|---|
| operating point by transient (`optran 0 0 0`), 2 ns steps to 1 us with a 100 ns supply ramp, and 1 ns steps to 300 ns with a 50 ns ramp, from zero, KLU | "timestep too small" within a minute, after VBIC reports NaN in its temperature limiting; with the default solver no result after 5 minutes (stopped) |
| the same with `.ic` from the partial operating points, 1 ns steps to 100 ns | the same NaN report as from zero, then "timestep too small" with KLU, no result after 2 minutes with the default solver (stopped) |
| power-up transient with `uic`, every source ramped from 0 V to its t = 0 value in 20 ns, trapezoidal, default solver and KLU | "timestep too small" at 8.26 ns on the stage 4 device xq4n31 |
| the same with 100 ns ramps and Gear integration | "timestep too small" at 101.2 ns (just after the ramps end), same device, 52 s for the first 100 ns |
| settling transient with `uic` from the partial operating points, sources held at their t = 0 values, CML clocks with both sides equal, Gear, 1 ns step limit, default solver | 60 ns in 26 s. The npn thermal nodes start from zero rise (VBIC takes no initial condition for them under `uic`) and the stage 4 devices reach 5.56 K by 60 ns; the stage 3 tail devices still move 0.07 K in the last 5 ns, and ibias4 6 mV in the last 20 ns |
| operating point from the nodesets of that settling run, KLU | Newton failed after about 3.5 minutes, then dynamic gmin stepping ran more than a minute (stopped) |
| the same with the default solver | still in its Newton iterations after 4.5 minutes (stopped) |
| the same with `noopiter`, either solver | dynamic gmin stepping more than 3 minutes (stopped) |
| the same and the partial-operating-point nodesets with `gminsteps=4` (four fixed gmin steps from 1e-8 S), KLU | Newton fails after about 5.5 minutes; from the partial points the fixed steps then fail too and source stepping starts |
| `.ic` (held during the operating point, no `uic`) from the settling run, transient of 2 ns | no first time point after 2.7 minutes (stopped) |
| partial points at full supplies: bias, DACs, replica and CMOS tree first, then the rest of the lane with the CMOS tree's outputs held there (lane_top with the DACs) | the second point needs true gmin stepping, then fails it and source stepping (stopped after 2.5 minutes) |

Two smaller checks on the buffer deck of the model bench (stage 1, tx_driver in off mode, pads,
bias_gen) show why nodesets alone do not help. From the deck's own converged solution as nodesets,
Newton fails at tt and at ss_hot, also with `itl1=1000`; the two solutions differ by 70 mV on the
emphasis pair emitters (`emit_a`, `emit_b`), which float in off mode because its tails are
grounded. With the npn self-heating switched off in a copy of the kit's model (a check only),
dynamic gmin stepping completes at ss_hot from zero (898 iterations, 5.4 s) where the kit's model
needs true gmin stepping (1559 iterations, 8.9 s).

**Start state by corner.** With the sine clocks, the CML clocks now start on their zero crossing, so
both sides of every CML clock are equal at the operating point. We expected every latch to follow
its input there, which would make the start state a function of the data alone. It is not: in the
runs of 91ea823 (sine clocks, lane_top with the DACs) the pads start at -0.4 uV at tt, -324 mV at
ss_hot and +310 mV at ss_cold. With the square clocks and the DACs in lane_top (runs of e9d9b8b and
aeeee3b) the pads start balanced at all three (0.0 mV at tt and ss_cold, -0.16 mV at ss_hot, where
true gmin stepping found the balanced solution this time), and the far-end mean spreads over whole
PRBS7 periods by 0.74 mV at tt, 1.42 mV at ss_hot and 0.64 mV at ss_cold. Nothing in the start
forces that balance at ss_hot, so it can change with the next circuit change.

**Still open.** No start reached ss_hot without true gmin stepping. What is left to try is a start
that carries the VBIC thermal state into the transient, which neither `uic` nor nodesets do in
ngspice 45, or an operating point with the npn thermal network solved first at fixed temperature
rises, which the kit's subcircuit does not offer.
