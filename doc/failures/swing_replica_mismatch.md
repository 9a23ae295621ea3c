# Main path and replica apart under mismatch

## Symptom

From the readings of the eight tt mismatch samples of the swing characterisation (schematic), the main swing over twice the replica output at the balance code read -11.3, +0.1, -14.0, -3.7, -1.7, -4.7, +3.5 and -6.8%. The architecture budgets 1% at 3 sigma for this ratio, and the four-state mean does not take it out, because it is a gain error. The replica's own offset read -85 to +28 mV at the replica output. The mean cancels it, but at -85 mV the trip codes of the one and zero states already sat at 91 and 8.

## Cause

We split the ratio with hand Monte Carlo runs of one DC deck (schematic, tt, code 64 on both DACs, the replica input and stage 1 at one and then at zero, main path into an ideal 100 Ohm, seeds 1 to 20 of the kit's mismatch sections). Mismatch was switched off instance by instance with `mm_ok=0` in copies of the cells to see each block's share.

Two facts of the kit set the picture. Every npn13G2 instance draws its emitter area with 10% sigma whatever its size, and the area also scales its internal emitter resistance (28.5 Ohm), so a device at 2 mA over 50 Ohm carries about 4% sigma of current. Every rppd instance draws its sheet resistance with 1.5% sigma whatever its size, plus 0.01 um of width and length, so a narrow or single resistor cannot match another one better than about 2%.

| Share of the main over replica ratio, sigma (tt, 20 seeds) | Before |
|---|---|
| whole ratio | 8.2% |
| main tails over eight times the replica tails | 7.1% |
| main tails over their copy in swing_dac (one copy device) | 5.4% |
| replica tail over its copy (one device each) | 4.0% |
| the two DAC lines' copy currents (single Rk and Rc, two-device servo) | 2.2% |
| stage 3 gain, main over replica | 3.0% |
| replica output offset | 54 mV |
| with mismatch in tx_driver, tx_predriver and tx_pad alone | 2.6% (main tails 2.2%, stage 3 1.1%) |
| with mismatch in swing_dac alone | 6.0% |

The 2.6% of the main path's own cells is a floor for this loop, because nothing outside tx_driver sees its three stage 2 tails (2 mA over 50 Ohm each) or its stage 3 resistors.

## Fix

- swing_dac: the main line's copy is six devices, each a stage 2 tail with its own 50 Ohm, carrying twice the main tails' current (about 11 mA at code 64). Rk and both Rc are series and parallel arrays of one 2u by 1.88u rppd unit (36, 32 and 8 pieces), so their ratios hold over corners and average their rsh mismatch. The servo pairs and their level-shift followers are four devices each.
- replica: the stage 2 tail is four devices at 0.19 mA over 1.25 kOhm in four pieces each, which swing_dac copies exactly. The drop puts the replica line at the main line's level, because a first try at 2 kOhm put it 147 mV higher, and the servo offset that comes with a different bus level gave the two lines' copies 3.6% apart (0.3% at the matched level). The stage 2 and stage 3 loads and the stage 3 degeneration are eight of the main path's own resistors in series. Stage 3 has two tails a side over 816 Ohm and four followers a side. The loads and both reference legs are built from one 400 Ohm unit (four by four a side, four by two across and in each leg).
- replica_cmp: each 200 kOhm divider resistor is 16 pieces of 2u width.

## Result

The same hand deck on the tree of this fix (seeds 1 to 5 only, so the sigmas are rough) read the whole ratio at 4.0% sigma, the tails at 3.2%, the main tails over their copy at 3.6%, the replica tails over their copy at 1.1%, stage 3 at 1.0% and the replica offset at 11.6 mV. On nominal devices the main tails carry 3.9 to 5.0% more than their copy over the corners, because at 2 mA the tails' collector voltage (about 1.4 V) against the copy's (1.1 V under its cascode) moves their current in high injection. The swing bench figures of this tree are in `doc/failures/swing_mismatch_samples.md`.
