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

## Starts on the shared bench sources

With the lane on `cml_clock`, `cmos_clock` and the package path, the start still takes true gmin
stepping, and it now does so at every corner. Each attempt below stopped the lane deck after its
operating point, on the default lane deck with KLU unless noted (schematic, hand runs of the lane
bench's own functions, 2026-12-21, two to twelve ngspice jobs on the machine). On 1825040 the
sources were the bench's sines behind `LANE_REAL_SOURCES=1`, from 7de3638 on the shared ones. The
CPU is that of the operating point alone; the two partial operating points add 13 to 32 s.

| Attempt | Commit | Corner | CPU | Result |
|---|---|---|---|---|
| present start (two partial operating points, nodesets) | 1825040 | ss_hot | 593 s | Newton and dynamic gmin stepping fail, true gmin stepping completes; pads at 1.146 and 1.470 V |
| the same | 1825040 | tt | 52 s | true gmin stepping; pads balanced |
| the same | 7de3638 | ss_cold, ff_cold | 55 s, 47 s | true gmin stepping; pads +310 and -288 mV apart |
| the same, the lane bench's own deck | 98b1a40 | ss_hot | 478 s | true gmin stepping |
| the same | 98b1a40 | tt, ss_cold, ff_cold | 42, 44, 37 s | true gmin stepping; pads +301, -310 and +41 mV apart |
| source stepping in place of gmin stepping (`gminsteps=0`) | 1825040 | ss_hot | 355 s | Newton and source stepping fail |
| partial points at 27 °C, then a dc sweep of the temperature to 100 °C in 7.3 °C steps and the operating point in the same session | 1825040 | ss_hot | 169 s, stopped | the sweep's first point at 27 °C already needs true gmin stepping, and its second point falls back on gmin stepping again |
| the CML side from the whole lane at full supplies with only the CMOS tree's vdd probe tied to vss | 1825040 | ss_hot | 150 s, stopped | that partial point fails dynamic and true gmin stepping and source stepping |
| the converged ss_hot solution itself as nodesets | 1825040 | ss_hot | 199 s | Newton fails; with `gshunt=1e-12` it fails too (180 s), and so it does with the default solver (stopped after 6 minutes) |
| a second `op` in the same session, from the first one's solution | 1825040 | tt | 55 s | Newton fails again, and true gmin stepping again |
| transient op alone (`optran 0 0 0 1n 2n 0`, no Newton, gmin or source stepping) | 98b1a40 | tt | 5 s | thermal nodes at 3.4 K where the solution has 30 K, so not settled |
| the same over 2 us | 98b1a40 | tt | 52 s | bias lines within 10 uV, but the far end sits at 1.254 V on both sides, 0.38 V from the solution |
| the same over 2 us | 98b1a40 | ss_hot | 4 s | timestep too small |

The whole tt lane from the 2 us transient op (hand run of the bench's functions, 98b1a40) took 210
CPU-s for start and transient and had 0 errors in 128 bits and a 235.9 mV, 0.739 UI eye. The bench's
own tt run on ce5741f, which starts by true gmin stepping, reads nearly the same eye (235.7 mV,
0.737 UI) and the same far-end centre drift (-26.2 against -26.6 mV), but the transient op start left
1.96 mV of vcc ripple over the compared bits against 0.24 mV, and one device past its limits against
none. ngspice keeps the last point of that transient as the operating point, and the channel's far
end is not at its DC state there, so the transient op is no clean start as it stands. Why vcc rings
after it was not looked into.

Newton does not converge on the lane deck even from its own solution, at the hot corner and at tt,
so no set of nodesets can avoid gmin stepping. What stops Newton was not found. The logs name a
singular row at the rppd internal node of the follower sink in the 1.25 GHz clock buffer
(`xlane.xcml.xck1.xrcp`), at bias_gen's `floor_gate`, and NaN in the npn13G2 temperature limiting.
Finding that device is the next step, and it belongs in the circuit, because every lane deck at
every corner pays for it.

A supply ramp in transient was not run. From power-up, bias_gen's servo takes over only after 450 to
690 ns (see the note on bias_gen at power-up), and the kit's npn13G2 thermal time constant (rth times
cth) is about 5 ns, so even a start from partial states with `uic` would need tens of nanoseconds of
settling before the compared bits. The transient costs about 11 CPU-s per ns at ss_hot (the 801 s
of start and transient less the 478 s operating point and the partial points, over 25.6 ns), so
20 to 50 ns of settling would cost about as much as the gmin stepping it replaces, and a ramp from
power-up ten times more.

The whole lane at ss_hot on 98b1a40 (`signoff sim signoff/lane.toml lane --corner ss_hot`,
schematic, two to five jobs on the machine) took 1102 CPU-s: 818 s in the lane process (loop 16 s,
start and 25.6 ns transient 801 s) and 284 s in the model's data-path fit beside it, with 0 errors
in 128 bits, a 230.0 mV and 0.729 UI eye, `far_mean_span_mv` 5.43 over 4.9 ns of period starts and
a centre drift of -3.14 mV. That is within the 25 CPU-minutes, with true gmin stepping still in its
start. At tt on ce5741f (load 2 to 4) the bench took 465 CPU-s, 337 s in the lane process and 127 s
in the fit.
