# Latch offset above its 2 mV target

Symptom. With the input pair at 16 × 2 µm and the cross-coupled devices at 4 × 1 µm, `signoff sim signoff/lane.toml replica_cmp --corner tt --samples 8 -j 1` (schematic) gave comparator offsets of 3.5 to 9.5 mV and −7 to −12.5 mV at the replica in six samples (sigma 7.3 mV, about 3.5 mV at the latch). The Vth spread of those devices predicts about 2 mV at the latch.

Splitting the offset. The kit skips the random draw of a device with `mm_ok=0`, so every later device in the deck then draws other numbers. A group's share is therefore found in a copy of the cell with that group moved to the end of the subcircuit, run once with its mismatch and once without, so that every other device keeps its draw. On tt sample 4 (hand runs of the committed cell's bench deck):

| Group at the end of the cell | Offset with its mismatch | Without |
|---|---|---|
| output inverters, set-reset latch and output buffer (already last) | −12.5 mV | −12.5 mV |
| the same, with the precharge devices and the tail | −12.5 mV | −13.0 mV |
| crossing switches | 4.5 mV | 4.5 mV |
| input pair | −5.5 mV | −3.5 mV |
| cross-coupled devices | −4.0 mV | −0.5 mV |

The first two rows are from the cell before the hold capacitors and the wider switches, the others from the committed cell. Each order of the cell is another draw, so the rows compare only within themselves.

Changes made. The cross-coupled devices went to 8 × 2 µm, because their spread reaches the input almost without gain. The crossing switches went to twice their width and each latch input got 1 pF of cap_cmim, to keep the input pair's kick at the rising clock small and alike on both sides. The 8-sample runs of the committed cell at every corner are in `comparator_offset_samples.md`. At tt the offset is still about 3 mV sigma at the latch (6 to 7 mV at the replica).

Next. The cross-coupled devices still give about as much offset as the input pair. Larger cross-coupled devices, or a longer integration before regeneration (a smaller tail), are the next things to try.
