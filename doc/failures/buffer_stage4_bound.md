# Stage 4 rows at the computed swing bound

Symptom. With the stage 4 stress bench run at the swing bound it computes at its corner (nominal
calibrated swing, plus the random budget at 3 sigma, one DAC step and the open-loop supply step), the
internal Vbc of stage 4 still misses at tt and ss_hot and the peak steering misses at ss_cold. At ss_hot
the stage 2 pair sits at its own internal Vbc limit. These are `signoff sim signoff/lane.toml
stress_stage4 --corner C` runs on nominal devices (schematic), at commit d7f06ca for tt, ss_cold and
ff_cold and 4467b58 for ss_hot, whose bench code is the same.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| balance code of the nominal plant | 46.58 | 87.54 | 60.60 | 24.16 |
| nominal calibrated swing | 588.63 mVppd | 631.58 mVppd | 604.36 mVppd | 562.06 mVppd |
| random budget at 3 sigma (3.21%) | 18.88 mV | 20.26 mV | 19.39 mV | 18.03 mV |
| one DAC step at the balance code | 4.09 mV | 3.39 mV | 3.91 mV | 4.56 mV |
| open-loop supply step (2%) | 11.77 mV | 12.63 mV | 12.09 mV | 11.24 mV |
| swing bound | 623.37 mVppd | 667.87 mVppd | 639.75 mVppd | 595.89 mVppd |
| settled swing in the transient | 618.39 mVppd | 664.47 mVppd | 633.88 mVppd | 589.64 mVppd |
| stage 4 internal Vbc (at most 0.5 V) | 0.5505 V | 0.6655 V | 0.4852 V | 0.4905 V |
| stage 4 terminal Vce (at most 1.6 V) | 1.4065 V | 1.2483 V | 1.5289 V | 1.4472 V |
| stage 4 peak steering (at most 0.88) | 0.815 | 0.8062 | 0.8891 | 0.7855 |
| stage 4 tail | 39.69 mA | 37.85 mA | 35.08 mA | 42.64 mA |
| compression (at most 1 dB) | 0.447 dB | 0.487 dB | 0.588 dB | 0.366 dB |
| pad peak over the low-frequency amplitude (at most 2.6 at ss_cold) | 2.591 | 2.385 | 2.579 | 2.666 |
| boost at the top index | 7.32 dB | 6.27 dB | 7.30 dB | 7.63 dB |
| other npn13G2, largest internal Vbc | 0.3913 V | 0.4998 V | 0.4308 V | 0.3792 V |
| other npn13G2, largest terminal Vce | 1.4596 V | 1.3578 V | 1.2852 V | 1.5871 V |
| stage 4 tail NMOS, largest terminal voltage | 0.566 V | 0.619 V | 0.617 V | 0.587 V |

The settled swing of the 100 Mb/s bits reads 0.5 to 1.1% below the bound, because the pads still creep
towards their DC level within a 10 ns bit. The bound itself is set on the DC sweep.

Cause. The stage 4 internal Vbc at tt and ss_hot and the steering at ss_cold are the causes in
`buffer_stage4_hot.md` (bases that rise against the pad common mode when hot, a tail in triode at
ss_cold). The bound at ss_hot is 667.9 mVppd, because the termination's rppd spread puts the nominal
swing 5.3% above 600 mVppd there. At that swing and the top index the stage 2 pair (xdrv.xq2n0 to
xq2n7 and their partners) reads 0.4998 V of internal Vbc. With the emphasis tails at twice the main tail
in place of the top index's 63/32, the same run read 0.5044 V on those 16 devices, so the stage 2 pair
has no margin left at ss_hot at the bound.

Fix. None in this change, which only moves the bench to the bound. The stage 4 rework is later work.
Stage 2 needs a few millivolts of Vbc room at ss_hot (a smaller load drop at the top index, or a
lower stage 2 common mode), or a smaller bound there, which a trimmed termination would give. The
balance code at ff_cold (24.2) is below the 35 that the DAC's range is centred for.
