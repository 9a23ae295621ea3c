# lvl_up: outputs crossing above their common mode

**Symptom.** In the cmos_tree bench at tt (schematic), the two outputs of every lvl_up crossed 47 to
62 mV above their common mode (`cross_offset_min_mv` and `cross_offset_max_mv`), so at each edge
both sides were briefly high.

**Cause.** The 16:8 slice outputs q and qb crossed near vdd/2. With the tail node at about 0.3 V,
0.6 V of gate voltage is too little for either switch to carry half the tail current, so the tail
current dipped at each crossing and both loads pulled their outputs up.

**Fix.** The output PMOS of ser_slice goes from 1.6u to 3.2u with the NMOS kept at 0.8u, so q and
qb rise faster than they fall and cross above vdd/2. One switch then turns on before the other turns
off. In the cmos_tree bench at tt (schematic) the offset now reads 14 to 23 mV. The larger PMOS gate
loads the mux nodes, so the 32:16 output delay rose from 362 to 398 ps to 365 to 443 ps at tt, still
inside its 0.2 to 0.6 ns window, and the 16:8 through lvl_up delay from 241 to 243 ps to 255 to 257 ps.

A stronger skew (0.4u NMOS, 2.4u PMOS) gave 9 to 18 mV, but it slows every falling edge and put the
32:16 output delay at 352 to 455 ps at tt, so it was not kept.
