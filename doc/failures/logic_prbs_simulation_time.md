# PRBS7 word in Icarus

**Symptom.** Loop runs in Icarus slowed from about 280 us to 52 us of simulated time per second of
CPU as soon as data was enabled, which would have made a drift run of a few milliseconds take minutes.

**Cause.** The 64-bit word was unrolled from the 7-bit state by the recurrence in a loop, which Icarus
re-evaluated bit by bit every word. Writing the recurrence as 64 continuous assigns was slower still
(33 s for a 400 us run), because each bit's assign rippled through the vector.

**Fix.** The recurrence is linear, so the word is the XOR of seven constant streams (one per state
bit), computed at elaboration. The same 400 us run takes 3.6 s, and the logic is unchanged.
