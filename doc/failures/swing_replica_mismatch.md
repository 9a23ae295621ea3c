# Main path and replica apart by up to 14% under mismatch

Symptom: from the readings of the eight tt mismatch samples of the swing characterisation (schematic), taken by hand with the zero-state reference set to the negative of the one-state drop because the cell's reference keeps its sign, the main swing over twice the replica output at the balance code read -11.3, +0.1, -14.0, -3.7, -1.7, -4.7, +3.5 and -6.8%. The architecture budgets 1% at 3 sigma for this ratio, and the four-state mean does not take it out. The replica's own offset read -85 to +28 mV at the replica output, which the four-state mean does cancel, but at -85 mV the trip codes of the one and zero states already sit at 91 and 8.

Cause: not split yet. Both swing_dac lines and the replica carry single npn13G2 devices whose emitter area is drawn with 10% sigma (each line's servo and copy, the replica's stage 2 tail, stage 3 pair and followers), and each of them enters the ratio in full.

Fix: none yet. A swing_dac mismatch run of the main line against eight times the replica line would show how much the DAC lines take, and the rest belongs to the replica.
