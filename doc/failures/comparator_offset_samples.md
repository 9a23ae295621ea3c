# Comparator and divider offsets far above budget

Symptom: `signoff sim signoff/lane.toml replica_cmp --corner tt --samples 8` (schematic, fixed seeds) gave, referred to the replica's differential output, comparator offsets of 1, 19, -9, 16 and -10 mV and divider offsets of -8, 0, -4, 29 and 7 mV in five samples. The other three samples tripped outside the bench's sweep of ±64 mV and failed. The swing budget allows 1% of the 300 mV output, 3 mV, for the divider at 3 sigma.

Cause: the latch was sized for a 2 mV sigma of its input pair alone, and the tap resistors are single narrow rppd instances, whose ratio error the crossing switch cannot remove, because the switch sits behind the taps. Each tap divides the 1.5 V common mode by 4.3, so a ratio error of 1% moves a tap by 7 mV, which is 30 mV at the replica.

Fix: not made yet. The crossing switch belongs in front of the taps (swapping the replica and reference pairs), so that a divider error changes sign with the crossing and leaves the four-state mean. The latch needs larger input and cross-coupled devices for its own offset. The row stays open as `replica_cmp-offset` in the pending list.

## Second attempt

The crossing could not move in front of the taps. The replica and reference outputs sit between 1.5 and 2.3 V, which the cell's CMOS on vdd cannot switch, and the cell has no vcc port to drive thick-oxide switches from, so the move needs a port change in every deck that places the comparator (lane_top among them).

The divider's gain error does not need the crossing, though. Each 200 kOhm is now 16 series pieces of 2u width in place of one 0.5u piece, which takes its ratio error from about 2.5% to about 0.4% sigma by the kit's mismatch figures (1.5% of rsh per instance and 0.01 um of width). On nominal devices `signoff sim signoff/lane.toml replica_cmp --corner tt` (tree of commit 9d5561a) read a straight trip of +1 mV, a crossed trip of -3 mV, a comparator offset of 2 mV and a divider offset of -1 mV. The mismatch samples of this bench were not run again, and the latch is unchanged.
