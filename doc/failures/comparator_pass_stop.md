# Comparator trip pass stops on a new mismatch draw

**Symptom.** On commit 95ec50c, which gave stage 1 six tail units in place of three, the swing bench
at ff_cold stopped in sample 7: the fine pass of the comparator's trip search
(`comparator/replica_cmp_fine.sp`) ended with "timestep too small" at 9.63 µs on the follower
`xcmp.xqfa0`, and the bench exited with 1, so the swing row had no value at ff_cold
(`signoff sim signoff/lane.toml swing --corner tt,ss_hot,ss_cold,ff_cold -j 6`, schematic). The other
31 samples of the four corners completed, and on the tree before (9ff5f8a) every sample had.

**Cause.** The mismatch of a sample comes from the kit's mismatch sections, drawn with a fixed seed
in the order in which the netlist names the devices. Six more devices in tx_predriver, which sits
in the swing deck, moved the draws of every device after it, so sample 7 at ff_cold is a new draw:
its replica offset and current error changed, while the comparator's own offsets, drawn earlier,
stayed the same to the printed digit. The same happens at the crossings (below). The stop itself
is numerical. Run by hand from the same deck, the pass ran through at reltol 5e-5 and at 2e-4,
at a step limit of 1 ns or 0.5 ns in place of 2 ns, and with abstol 1e-13, and all five runs took
the same 29 decisions (`00000000001111111111111111000`). The latch's decision edges had stopped this
transient before, on other draws (see the note on comparator transient stops at the level-shift
followers), and the bench's Gear, 1 TΩ shunt and reltol of 1e-4 came from those.

**Fix.** The trip search runs a pass that ngspice stops once more with reltol 5e-5, and a second
stop fails the bench (benches/replica_cmp.py, used by the replica_cmp and swing benches). A pass
that runs through the first time is untouched, so no figure of a sample that completed moves.
Tests plant a stop on one pass and on both tries of a pass.

**What else the new draws did.** At the crossing ff_cold_slowpassives the 8 swing samples read
632.61 to 664.95 mVppd on 95ec50c against 628.10 to 659.49 mVppd on 9ff5f8a, and sample 8 now lies
4.95 mVppd above the specification's 660 mVppd (current error 2.94% against 2.62%, replica offset
-45.5 against -29.6 mV). The mean over the 8 moved from 640.5 to 642.8 mVppd, within the 3.9 mVppd
that 8 draws of 11 mVppd sigma allow. Both runs were `signoff sim benches/crossed_corners.toml
swing --corner ff_cold_slowpassives -j 3` on the schematic. The row passes on centring at this
crossing as at the locked corners, not on matching (see the pending item on the replica current
match), and a netlist change anywhere before the replica can move a sample across the limit.
