# Comparator and divider offsets far above budget

Symptom: `signoff sim signoff/lane.toml replica_cmp --corner tt --samples 8` (schematic, fixed seeds) gave, referred to the replica's differential output, comparator offsets of 1, 19, -9, 16 and -10 mV and divider offsets of -8, 0, -4, 29 and 7 mV in five samples. The other three samples tripped outside the bench's sweep of ±64 mV and failed. The swing budget allows 1% of the 300 mV output, 3 mV, for the divider at 3 sigma.

Cause: the latch was sized for a 2 mV sigma of its input pair alone, and the tap resistors are single narrow rppd instances, whose ratio error the crossing switch cannot remove, because the switch sits behind the taps. Each tap divides the 1.5 V common mode by 4.3, so a ratio error of 1% moves a tap by 7 mV, which is 30 mV at the replica.

Fix. The cell was rebuilt. Each sum node now averages one replica output with the opposite reference output through two 200 kΩ rppd legs of 770 µm², with no leg to ground, so the sums sit at the inputs' common mode (about 1 V below vcc) and a ratio error only weighs the replica against the reference. The kit draws rppd mismatch by area (a hand run of 12 seeds read about 1% sigma at 2.5 µm² and 0.1% at 250 µm²), so the legs keep that weight error near 0.1%. Four npn13G2 followers a side, with their collectors on a 15 kΩ resistor from vcc (the new vcc port), take the sums one Vbe down to 0.55 to 0.95 V for the lv latch. A latch millivolt is then 2.1 mV at the replica. The crossing switches sit behind the followers, because lv switches cannot pass the 1.3 to 1.7 V of the sums, so the followers' Vbe spread is a constant offset that the replica's one and zero states cancel, like the divider's. The latch has a 16 × 2 µm input pair, 8 × 2 µm cross-coupled devices and 1 pF on each input (`comparator_latch_offset.md`).

The bench sweeps ±40 mV in 1 mV steps about the corner's own common mode (vcc − 1 V) and prints the comparator offset in the plant's sign (positive towards a high decision). The row `comparator_offset` holds it within ±20 mV with 8 samples at every corner. `signoff sim signoff/lane.toml replica_cmp --corner CORNER --samples 8 -j 1` on b7ccb14 (schematic) read, at the replica, in sample order:

| Corner | Comparator offset, mV | Sigma | Divider offset, mV | CPU a sample |
|---|---|---|---|---|
| tt | 1.0, 6.0, −9.5, −7.0, −8.0, 7.0, 4.5, −8.0 | 7.1 | −4.5 to 3.5 | 44 to 51 s |
| ss_hot | 0.0, 6.0, −9.0, −8.0, −7.0, 6.5, 5.0, −8.5 | 7.0 | −6.0 to 4.5 | 50 to 56 s |
| ss_cold | 0.0, 2.0, −4.5, −4.5, −4.0, 3.5, 1.5, −1.5 | 3.2 | −4.0 to 3.5 | 50 to 55 s |
| ff_cold | 1.5, 8.0, −12.5, −6.5, −9.5, 9.0, 6.5, −11.5 | 9.1 | −4.5 to 3.0 | 48 to 53 s |

Every sample of every corner tripped inside the sweep, and no decision band was mixed. The divider offsets are within ±6 mV, against 29 mV before. The comparator offset is about 3 mV sigma at the latch at tt, above the 2 mV target, and it is largest at ff_cold.

The swing bench runs the same trip search for each sample before training, about the check point's own common modes and reference, and puts the offset into the plant as `comparator_offset_mv` (the offset at the replica times the replica tap). The kit draws mismatch from one random sequence in deck order, and a device with `mm_ok=0` takes no draw. So the comparator is the first kit instance both in the swing circuit and in the trip search's deck, and the search first solves its comparator at the check point's input voltages, whose sum and tap nodes must agree with the swing circuit's within 50 µV. A comparator with other draws would read about a millivolt away at the taps, the spread of the followers' Vbe.

`signoff sim signoff/lane.toml swing --corner tt --samples 8 -j 1` on 0847117 (schematic) read the same offsets as the replica_cmp run within 1 mV, sample for sample, which shows the shared draw from the other side. Trip codes are in the order one straight, one crossed, zero straight, zero crossed.

| Sample | Swing, mVppd | Trip codes | Comparator offset at the replica | Replica offset | Comparator check |
|---|---|---|---|---|---|
| 1 | cal_fail | 0, 0, 103, 102 | 1.0 mV (from its table) | about +116 mV | |
| 2 | 603.61 | 62, 68, 33, 28 | 5.5 mV | −37.1 mV | 1.6 µV |
| 3 | 617.25 | 29, 19, 85, 96 | −10.0 mV | +64.0 mV | 5.9 µV |
| 4 | cal_fail | 0, 0, 92, 98 | −6.5 mV (from its table) | about +104 mV | |
| 5 | 581.88 | 54, 47, 30, 37 | −7.0 mV | −18.2 mV | 2.6 µV |
| 6 | 598.30 | 27, 34, 88, 81 | 7.0 mV | +53.5 mV | 6.3 µV |
| 7 | 616.83 | 33, 37, 53, 48 | 4.5 mV | +16.5 mV | 5.3 µV |
| 8 | 606.58 | 54, 46, 39, 46 | −8.0 mV | −7.5 mV | 5.7 µV |

The comparator's trip search adds 41 to 50 CPU-s to each swing sample. Samples 1 and 4 fail on the replica's own offset (half the sum of its outputs at one and at zero at code 48, read from the characterisation log), which puts both one-state trips below code 0, not on the comparator. Every figure of this table will move when the matched-unit cells of the swing DAC and the replica land, and the comparator's place at the head of the circuit has already given every other instance of the swing circuit new draws.
