# Stage 4 tail NMOS ran 45% high

Symptom. The first tx_driver drew 92 mA from vcc at tt instead of about 82 mA, and the pad common mode sat at 0.98 V instead of 1.5 V (hand op run of the buffer, schematic). The stage 4 devices on the low pad had an internal Vbc of 0.69 V with no emphasis at all.

Cause. The 40 mA tail was drawn as w = 1600 um in 40 fingers of 40 um, scaled by width alone from the 2 um NMOS line reference. Narrow devices have a higher threshold in the kit model, so at equal gate voltage the 40 um fingers carried 58 mA at 0.3 V drain.

Fix. The tail uses fingers of the reference's own 2 um width (ng = 800, w = 1600 um). An 880-finger version that hit 40 mA at tt ran to 44.8 mA at ff_cold and pushed stage 4's internal Vbc to 0.51 V there (stress_stage4, schematic), so we kept the exact ratio. The current then falls to about 35 mA at ss_cold, where the tail node sits near 0.15 V and the NMOS is in triode.
