# Stage 1 input pair past 0.5 V of internal Vbc at fast npn with slow passives

**Symptom.** At the crossing ff_cold_slowpassives (mos_ff, hbt_bcs, res_wcs and cap_wcs, 0 °C,
1.26 and 2.625 V) the cml_tree bench of commit 8634fe8 read an internal Vbc of 0.5004 V on the
input pair of its tx_predriver load (xpre.xqp3), and 0.5003 V on all five devices of that side from
4 ns on, while the bits run. The run exited with 1. Every bit was right, and the tree's own devices
stayed at 0.4518 V or below. The bench of the earlier tree checked only the tree's npn, so this
pair had not been checked at a crossing before. Every figure here is from a schematic run of commit
8634fe8, made as the note on crossed corners describes.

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

**Status.** Open, and the circuit is unchanged. The pair is 0.4 mV past the limit, so a few tens of
millivolts would give it a margin, for example from a little more common-mode drop in stage 1,
which stage 2's base-collector room at the emphasised peak would then have to absorb. buffer_tt
drives the same stage from a cml_sel but checks no internal Vbc, and stress_stage4 was not run at
any crossing, so the buffer itself has not been judged at this crossing.
