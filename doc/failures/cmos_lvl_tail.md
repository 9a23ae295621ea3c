# lvl_up: pair, not tail, set the current

**Symptom.** In the first lvl_up the output swing followed the switch pair's width (0.31 V at w=2u, 0.20 V at w=1u, 0.13 V at w=0.6u) rather than the NMOS bias line.

**Cause.** With w=2u the on switch needed about 1 V of gate drive, which left the tail drain at 0.18 V (0.12 V at ss_cold), so the tail was in triode and the pair limited the current. The tail also had 5 um fingers against the 2 um fingers of the line's reference, so it did not copy the reference exactly.

**Fix.** The pair is w=4u, so the tail drain sits at 0.24 V (ss_cold) to 0.43 V (ff_cold). The tail is ten 2 um fingers (w=20u ng=10), and the loads were resized for 0.3 V at tt.
