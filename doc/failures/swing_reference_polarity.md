# Replica reference that does not follow the replica input

Symptom: the swing bench stopped at its characterisation in every tt mismatch sample, because the reference drop read +309 to +311 mV with the replica input at one and the same at zero. A hand run of the same operating points (schematic, tt, sample 1) gave a tap difference of -151 mV at code 48 with the input at zero, so the comparator could never trip in the two zero states.

Cause: the replica's eight IREF sinks always pulled vrefn, so vrefp - vrefn was positive whatever `one` was. The comparator subtracts the reference from the replica output at its taps, and the logic and the loop plant both expect the reference to change sign with the replica's input, so that the one and zero states see the replica offset with opposite signs. With a fixed reference the zero states found no crossing, and calibration would have ended in `cal_fail`.

## Fix

The reference now hangs from the common 2.1 kOhm in two equal legs of about 750 Ohm, one to vrefp and one to vrefn. Each leg has its own group of eight IREF sinks, and each sink has a 20 um sg13_lv NMOS switch at the foot of its emitter resistor. The vrefn group is switched by `one` (through a second inverter after `one_bar`) and the vrefp group by `one_bar`, so the drop is +IREF x R with the input at one and -IREF x R at zero. An off sink keeps its base on the reference line. Its emitter floats about half a volt above the switch, so it carries no current and its Vce stays close to that of an on sink. The cell's ports are unchanged.

Two trims keep the reference where it was. The switches add about 29 Ohm to each emitter at tt (26 to 37 Ohm over the corners), so the emitter resistors are 19.03 um long against bias_gen's 19.14 um. The comparator's divider current now flows in both legs, which lowered the drop to 296.5 mV at tt, so the legs went from 2.59 um to 2.624 um.

We checked the device rules with hand operating points of the replica bench's deck (schematic, nominal devices) at tt, ss_hot, ss_cold and ff_cold, each with the input at one and at zero. The sinks read a terminal Vce of 0.73 to 1.36 V and an internal Vbc of at most +0.003 V (the on sinks at ss_cold), and the new NMOS switches see at most 0.65 V between any two terminals. The rest of the cell is as before, with its worst values at a terminal Vce of 1.58 V (stage 3 tails at ff_cold), an internal Vbc of 0.32 V (stage 4 at ss_hot) and 1.30 V on the input switches at ss_hot.

## Results

Every figure below is from the schematic without mismatch, on the cell of this fix. The replica rows were printed by `signoff sim signoff/lane.toml replica --corner CORNER` and the swing rows by `signoff sim signoff/lane.toml swing --corner CORNER --samples 0`. The replica bench prints the reference at one only, so both drops are given from the hand operating points above (they agree with the bench's reading at one). The replica bench was not run at ss_hot.

| Figure (bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| reference drop at one and zero (replica, hand runs) | +300.02, -300.02 mV | +341.88, -341.88 mV | +327.00, -327.00 mV | +268.28, -268.28 mV |
| replica offset, half the sum at one and zero (replica) | 0% | | 0% | 0% |
| replica output current against the main path's (replica) | -0.70% | | +1.13% | -2.72% |
| calibrated swing (swing) | 594.73 mVppd | 638.28 mVppd | 609.35 mVppd | 569.53 mVppd |
| trip codes of the four states (swing) | 45, 45, 45, 45 | 86, 86, 86, 86 | 59, 59, 59, 59 | 23, 23, 23, 23 |
| swing code after calibration (swing) | 46 | 87 | 60 | 24 |
| balance code of the characterised plant (swing) | 45.79 | 86.44 | 59.72 | 23.55 |
| main swing over twice the replica output at the balance (swing) | -1.03% | -6.91% | -6.91% | +5.69% |

Every state now trips, calibration ends in `cal_done` at each corner run, and the swing lies inside 540 to 660 mVppd. The replica offset read -0.02% at every corner with the fixed reference. It now reads zero, most likely because the divider load that the reference puts on the replica outputs now flips with them. That was not checked on its own.

## Still open

- The mismatch samples of the swing row have not been run on this cell, so the four-state mean has not yet been seen to cancel a real replica offset. The main-to-replica ratio under mismatch (see "Main path and replica apart by up to 14% under mismatch") is not touched by this fix.
- At ff_cold the four trip codes sit at 23 and their mean at 24, which is exactly SWING_MIN at its reset value. A sample or a drift that lowers the mean by one code puts it below the window, where calibration ends in `cal_fail` and tracking raises loop_fault.
