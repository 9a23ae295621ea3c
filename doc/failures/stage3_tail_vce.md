# Stage 3 tails past 1.6 V of Vce at ff_cold

Symptom: with the stage 3 pair at sixteen devices a side, `signoff sim signoff/lane.toml
stress_stage4 --corner ff_cold` (schematic, commit 237a27b) counted four buffer devices past a
limit outside stage 4: the stage 3 tails xq3tp0, xq3tp1, xq3tn0 and xq3tn1 at 1.620 V of terminal
Vce. The swing bench's nominal check point at ff_cold (static input, code 80) had them at 1.658 V
on the high side, and the replica's stage 3 tails sat at the same level.

Cause: at 0.25 mA a device the pair's Vbe is about 23 mV lower than with six devices at 0.67 mA,
so its emitters, one Vbe under stage 2's high level near vcc, rose by as much, and the split tails
have no drop of their own.

Fix: 50 ohm (w=4u l=0.5u) in each stage 3 tail's collector of tx_driver, 0.1 V at 2 mA, and
200 ohm in each of the replica's, the same drop at its 0.5 mA.
