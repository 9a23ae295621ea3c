# Swing DAC, replica and main path in matched units

Symptom. Under mismatch the main swing and twice the replica output differed by -15.7 to +11.6%
over the corners, so several swing samples ended in cal_fail or outside 540 to 660 mVppd
(`swing_mismatch_samples.md`).

Cause. Hand Monte Carlo runs of one DC deck (schematic, tt, code 64 on both DACs, seeds 1 to 20,
mismatch switched off instance by instance with `mm_ok=0` in copies of the cells) split the ratio.
Every npn13G2 instance draws its emitter area with 10% sigma whatever its size, so a device at
2 mA over 50 ohm carries about 4% sigma of current.

| Share of main over replica, sigma (tt, 20 seeds) | Sigma |
|---|---|
| whole ratio | 8.2% |
| main tails over their one copy device in swing_dac | 5.4% |
| replica tail over its copy (one device each) | 4.0% |
| the two DAC lines' copy currents (single Rk and Rc, two-device servo) | 2.2% |
| mismatch in tx_driver, tx_predriver and tx_pad alone | 2.6% (stage 2 main tails 2.2%, stage 3 1.1%) |
| mismatch in swing_dac alone | 6.0% |

A later hand run of 100 instances of each kind in one deck (tt) read 0.30% sigma for an rppd of
5 x 5 um, 3.6% for 0.5 x 0.5 um, and 1.09% for a unit tail (npn13G2 over 1.2 kOhm at 0.27 mA), so
the rppd draw does scale with area.

## What landed

Every tail and its copy is an array of one unit, an npn13G2 over 1.2 kOhm of rppd (w=2u l=9u) at
0.25 mA. The stage 2 main tail is 24 units, its copy in swing_dac 24 units under six cascodes,
and the replica's tail and its copy 3 units each, so the eighth is a count. The 80 ohm tail
collector resistors are gone, because the 0.3 V of degeneration takes their place.

The main path's gain-setting resistors are arrays of one 5u x 5.27u rppd unit (288 ohm): the
stage 2 loads 16 in parallel, the stage 3 loads 6, the stage 3 degeneration 3 (96 ohm against the
former 93) and every stage 4 emitter resistor 2. The replica's resistors are arrays of the same
unit at eight times the main value (stage 2 loads 2 in parallel, stage 3 loads 3 strings of 4,
stage 3 degeneration 3 strings of 8), with the stage 4 emitter resistors as in the main path
because the replica's stage 4 devices carry the main path's current each. The main stage 3 pair
is 16 devices a side and the replica's 2, so the devices' own resistances scale too. The
replica's 800 ohm load across is two of its 400 ohm load units in series, and the reference
legs are drawn at the loads' length (753 ohm, w=2.649u l=7.423u).

swing_dac builds Rk and both Rc from one 4u x 4u unit. Its reference is a copy of bias_gen's
reference device on the npn line, and its DAC cascode follows a copy of the unit diode
(`swing_balance_corners.md`). The servo pairs have a cascode on their bus side
(`dac_servo_headroom.md`).

## Results

Schematic, `signoff sim signoff/lane.toml swing --corner C --samples 8 -j 3`. Nominal devices
(`--samples 0`, commit before e3ed9fd, reference legs at 770 ohm): balance code 54.2 at tt,
75.7 at ss_hot, 55.4 at ss_cold and 44.2 at ff_cold; current_error_pct -1.00, -1.53, -1.25 and
-0.20. The mismatch runs are in the table below.

| Corner (commit) | Swing, mVppd | current_error_pct | Notes |
|---|---|---|---|
| tt (39f1fe5) | 572.0 to 608.1, sigma 10.2 | -3.38 to -0.22, sigma 1.13 | every sample calibrates; balance 47.1 to 54.8 |
| ss_hot (9f6223f) | 624.3 to 663.7, sigma 11.1 | -3.66 to -1.01, sigma 0.96 | sample 3 at 663.7, past 660; reference drop 345.4 to 359.2 mV, sigma 4.5 mV |
| ss_cold (39f1fe5) | 599.4 to 634.5, sigma 10.2 | -3.17 to -0.45, sigma 0.93 | every sample calibrates; balance 49.0 to 55.5 |
| ff_cold (39f1fe5) | 540.1 to 574.7, sigma 10.7 | -2.61 to +0.75, sigma 1.22 | every sample calibrates; sample 2 at 540.1; balance 37.6 to 44.8 |
| tt (3207cdf) | 578.6 to 610.4, sigma 11.0 | -2.29 to +1.89, sigma 1.32 | every sample calibrates; balance 49.5 to 56.5 |
| ss_cold (3207cdf) | 601.2 to 637.1, sigma 10.5 | -2.65 to +1.50, sigma 1.26 | every sample calibrates; balance 50.3 to 57.4 |
| ff_cold (3207cdf) | 542.9 to 576.9, sigma 10.8 | -1.52 to +2.59, sigma 1.32 | every sample calibrates; balance 39.8 to 46.2 |

The ss_hot samples ran before the swing transient took the characterisation's nodesets (commit
39f1fe5), with the check point's own node voltages as its start instead, and read the check
point within 0.001 uV. The swing and the codes come from the trained plant, which that change does
not touch. The same sample seeds read their highest reference drop at every corner (sample 3),
which is the reference device's draw and not the corner. Commit 3207cdf adds the stage 3 tail
collector resistors (`stage3_tail_vce.md`). Its ff_cold samples read other draws under the same
seeds (sample 3's reference drop 277.6 mV against 275.8 mV, its replica offset of the opposite
sign), most likely because the added instances shift the order in which ngspice draws.

ss_hot was not rerun on 3207cdf. The random part of the calibration at ss_hot reads 0.96% sigma of current_error_pct over the 8
samples, 2.9% at 3 sigma, against the 2.2% that the swing budget allows. The replica tail and its
copy (3 units each, about 0.9% sigma from the unit's 1.09%) carry most of it. The reference drop
adds about 1.3% sigma of its own (`swing_reference_copy.md`), which the budget has no line for.

The mismatch samples start their characterisation from the corner's nominal check point, because
at ss_hot samples 1, 3 and 5 found no operating point at 27 C from scratch on this rework, and the
swing transient takes the same nodesets, so its check point reads as the characterisation's.
A sample took 315 to 358 CPU-s of characterisation and 168 to 229 CPU-s of transient at ss_hot.
