# Stage 4 past its Vce limit through power-up

Symptom. Stage 4's npn13G2 in tx_driver pass the device rules' 1.6 V of Vce while vcc ramps, and stay
past it while vcc is up and vdd is down. No bench row saw it: stress_supply holds only the sg13_lv
devices of the buffer, and stress_enable only bias_gen's own npn.

How it was found. `signoff sim signoff/lane.toml stress_supply --corner C` at the four corners (commit
27c314b, schematic) wrote the bench's decks. Copies of them, run by hand in the same folders, wrote
v(pad) minus v(emitter) of all 64 stage 4 devices; the table gives the largest.

| Case | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| operating point, vcc up, vdd, IREF and en down | 1.80 V | 1.70 V | 1.80 V | 1.86 V |
| ibias4 in that state | 0.34 V | 0.33 V | 0.39 V | 0.32 V |
| vcc first, then vdd, IREF and en (100 ns ramps) | 1.82 V | 1.70 V | 1.81 V | 1.87 V |
| vdd, IREF and en first, then vcc | 1.88 V | 1.77 V | 1.99 V | 1.89 V |
| vdd first, vcc with IREF open, then IREF, then en | 1.61 V | 1.51 V | 1.71 V | 1.62 V |
| all three orders once settled | 1.09 V | 0.95 V | 1.23 V | 1.12 V |

In every order the peak falls at the end of vcc's ramp. The supply orders with both supplies together
and the 10 us ramps were not run, and neither was lane_top's wiring with the DACs, replica and
comparator (this deck takes the emphasis lines from bias_gen).

Cause. The pads hang from vcc through the terminations, while the stage 4 tail's gate line, ibias4, is
a PMOS mirror on vdd. With vdd down only bias_gen's vdd-off floor, about 25 uA from vcc, holds ibias4,
at 0.32 to 0.39 V, so the tail carries little current and the pads sit within 0.2 V of vcc
over emitters at 0.5 to 0.7 V.

Fix. None yet; the miss stands as `stage4-power-up` in `signoff/pending`. A tail bias that comes up
with vcc, or a clamp on the pads' common mode while vdd is down, would be the places to start; neither
was tried.
