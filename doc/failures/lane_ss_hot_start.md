# Lane at ss_hot starts from a resolved data path

Symptom: in the first lane run at ss_hot the pads sat at -264 mV at t = 0, and the channel's slow tail moved the far-end mean from -17.9 to -7.5 mV across the compared bits, so the eye was lopsided (worst one +89 mV, worst zero -116 mV). At the other corners the pads started near 0 V.

Cause: at ss_hot the lane's operating point does not converge from the nodesets in plain Newton iterations. ngspice falls back on gmin stepping, which resolves the latches of the data path to one state, so the channel is charged to a long run of one bit before the transient starts.

What was done: the lane now prints `far_centre_drift_mv`, the change of the eye centre from the first to the last compared bit, fitted as an offset that moves linearly while a response to the bit and the 8 bits before it is taken out. A first version took the centre of each half of the window, (mean of the ones + mean of the zeros) / 2, but the halves of a PRBS7 window hold different runs, and through this channel that alone moves the centre by tens of mV.

The figure does not yet show settling: at ff_cold, where the pads start balanced, it reads -19 mV with real bench sources, and with 16 to 32 bits of memory the fit moves between -7 and -33 mV, so the 128 compared bits are too few to part a slow drift from the channel's long tail of the pattern.

Still open: every corner does not yet start from the same state. With the sine clocks and the package path the ss_hot run again needed gmin stepping (dynamic gmin stepping failed, true gmin stepping completed), the operating point alone took about 16 minutes of wall time on a loaded machine, and the bench stopped at signoff's 40-minute time-out before the transient ended. Settling longer was not tried: a tail of about 15 ns would need several more words, and each word adds 3.2 ns to the run.
