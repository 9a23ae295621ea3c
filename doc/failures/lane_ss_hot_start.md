# Lane at ss_hot starts from a resolved data path

**Symptom.** In the first lane run at ss_hot the pads sat at -264 mV at t = 0, and the channel's slow
tail moved the far-end mean from -17.9 to -7.5 mV across the compared bits, so the eye was lopsided
(worst one +89 mV, worst zero -116 mV). At the other corners the pads started at exactly 0 V. The
operating point also took most of the run's time at ss_hot (2596 CPU-s in the CI run of da9d040
against 1393 s at tt).

**Cause.** The lane's nodesets come from two partial operating points (the lane with vdd at zero,
and bias_gen with the CMOS tree). At tt and at the cold corners the whole lane converges from them
in plain Newton iterations, onto the balanced solution in which the holding CML latches sit at their
midpoint. At ss_hot it does not. Dynamic gmin stepping fails, and true gmin stepping resolves the
latches to one state, so the channel is charged to a long run of one bit before the transient starts.

**What was tried.** Each of these was run by hand on the ss_hot deck (schematic, 2026-12-21):

| Attempt | Result |
|---|---|
| 500 Newton iterations (`itl1`) from the old nodesets | not converged after 5 minutes |
| the CML side solved at full supplies with the CMOS tree's outputs held | needs true gmin stepping (50 s) and resolves the data path (pads 1.447 and 1.183 V); the whole lane then still fails Newton |
| operating point by transient (`optran 1 0 0 1n 50n 0`) from those nodesets | not converged after 4 minutes |
| dc sweep of the temperature from 0 °C (where ss converges) to 100 °C in 5 °C steps | stalled for more than 6 minutes at some step |
| the same from 27 °C in 1 °C steps with 200 iterations a step, then in 7.3 °C steps | both reach 100 °C without gmin stepping (8.3 and 1.7 minutes), with the pads balanced at 1.3145 V |
| operating point at 100 °C from the nodesets of that sweep, with and without the npn thermal nodes | Newton fails again, because the nodes inside the compiled models take no nodeset |
| transient with `uic` from that solution | the npn thermal nodes start 22 to 26 K off and the pads end 1 ns later at 1.228 and 1.000 V |

**What was done.** The sweep from 27 °C went into the lane bench for every corner (partial operating
points at 27 °C, then the whole lane carried to the corner in steps of at most 7.5 °C), and was taken
out again after one run of each. At tt it started with balanced pads and changed nothing else. At
ss_hot the start took 2.5 minutes, but the transient's own operating point from the sweep's
nodesets spent 20 minutes in dynamic gmin stepping, which failed, and was still in true gmin stepping
after 30 minutes. At ss_cold the sweep from 27 °C down to 0 °C had run 6 minutes without finishing,
where the old start converges at once. The bench therefore starts every corner as before, from the
two partial operating points at the corner's own temperature.

The lane now prints `far_mean_span_mv`, the spread of the far-end mean over every whole PRBS7 period
whose start lies between one word before the first compared bit and the end of the run (the stretch
is `far_mean_window_ns`). Any waveform in its periodic steady state has the same mean over every
whole period, so a spread can only be settling. At tt it reads 1.22 mV over 5.3 ns of starts.

**Still open.** The ss_hot operating point is where the lane's time goes. In the run of fe3294c on a
machine running eight to ten ngspice jobs, the plain Newton iterations from the nodesets took 11
minutes before dynamic gmin stepping began, and the run was stopped after 1277 CPU-seconds in the
operating point, so ss_hot has no figure from that commit, and its start state was not seen. In the
CI run of da9d040 the same start resolved the data path. What is left to try is a start that also
sets the inner nodes of the compiled models, which nodesets cannot reach.

**KLU.** The lane transient now solves with KLU, as the buffer and stress decks do. KLU refuses a
nodeset on a node with no diagonal entry of its own and then stops with "out of memory"; we met this on
nodes tied only to rppd (stage 2's `top2`, the high-pass bias, bias_gen's servo tail, stage 1's load
top) and on nodes held by a voltage source (the block supply probes, the far-end vdd). The bench
therefore leaves those nodes out of the nodesets. On a machine running six ngspice jobs, the first
3 ns of the tt lane took 82 CPU-s with KLU against 131 s with the default solver, and the whole tt lane
bench took 855 CPU-s (300 s of it the model's data path) against 1404 s before. The ss_hot operating
point alone took 536 CPU-s with KLU (dynamic gmin stepping failed, true gmin stepping completed), so
KLU shortens the ss_hot start but does not remove the gmin stepping.
