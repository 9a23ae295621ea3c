# Lane with sine clocks and a package path timed out at ss_hot

Symptom: with every bench clock a sine through 50 ohm and each supply fed through 0.2 ohm and 1 nH, the lane at ss_hot stopped at signoff's 40-minute time-out. Its operating point alone took about 16 minutes: dynamic gmin stepping failed and true gmin stepping completed. At ff_cold the same bench finished in 1687 CPU-seconds with every locked row met. Eight ngspice runs shared the 8 cores at the time, so the CPU figures are not comparable with the first lane's 676 to 1197 s.

Cause: not found. The ss_hot operating point needed gmin stepping with the first bench as well, and whether the new sources or the load made it slower was not separated.

What was done: the sources stay in the bench behind `LANE_REAL_SOURCES=1`, and CI's lane keeps the PULSE clocks and the 0.2 ohm supplies, so its deck is the same as before. To close it, run the ss_hot lane with `LANE_REAL_SOURCES=1` on a quiet machine, and give every corner the same starting state (`lane_ss_hot_start.md`).
