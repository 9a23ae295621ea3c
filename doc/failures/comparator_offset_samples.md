# Comparator and divider offsets far above budget

Symptom: `signoff sim signoff/lane.toml replica_cmp --corner tt --samples 8` (schematic, fixed seeds) gave, referred to the replica's differential output, comparator offsets of 1, 19, -9, 16 and -10 mV and divider offsets of -8, 0, -4, 29 and 7 mV in five samples. The other three samples tripped outside the bench's sweep of ±64 mV and failed. The swing budget allows 1% of the 300 mV output, 3 mV, for the divider at 3 sigma.

Cause: the latch was sized for a 2 mV sigma of its input pair alone, and the tap resistors are single narrow rppd instances, whose ratio error the crossing switch cannot remove, because the switch sits behind the taps. Each tap divides the 1.5 V common mode by 4.3, so a ratio error of 1% moves a tap by 7 mV, which is 30 mV at the replica.

Fix: not made yet. The crossing switch belongs in front of the taps (swapping the replica and reference pairs), so that a divider error changes sign with the crossing and leaves the four-state mean. The latch needs larger input and cross-coupled devices for its own offset. The row stays open as `replica_cmp-offset` in the pending list.
