# Capacitance at the pads over its budget

Symptom. buffer_tt (schematic) measured 294 fF per side at the driver side of the pads at tt with three followers per side, against 180 fF for the stage 4 collectors, termination and wiring.

Cause. The stage 4 devices bring 80 fF of collector junctions, the termination 16 fF and the wiring estimate 40 fF. Most of the rest comes from the base-collector capacitance of stage 4 (44 fF per side) acting through the follower's output impedance, which includes the model's 28.5 Ohm emitter resistance per device. The base moves with the collector, stage 4 turns that into collector current, and the pad sees it as capacitance. With ideal sources on the stage 4 bases the same ac run gives 156 fF.

Fix. Partly fixed. Six followers per side at 1.67 mA instead of three bring it to 228 fF at tt, 246 fF at ss_cold, 272 fF at ss_hot and 198 fF at ff_cold (buffer_tt, schematic). A hand ac run of tx_driver with both pads then gives a differential return loss of 9.7 dB at tt and 8.4 dB at ss_hot at 5 GHz. Nine followers per side gave 8.8 dB at ss_hot, and 44 fF cross-coupled neutralising capacitors between each pad and the opposite stage 4 base took off only another 10 fF, so neither was kept. The budget is still missed.
