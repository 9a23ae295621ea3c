# Boost above 0 dB at index 0

Symptom: with a floor of 2 units (1/16 of the main tail on each path), the buffer bench at tt gave +0.31 dB at codes (0, 0), against a least boost of 0 dB or less.

Cause: the floor current switches the emphasis pairs at every edge like any other code. With both paths at 1/16 the ideal boost is 1.1 dB, and the stages and the pads took only 0.8 dB of it.

Fix: a floor of 1 unit per path (1/32 of the main tail), which gives -0.06 dB at codes (0, 0). The floor cannot go to zero, because an emphasis pair without current lets its emitters rise towards vcc and its tails' Vce past 1.6 V.

## Index 0 above 0 dB at ff_cold

Symptom: with the one-unit floor, index 0 of the double-mode table read +0.043 dB at ff_cold in the buffer bench (schematic), against 0 dB or less.

Cause: each enabled path still switches its floor current at every edge, and at ff_cold the stages lose less of that boost than at tt.

Fix: the floor device of each path is the unit at twice its length (w=1u l=8u), so a path carries (0.5 + code)/32 of the main tail. `signoff sim signoff/lane.toml buffer --corner ff_cold` (schematic, 2026-12-21, 877 CPU seconds) then read -0.111 dB at index 0 and 6.958 dB at index 31 (7.00 dB before, the half unit taken off full scale), with steps of 0.107 to 0.384 dB. The other corners were not rerun. The boost table was not regenerated, because its diagonal does not depend on the floor, and `benches/emph_candidates.csv` still holds the tt runs made with the one-unit floor.
