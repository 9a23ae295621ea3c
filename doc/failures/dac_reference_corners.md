# Swing DAC current moving with the MOS corner and with vdd

## Symptom

On nominal devices the three main tails carried 6.42 mA at code 64 at tt, 5.86 mA at ss_hot, 5.81 mA at ss_cold and 7.03 mA at ff_cold (hand DC runs, schematic). The DAC is meant to follow IREF, so this spread of 1.21 between ff_cold and ss_cold goes straight into the spread of the balance code, against the replica's own corner spread. The model's drift run also found the DAC moving 2.5% for a 5% step of vdd (`doc/failures/model_swing_drift.md`).

## Cause

We probed the chain from bias_gen's lvl diode to the main DAC current in hand operating points at tt, ss_cold and ff_cold.

| Step (nominal devices, code 64) | tt | ss_cold | ff_cold |
|---|---|---|---|
| lvl diode current in bias_gen | 50.25 uA | 49.58 uA | 51.23 uA |
| current into the unit diode | 49.79 uA | 47.33 uA | 51.45 uA |
| DAC current over 3.2 times the unit diode's | +7.1% | +2.9% | +10.8% |

Three things moved it. The sink that copies the lvl diode had its drain at vdd less a PMOS Vsg, which follows vdd one for one and sits 0.1 to 0.4 V away from the diode's own Vgs. The DAC units' drains sat near 0.7 V under their npn cascode, while the diode that sets their gate sits at 0.33 to 0.41 V, and at 1 uA in a long device that difference moved the units by 3 to 11%. The units also had their source switches and the diode had none.

## Fix

The sink now has an NMOS cascode whose gate sits two diode drops up, so its drain is held near the diode's Vgs where vdd leaves room (at ss_cold the cascode runs out of headroom and the sink sits 0.16 V below its Vgs). The PMOS mirror is l = 4u. The DAC cascode base moved from 0.62 to 0.5 of vcc, so the unit drains sit near the diode. The diode has a source switch as wide per unit as the arrays'. emph_dac got the same cascode base, and its Rc was set again for a full scale of 0.991 of the main tail at tt (0.990 before).

## Result

The main tails at code 64 read 6.16, 5.56, 5.52 and 6.64 mA at tt, ss_hot, ss_cold and ff_cold (hand runs, tree of commit 9d5561a). The spread between ff_cold and ss_cold is still 1.20. The two fixes that took the units' systematic error out moved all corners together, so most of the spread sits elsewhere, and it was not split further. The DAC's step with vdd was not measured again.
