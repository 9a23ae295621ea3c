# The trained window stops the loop from following temperature

**Symptom.** With the code held within 5 steps of the trained code, the logic bench's case
`tracking_with_replica_offset` raises loop_fault during its 0 to 100 °C ramp (plant equations,
the budget's stage 4 gain falling 6% over the ramp). On the tt loop plant that the model bench
characterised in the clean-clone CI run of a946beb (from the schematic blocks), where that run read a
swing drift of 4.85%, the drift run of `enspex/drift.py` with this logic trains code 47 at 27 °C,
reaches code 42 on the way down to 0 °C and raises loop_fault at 0.6 °C. The code then stays at 42
and the swing falls to 503.5 mVppd at 100 °C and the low vdd of the step. `signoff sim
signoff/lane.toml model --corner tt` on commit dbd58e7 (model, plant characterised from the
schematic blocks) gives the same run and prints `swing_drift_pct = 14.716`.

**Cause.** The margin covers the code travel that the drift budget asks of the loop (the correction
of an open-loop supply step and one step of dither), not the travel of the balance itself over
temperature. On that plant the swing DAC's current at a fixed code falls 0.14% per °C, so the
balance moves from code 40.6 at 0 °C to 65.2 at 100 °C, about 25 steps. The budget's own stage 4
gain slope moves it about 10 steps at code 64. Neither fits in 5 steps, and a margin that did would
leave 15 to 20% of swing above the trained value with the top emphasis index.

**Fix.** Not made. The window keeps the architecture's 5 steps, so that the code cannot raise the
swing by more than the drift limit without capping the emphasis. The loop can then follow
temperature only if the balance code holds still over temperature, which needs a swing DAC whose
current at a fixed code follows IREF (as the architecture's IREF-absolute main current assumes)
and a replica that tracks the main path's gain. The case stays in the logic bench as a listed miss.
