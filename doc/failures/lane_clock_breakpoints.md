# Lane run slowed by PWL clock sources

Symptom: with each bench clock given as a PWL sine (a point every 8 ps at 5 GHz, 25 points a period at the slower clocks), the lane transient at ss_hot had used 26.5 CPU-minutes and was still running when it was stopped. The same bench with PULSE clocks had taken 12 to 20 CPU-minutes at every corner.

Cause: ngspice places a breakpoint at every PWL point and shortens the next time step after each one, so the clocks set the step instead of the circuit. This was inferred from the breakpoint spacing and not measured on its own.

Fix: each clock is now a behavioural source of time (`B` element) with the same sine, the same quarter-sine start from a full level and 50 ohm in series. It sets no breakpoint. The jitter run adds one PWL node with a point every 100 ps that delays the 5 GHz sine, so only that run pays for breakpoints.
