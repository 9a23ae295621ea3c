# Capacitance at the pads over its budget

Symptom. buffer_tt (schematic) measured 294 fF per side at the driver side of the pads at tt with three
followers per side, against 180 fF for the stage 4 collectors, termination and wiring. With the new `rl`
bench the first lane read 8.34 dB at ss_hot (500 fF per pad, pad included).

Cause. The stage 4 devices bring about 120 fF of collector and base-collector junctions, the termination
16 fF and the wiring estimate 40 fF. The rest comes from the base-collector capacitance of stage 4 acting
through the follower's output impedance: the base moves with the collector, stage 4 turns that into
collector current, and the pad sees it as capacitance.

Fix. Partly fixed. Six followers per side at 1.67 mA instead of three brought buffer_tt to 228 fF at tt.
With the common-mode loop of the rework (an earlier version of commit 26f625b), which keeps the stage 4 junctions reverse biased when hot, `rl`
reads 8.67 dB at ss_hot (486 fF per pad). Hand ac runs of the same deck at ss_hot, one change at a time,
gave per pad at 5 GHz:

| Change | Per pad | Return loss |
|---|---|---|
| as built, six followers per side at 1.67 mA | 485 fF | 8.68 dB |
| twelve followers at 1.67 mA | 442 fF | 9.33 dB |
| twelve followers at 0.83 mA | 458 fF | 9.07 dB |
| eighteen followers at 1.11 mA | 438 fF | 9.39 dB |
| twenty-four followers at 0.83 mA | 428 fF | 9.56 dB |
| termination body 24 um | 476 fF | 8.79 dB |
| stage 4 bases held by 135 pF (no feedback at all) | 393 fF | 10.25 dB |
| pads removed | 271 fF | |

So even a stage 4 with ideal base drive and the narrower termination would reach only about 10.4 dB at
ss_hot, and the followers that come near it cost 20 mA and triple the load on the ibias3 line. The pad
(214 fF at ss_hot), the wiring estimate (40 fF) and the stage 4 junctions (about 120 fF) already take 374 of
the 396 fF that 10 dB allows. We kept six followers, and `return_loss` stays open. Reaching 10 dB needs
fewer stage 4 junctions at the pads, which the internal Vbc limit does not allow with this tail and
swing (about 1 mV of Vbc per fF).

Third attempt (hand runs, not on the tree, `buffer_output_third_attempt.md`). The rework with twelve
followers per side at 0.83 mA and a 24 um termination body gave 10.41 dB at tt, 9.27 dB at ss_hot, 9.71 dB
at ss_cold and 11.23 dB at ff_cold in `rl` (407, 447, 425 and 378 fF per pad). At ss_hot the pad, the wiring,
the termination and the 32 stage 4 devices leave 27 fF of the 396 fF that 10 dB allows for the feedback
through the followers, which these followers hold to about 64 fF. The row stays pending after three attempts.
