# Lane bench at ss_hot, the longest single run

**Symptom.** In the CI run of a6f4b17 the lane bench at ss_hot took 1711 s of wall time, the longest
single run of the whole check, with 1169 CPU-s in the lane process and 1336 CPU-s in the model's
data-path fit beside it. The check took 48.6 minutes against its 30-minute aim.

**Where the time went.** The run folder's file times split the two processes (CI, eight runs at once
on 8 cores, so wall time is close to CPU). The operating point was split by hand on the CI deck
itself (`op` in place of `.tran`, one ngspice thread, two to four other jobs on the machine), with
the time of each gmin note taken from the log as it was written.

| Part | Process | Time |
|---|---|---|
| loop characterisation and training | lane | 146 CPU-s |
| two partial operating points | lane | 36 s |
| lane operating point: plain Newton iterations from the nodesets | lane | 232 s |
| lane operating point: dynamic gmin stepping, failed | lane | 275 s |
| lane operating point: true gmin stepping, completed | lane | 258 s |
| 25.6 ns transient (the rest of the lane process) | lane | about 240 CPU-s |
| tree | fit | 23 s |
| buffer records off, single, double, each with its warm start | fit | 483, 192 and 245 s |
| ac runs near and far, each with its warm start | fit | 218 and 370 s |

Every record and ac run of the fit logged "Dynamic gmin stepping failed" and then "True gmin
stepping completed", although each started from nodesets carried up from 27 °C. The records kept
the default solver above 27 °C, because KLU stopped on some of those nodesets.

**Fit.** The records and ac runs now solve with KLU from zero at every corner, with no warm start.
By hand on the CI decks at ss_hot (nodesets removed, `.option klu` added) dynamic gmin stepping
completed in each, and the off and double records took 36 and 37 CPU-s, the ac runs 5 and 6 s.
Their tables agree with the CI tables within 2 uV on every probe of the off record, 32 nV on the
double record and 1e-9 relative on both ac runs, on the same time points. At tt, ss_cold and ff_cold
the records already solved with KLU from zero; only the ac runs change there. The whole lane bench
at tt printed every figure as the CI run did (below), and the ac runs at ss_cold and ff_cold were
compared by hand the same way (see the table at the end).

**Lane operating point.** Plain Newton iterations never converge on the lane deck, and gmin
stepping zeroes the solution and starts again from the nodesets, so the deck now sets `noopiter`.
At tt the operating point came out the same in every node voltage to the last digit, and 13 s
shorter. What was tried by hand on the CI tt deck, each with `noopiter` unless noted:

| Attempt | Result |
|---|---|
| as the bench runs it, without `noopiter` | Newton 16 s, dynamic gmin stepping fails after 21 s, true gmin stepping completes in 15 s |
| `noopiter` | dynamic fails after 25 s, true completes in 17 s, every node the same |
| the converged solution itself as nodesets | dynamic fails, true completes (48 s in all) |
| nodesets on the thermal nodes left out | dynamic fails, true completes in 27 s |
| only the nodesets of the CMOS partial point | dynamic gmin stepping still running after 2 minutes, stopped |
| no nodesets | dynamic and true gmin stepping, source stepping and the transient operating point all fail |
| `gshunt=1e-12` (without `noopiter`) or `gshunt=1e-9` | dynamic and true gmin stepping fail, then source stepping, stopped |
| `gminsteps=10` (the fixed gmin ladder) | fails, then source stepping, stopped |
| `gminfactor=100` | dynamic and true gmin stepping fail, then source stepping, stopped |

Dynamic gmin stepping fails even from the exact solution, while true gmin stepping, which steps the
devices' own gmin and leaves the node diagonals alone, completes from every start that holds the
nodesets. So the failure is in the circuit's response to a conductance on every node, not in the
start. ngspice has no option that runs true gmin stepping without the dynamic stepping before it.
The device behind it was not found; the logs name a singular row at the internal node of the
1.25 GHz clock buffer's follower sink resistor (`xlane.xcml.xck1.xrcp`) and at the replica's
follower emitter, and a NaN in the npn13G2 temperature limiting.
