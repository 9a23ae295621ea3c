# Stage 1 input pair near the Vbc limit at rest

Symptom. The first tx_predriver (four input devices per side at 1.5 mA, 42 Ohm loads, 8 Ohm common-mode resistor) showed an internal base-collector forward bias of 0.52 V on the on device at ss_cold with a static input (hand op run, schematic).

Cause. The input arrives at the top level, so the on device has its base at vcc while its collector sits a full output swing plus the common-mode drop below it. The VBIC collector resistance of one kit device adds about 0.1 V per mA on top of the terminal voltage.

Fix. Five devices per side at 1.2 mA, 40 Ohm loads (0.24 V per side) and a 6 Ohm common-mode resistor. stress_stage4 at ss_cold (schematic, full-scale emphasis) now reads 0.46 V on this pair, the worst device outside stage 4.
