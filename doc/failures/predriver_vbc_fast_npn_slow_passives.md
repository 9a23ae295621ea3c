# Stage 1 input pair past 0.5 V of internal Vbc at fast npn with slow passives

**Symptom.** At the crossing ff_cold_slowpassives (mos_ff, hbt_bcs, res_wcs and cap_wcs, 0 °C,
1.26 and 2.625 V) the cml_tree bench of commit 8634fe8 read an internal Vbc of 0.5004 V on the
input pair of its tx_predriver load (xpre.xqp3), and 0.5003 V on all five devices of that side from
4 ns on, while the bits run. The run exited with 1. Every bit was right, and the tree's own devices
stayed at 0.4518 V or below. The bench of the earlier tree checked only the tree's npn, so this
pair had not been checked at a crossing before. Every figure here is from a schematic run of commit
8634fe8, made with a hand-written header as the earlier crossed-corner runs were.

**Cause.** The input pair has its base at the tree's output high level, which sits at vcc, while
its collector sits the common-mode drop and a full output swing below it (see the note on the
stage 1 input pair near the Vbc limit at rest). Both grow with the stage's tail current and with
rppd. The tail current is the bias line less a Vbe, across an rppd of its own, and bias_gen's line
follows its rppd reference, so slow passives raise the line and the loads together. A fast npn13G2
then adds about a fifth more current. Two diagnostic runs of cml_tree, each moving one family back
from the crossing, and the two locked cold corners show it:

| Run | npn13G2 | rppd, cap_cmim | Stage 1 tail resistor drop | Lowest output below vcc | Internal Vbc of the pair after 4 ns |
|---|---|---|---|---|---|
| ff_cold_slowpassives | bcs | wcs | 130.5 mV | 372.0 mV | 0.5003 V |
| ff_cold_slowpassives with hbt_wcs | wcs | wcs | 109.6 mV | 312.6 mV | 0.4425 V |
| ff_cold_slowpassives with res_bcs | bcs | bcs, cap_cmim wcs | 96.6 mV | 272.7 mV | 0.3808 V |
| ss_cold | wcs | wcs | 107.6 mV | 307.2 mV | 0.4341 V |
| ff_cold | bcs | bcs | 96.6 mV | 272.5 mV | 0.3807 V |

The diagnostic runs used hand-written headers like the crossings and are not recorded as crossings.
The locked rows are `signoff sim signoff/lane.toml cml_tree --corner ss_cold` and `... --corner
ff_cold`. At the crossing the terminal Vbc at the peak is 0.364 V, and the collector resistance adds
0.136 V, about as much as at ss_cold. The locked corners put slow passives only with a slow npn13G2
and fast passives only with a fast one, so none of them reaches this case. cap_cmim plays no part,
because the res_bcs run differs from ff_cold only in cap_cmim and reads the same.

The stress_enable bench shows the same on bias_gen's line alone. The unit tail on ib_pre carries
0.978 mA at ff_cold_slowpassives and 0.812 mA at ss_cold_fastpassives, against 0.875, 0.902 and
0.898 mA at tt, ss_cold and ff_cold (schematic, commit 3e5702e, the crossings from the `make crossed`
run in the crossed corners document and the locked corners from `signoff sim signoff/lane.toml stress_enable
--corner ff_cold,ss_cold,tt`). Slow rppd raise the unit current by about 9% and fast rppd lower it
by about 10%, and in the locked corners the npn13G2 corner that comes with them takes most of that
back.

**Attempt.** A sixth input device per side (XQP5 and XQN5 added to the tx_predriver of commit
3e5702e, 1.0 mA each) takes about a sixth off the collector resistance's share. In the cml_tree
bench at ff_cold_slowpassives the pair then reads 0.4782 V. At the locked corners the bench's
largest internal Vbc is 0.4089, 0.4342, 0.4533 and 0.3876 V at tt, ss_hot, ss_cold and ff_cold, all
on the tree's own devices, and its margin rows did not move. The buffer bench's boost at emphasis
index 0 went from -0.0148 dB on commit 3e5702e to +0.0117 dB at ff_cold, past the specification's
0 dB for the least boost, because the 5 GHz fundamental at the pads rose from 414.75 to 416.02 mV
while the 100 Mb/s one stayed at 415.46 mV. At tt, ss_hot and ss_cold it read -0.2058, -0.5593 and
-0.2878 dB, against -0.22, -0.54 and -0.29 dB in the CI run of d9a8179. These were hand runs on the
schematic (`signoff sim signoff/lane.toml buffer --corner ...` and `signoff sim
benches/crossed_corners.toml cml_tree --corner ...`), and the change is not on the tree.

**Status before the fix.** On commit 3e5702e the crossing still read 0.5005 V (xpre.xqp1, the
`make crossed` run recorded in the crossed corners document), and the stress_stage4 bench read
0.497 V on the same pair there with stage 4 at its top emphasis index. Lowering the input's high
level instead, with a common-mode drop in the final selector, would move the same millivolts onto
that selector's own data pair, which is already the tree's worst device at ss_cold (0.4533 V).

**Why the tail ran high.** The stage 1 tail is the line less a Vbe across its own rppd, and the line
sits at Vbe(50 uA) plus IREF times the 5 kOhm reference. With three tails at 2 mA, the tail
resistor (50 Ohm) saw only 0.10 V of the 0.25 V, after 0.095 V of Vbe at forty times the reference
density and about 0.054 V of emitter and base drop, and 17.5 Ohm of the 50 were the contacts, which
do not follow the rppd corner. So the tail rose with slow rppd where IREF times the ratio would not
move, and the npn13G2 corner moved the ohmic drop. A dc operating point of bias_gen and
tx_predriver alone, the pair fully steered, put 5.88 mA through the pair at tt and 7.33 mA at
ff_cold_slowpassives (24% over), against 6.02 and 6.17 mA at ss_cold and ff_cold.

**Fix.** Six tails at 1 mA, each with 145 Ohm of rppd (w=4u l=1.96u) and 160 Ohm of collector
resistor (commit 95ec50c). The Vbe and ohmic terms fall to about 0.10 V of the 0.25 V and the contacts
to 12% of the resistor. The same dc operating point gives 5.90 mA at tt and 6.65 mA at the crossing
(13% over), 6.10 and 6.01 mA at ss_cold and ff_cold and 5.59 mA at ss_hot (5.39 mA before). The
benches, on the schematic of commit 95ec50c:

| Run | Before (3e5702e) | After (95ec50c) |
|---|---|---|
| cml_tree at ff_cold_slowpassives, largest internal Vbc | 0.5005 V, xpre.xqp1, exit 1 | 0.4544 V, xpre.xqp3 |
| cml_tree at ss_cold, largest internal Vbc | 0.4533 V on the final selector, in the run of the attempt above, which leaves the tree as it was | 0.4545 V on the final selector |
| stress_stage4 at ff_cold_slowpassives, stage 1 pair | 0.497 V | 0.451 V |
| buffer, least boost at tt, ss_hot, ss_cold, ff_cold | -0.22, -0.54, -0.29, -0.0148 dB | -0.2109, -0.5288, -0.2928, -0.0125 dB |
| buffer, greatest boost at tt, ss_hot, ss_cold, ff_cold | 7.24, 6.43, 7.01, 7.58 dB | 7.2214, 6.5091, 7.0127, 7.5185 dB |

The "before" boosts at tt, ss_hot and ss_cold are from the CI run of d9a8179, which held the same
stage 1, and the ff_cold least boost from the hand run on 3e5702e above. The after runs are
`signoff sim signoff/lane.toml buffer --corner ...`, `signoff sim benches/crossed_corners.toml
cml_tree --corner ff_cold_slowpassives` and `... stress_stage4 --corner ff_cold_slowpassives`, and
`signoff sim signoff/lane.toml cml_tree --corner ss_cold`, one ngspice thread each. The
greatest boost, already short of 8 dB at every corner, lost 0.06 dB at ff_cold and gained 0.08 dB at
ss_hot, as the stage 1 current moved there. The least boost at ff_cold keeps 0.0125 dB under its
0 dB, as thin a margin as before. The case stays in CI as the row
`serialiser_internal_vbc`, the CML tree bench's largest internal Vbc, which `make crossed` prints
at every crossing.

**Status.** Fixed on 95ec50c. `make crossed` on that commit reads 0.4544 V at
ff_cold_slowpassives and 0.4096 and 0.3468 V at the other two crossings (the crossed corners
document). The buffer bench has since moved to tighter integration tolerances (fae7ee5), at which
the least boost at ff_cold reads -0.031 dB (the note on the buffer boost against the integration
tolerance).
