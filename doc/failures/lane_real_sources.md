# Lane with sine clocks and a package path timed out at ss_hot

Symptom: with every bench clock a sine through 50 ohm and each supply fed through 0.2 ohm and 1 nH, the lane at ss_hot stopped at signoff's 40-minute time-out. Its operating point alone took about 16 minutes: dynamic gmin stepping failed and true gmin stepping completed. At ff_cold the same bench finished in 1687 CPU-seconds with every locked row met. Eight ngspice runs shared the 8 cores at the time, so the CPU figures are not comparable with the first lane's 676 to 1197 s.

Cause: not found. The ss_hot operating point needed gmin stepping with the first bench as well, and whether the new sources or the load made it slower was not separated.

What was done: the sources stay in the bench behind `LANE_REAL_SOURCES=1`, and CI's lane keeps the PULSE clocks and the 0.2 ohm supplies, so its deck is the same as before. To close it, run the ss_hot lane with `LANE_REAL_SOURCES=1` on a quiet machine, and give every corner the same starting state (`lane_ss_hot_start.md`).

## As the default, with the DACs in lane_top

Commit 91ea823 made the sines and the package path the only bench sources, with the DACs, replica
and comparator in lane_top at the codes the logic trained at each corner. `signoff sim
signoff/lane.toml lane --corner C` (schematic, 2026-12-21, eight to ten ngspice jobs on the
machine) gave:

| Figure | tt | ss_hot | ss_cold |
|---|---|---|---|
| trained swing and replica codes | 47, 47 | 88, 87 (last record) | 61, 60 (last record) |
| bit errors / bits compared | 0 / 128 | 28 / 108 | 28 / 108 |
| latency | 4.93 ns | 8.85 ns | 8.84 ns |
| far-end eye height, width | 240.7 mV, 0.783 UI | closed | closed |
| energy | 36.15 pJ/bit | 33.53 pJ/bit | 32.76 pJ/bit |
| vcc and vdd ripple over the compared bits | 0.19, 1.08 mV | 0.10, 0.96 mV | 0.13, 0.94 mV |

The ss_hot figures are read from its raw file by the bench's own analysis, because the run was
stopped in the model part once the lane had failed. At both slow corners the best alignment has
28 errors and sits 3.9 ns later than at tt, which points at the serialiser rather than the channel. The
cause was not isolated. The sines give the 312.5 MHz and 625 MHz CMOS clocks edges of 656 and
328 ps (20 to 80%), where the square sources had 50 ps, and slow MOS is where a CMOS stage would
run out of margin first. The square clocks with the same lane_top are the check (see the note on
the DAC blocks). The sine sources are therefore back behind `LANE_REAL_SOURCES=1`, and CI keeps
the square clocks and the 0.2 ohm supplies.

## Duty cycle and jitter on the 5 GHz clock

Both runs used the lane bench's own functions from a hand script on b36d138's bench: the sine
sources and package path, tt, the codes trained at tt (swing and replica 47), start, transient and
analysis as in the bench, without the model part (schematic, 2026-12-21, eight to ten ngspice jobs
on the machine). The reference is the tt run of 91ea823 with the same sources and codes.

| 5 GHz clock | bit errors | far-end eye height | eye width | spread of the far-end mean | CPU |
|---|---|---|---|---|---|
| 50% duty, no jitter (91ea823, bench) | 0 / 128 | 240.7 mV | 0.783 UI | 0.65 mV | 626 s of lane |
| 52% duty (`LANE_C5_DUTY=0.52`) | 0 / 128 | 226.5 mV | 0.686 UI | 7.29 mV | 870 s |
| 3 ps rms of seeded jitter (`LANE_C5_JITTER_PS=3`, seed 2026) | 0 / 128 | 235.1 mV | 0.753 UI | 2.05 mV | 686 s |

At 52% duty the operating point failed dynamic and true gmin stepping and was found by source
stepping, and its far-end mean spreads by 7.29 mV over whole PRBS7 periods, so that run had not
settled as far as the others when its bits were compared. The duty error costs 14 mV and 0.10 UI
of eye, and the jitter 6 mV and 0.03 UI. A run of 128 bits says nothing about error rates.

## Cause at the slow corners

The 28 errors came from the serialiser's timing, not from the channel or the supplies: the CMOS
clock buffers and the 32:16 slices' skewed outputs made the 16:8 stage miss the falling edges, and
the 8:4 latches closed too soon after the CMOS streams crossed. The note on the serialiser with the
lane's real sources gives the cause, the fix and the margins of every boundary. The lane itself has
not been rerun on that fix here.

## The shared sources as the only ones

The switch is gone. The lane now always drives its clocks from the shared bench sources
(`cml_clock` sines around vcc - 0.35 V with 0.2 V a side, `cmos_clock` with 60 ps edges from 20 to
80%) and feeds both supplies through `package_path`, with the decoupling of lane_top. The CMOS
clocks are no longer sines: the 656 and 328 ps edges that the old bench gave them are what a CMOS
clock buffer would never deliver.

With those sources the lane on the trees of 1825040 (the old CMOS clock buffers, the skewed 32:16
slices and the 8:4 stage capturing on the falling edge) read no errors over 128 bits at tt, ss_hot
and ss_cold, at latency 49 bits, 4 bits before the stage sum of the fixed trees (bench commit
f04f36b, schematic): 241.37 mV and 0.779 UI at tt, 229.97 mV and 0.729 UI at ss_hot, 223.04 mV and
0.710 UI at ss_cold. So the 28 errors of the runs above needed the sine-shaped CMOS clocks, and with
CMOS edges the old tree happens to hold at these corners, with the 15 ps of 8:4 setup at ss_hot
that the serialiser note measured.

On the fixed trees (merge 19fcbc1) the lane meets its rows at all four corners with no errors over
128 bits at latency 53 bits, exactly the stage sum. Only the 0.7 UI stretch of the eye width is
missed, at ss_cold (0.690 UI). The figures are in the README's lane table.
