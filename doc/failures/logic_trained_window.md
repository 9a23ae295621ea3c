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

**Second attempt.** With the calibration path in matched units the swing DAC follows IREF (main
line 6.09 to 6.27 mA at code 64 over the corners, swing_dac bench), but the balance still climbs
with temperature, because the stage 3 and 4 gains fall as the devices heat and the replica copies
that. `signoff sim signoff/lane.toml model --corner tt` on the merged tree (commit 156b860,
model, plant characterised from the schematic blocks) read balance codes of 45.9, 50.8 and 65.0
at 0, 27 and 100 °C, trained code 51, and loop_fault in 5 of its 8 drift runs with the 5-step
window (swing drift 2.68% over the other three). This travel moves the code and not the swing,
so it is the loop's work and not an excursion the window should stop.

**Fix.** The margin is now the code travel of the calibrated lane over its range: about 20 codes
from 0 to 100 °C, about 3 for a 5% supply step and one of dither, so 28 codes either way of the
trained code. The case `tracking_with_replica_offset` passes with it and is no longer a listed
miss. The price is that the emphasis cap above the window now acts only on a code more than 28
codes above the trained one (21% of swing at code 35), so the stage 4 rating in that state still
rests on loop_fault and on the replica, not on the window.
