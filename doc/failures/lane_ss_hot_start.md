# Lane at ss_hot starts from a resolved data path

Symptom: in the first lane run at ss_hot the pads sat at -264 mV at t = 0, and the channel's slow tail moved the far-end mean from -17.9 to -7.5 mV across the compared bits, so the eye was lopsided (worst one +89 mV, worst zero -116 mV). At the other corners the pads started near 0 V.

Cause: at ss_hot the lane's operating point does not converge from the nodesets in plain Newton iterations. ngspice falls back on gmin stepping, which resolves the latches of the data path to one state, so the channel is charged to a long run of one bit before the transient starts.

What was done: the lane now prints `far_centre_drift_mv`, the change of the eye centre (mean of the ones and mean of the zeros, halved) from the first to the second half of the compared bits, so the settling can be read at every corner.

Still open: every corner does not yet start from the same state. With the sine clocks and the package path the ss_hot run again needed gmin stepping (dynamic gmin stepping failed, true gmin stepping completed), the operating point alone took about 16 minutes of wall time on a loaded machine, and the bench stopped at signoff's 40-minute time-out before the transient ended. Settling longer was not tried: a tail of about 15 ns would need several more words, and each word adds 3.2 ns to the run.
