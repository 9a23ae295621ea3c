# Lane at ss_hot with the DACs, replica and comparator in lane_top

**Symptom.** With swing_dac, emph_dac, replica and replica_cmp in lane_top at static codes (swing 46
on both DACs, emphasis 31 and 31, replica input one, comparator clock low),
`signoff sim signoff/lane.toml lane --corner C` (schematic, 2026-12-21, 128 bits) was error-free
with every locked row met at tt (eye 245.1 mV and 0.783 UI, 35.22 pJ/bit, 1679 CPU-s), ss_cold
(217.2 mV, 0.744 UI, 1741 CPU-s) and ff_cold (281.7 mV, 0.789 UI, 39.10 pJ/bit, 1769 CPU-s), all on
a machine running eight to nine ngspice jobs. At ss_hot the operating point failed dynamic gmin
stepping and took about 32 minutes of true gmin stepping, and the run passed the bench's 40-minute
limit in the transient.

**Cause.** Not settled. The same lane without the new blocks also needs true gmin stepping at ss_hot,
and finished it in about 13 minutes on a lighter machine, so the new blocks at least double the time
to a hard operating point. The swing bench met the same thing in the calibration path alone, and
reaches ss_hot there by a dc sweep of temperature from 27 °C with node sets for the transient.

**Fix.** The blocks are taken out of lane_top until the lane's start reaches ss_hot in time, for
example from node sets of a temperature sweep as the swing bench does. The energy of the lane at tt
then leaves out the 4.1 pJ/bit that they added in the tt run above. Pending as `lane-dac-blocks`.
