# bias_gen devices past Vce 1.6 V in power-up

**Symptom.** The stress_enable bench logs the kit's Vce warnings on bias_gen's npn13G2 while it
brings the supplies up, and before this change it logged them at every corner. With vcc first the
counts were 56 devices at ff_cold (96 to 693 ns, up to 2.07 V), 40 at tt (99 to 636 ns, up to
1.99 V), 3 at ss_cold (up to 1.85 V) and 2 at ss_hot (up to 1.95 V). With vdd first one device passed 1.6 V, at
ss_cold only (xb.xqsb, 1.62 V at 487 ns). The bench still exited with 0, because its own npn figures
start 100 ns before en rises, after the lines have settled. These are `signoff sim signoff/lane.toml
stress_enable --corner C` runs on commit 3764034 (schematic).

**Cause.** There are three mechanisms.

- Line followers, the master follower and the dummy tail had collector resistors from vcc. With vcc
  first, the bus sits 0.14 V under its operating level from the moment vdd turns the emphasis floor
  paths on until IREF has charged iref's 5 pF and the servo takes over (about 450 to 690 ns at
  ff_cold). The lines stay up on their decoupling, so the followers starve, the resistors drop
  nothing, and vcc less the line (1.68 to 1.78 V at ff_cold) ends up across each follower. The dummy
  loses most of its 1.5 mA as ref_line sags, and its diode and 300 ohm then left it at 1.79 V.
- The left servo device (xb.xqsa) is off while IREF is down or still charging, and the diode that
  held its collector one Vbe below vcc carried no current, so the collector floated up to vcc
  (2.07 V across the device at ff_cold, from the end of the vcc ramp).
- With vdd first, the bus rises with vcc before the loop takes over and reaches 1.92 V at ss_cold,
  while the right servo device's emitter is still near 0.3 V.

**Fix.** Every line follower group takes its collector from one diode at vcc with 200 ohm under it,
and the master follower from a diode alone, as the emphasis lines already did. A diode still drops
about 0.5 V at next to no current, so a starved follower sees about 1 V. Both servo devices have a cascode whose base sits on a new upper tap
of the divider at 0.775 of vcc, which holds their collectors about one Vbe below that tap whatever
their current. The dummy tail has a cascode of three devices on the same tap and three diodes from
vcc above it. The old divider top was cut in two with its total length shortened by the length of
one pair of contacts, so the servo's own tap is where it was before the cascodes load it.

The bench now also prints `bias_vce_powerup_max_v`, the largest terminal Vce of any bias_gen npn
over the whole run, ramps included. The figures after the change below are from the same command
on commit 6ac552c (schematic).

| Corner | Devices past 1.6 V before | after | Largest Vce through power-up after (device, order) |
|---|---|---|---|
| tt | 40 | 0 | 1.471 V (xb.xqfla and xb.xqflb, vdd first, 474 ns) |
| ss_hot | 2 | 0 | 1.398 V (xb.xqsa, vcc first, 597 ns) |
| ss_cold | 3 (vcc first), 1 (vdd first) | 0 | 1.561 V (xb.xqfla and xb.xqflb, vdd first, 482 ns) |
| ff_cold | 56 | 0 | 1.512 V (xb.xqfla and xb.xqflb, vdd first, 469 ns) |

The line followers now reach 1.06 V at most through power-up (ff_cold, vcc first), the master
follower 1.11 V and the dummy 1.25 V.

The floor path devices xb.xqfla and xb.xqflb were not changed. They reach 1.571 V at ss_cold with vdd
first in the old circuit as well, when the bus overshoots as vcc comes up. Their margin of 39 mV at
ss_cold is the smallest left, and it depends on the bench's 100 ns supply ramp.

In operation the lines moved by at most 0.05 mV at tt, 0.36 mV at ss_hot, 0.30 mV at ss_cold and
0.15 mV at ff_cold, which is 0.03 to 0.16% of a line's unit current. The figures of the same bench
before (commit 3764034) and after (commit 6ac552c), 1 ns before the end of the run with en high:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ib_tree | 1013.15 / 1013.10 mV | 970.85 / 971.15 mV | 1069.10 / 1069.30 mV | 1013.64 / 1013.51 mV |
| ib_tree unit tail | 0.8738 / 0.8735 mA | 0.8231 / 0.8242 mA | 0.8976 / 0.8984 mA | 0.9037 / 0.9031 mA |
| iemph_a | 1013.15 / 1013.20 mV | 970.08 / 970.44 mV | 1068.98 / 1069.28 mV | 1012.41 / 1012.37 mV |
| ibias3 | 1013.01 / 1012.96 mV | 971.73 / 972.02 mV | 1069.67 / 1069.87 mV | 1010.97 / 1010.82 mV |
| ib_lvl | 564.79 / 564.84 mV | 617.73 / 617.99 mV | 615.59 / 615.68 mV | 516.26 / 516.26 mV |
| emphasis floor, en low | 0.1238 / 0.1246 | 0.1809 / 0.1825 | 0.1609 / 0.1628 | 0.0828 / 0.0831 |
| iref | 1.2615 / 1.2477 V | 1.2314 / 1.1962 V | 1.3228 / 1.3032 V | 1.2589 / 1.2514 V |
| bias_gen current from vcc | 2.400 / 2.388 mA | 2.497 / 2.487 mA | 2.480 / 2.477 mA | 2.396 / 2.377 mA |
| largest Vce in operation | 1.347 / 1.376 V | 1.158 / 1.306 V | 1.451 / 1.409 V | 1.551 / 1.413 V |
| largest Vbc in operation | 0.142 / 0.275 V | 0.216 / 0.237 V | 0.313 / 0.350 V | 0.038 / 0.328 V |

The other npn lines (ib_clk, ib_pre, imain) moved with ib_tree to within 0.02 mV, and ibias4 with
ib_lvl. The largest Vbc in operation (terminal) is now on the dummy's cascodes and on the ibias3
followers, whose collectors sit lowest. The
iref node moved by up to 35 mV because the dummy's cascodes draw their base current from the upper
tap, which also pulls the servo's tap down. iref only has to match that tap, so the lines do not
follow it. The floor path devices take their base from the servo's tap, which is why the emphasis
floor moved by up to 1.2% of itself.

The blocks fed from these lines read as before. On commit 6ac552c, `signoff sim` of cml_tree at tt reads 0
errors in 140 bits, 568.4 mVppd, a largest Vce of 1.4279 V and a largest internal Vbc of 0.4034 V,
against 568.5 mVppd, 1.4279 V and 0.4035 V before the change (both with Gear), and at ff_cold
0 errors, 519.7 mVppd, 1.4353 V and 0.3622 V, with 0 kit warnings and 0 sg13_lv devices past 1.32 V
at both corners. stress_supply at ff_cold reads 1.2114 V, where the design review records 1.21 V.

What is left of the shift comes from the dummy tail. Its Vce sets its self-heating and so its base
current, which the master follower serves. The old diode and 300 ohm held its collector at a fixed
drop under vcc, and the tap moves at 0.775 of vcc, so the dummy now runs a little hotter at the ss
corners and a little cooler at ff_cold than before.

## Tried and not kept

- Diodes without the 200 ohm. stress_enable passed with them at every corner, but the rl bench then
  failed its operating point at ff MOS with slow passives (gmin and source stepping failed, NaN from
  the kit's self-heating limiter), and at tt it needed true gmin stepping and 40 CPU-s in place of
  2.4 s. Put back one line at a time, only the ibias3 diode broke the crossing. With 200 ohm under
  every diode, rl solves its operating point by dynamic gmin stepping again at tt (2.6 CPU-s) and at
  the crossing.
- Dummy cascode on the bus. Its collector then sat 0.4 V lower than before, the dummy ran about 7 K
  cooler by our estimate from its Vce, its current and the kit's thermal resistance, and every npn
  line moved by -0.4 mV (-0.23% of the unit current) at ff_cold.
- Upper tap at 0.8 of vcc. With IREF down, the left servo device's cascode has no current and its
  emitter floats up, and 0.8 of vcc left 1.548 V on the left device at ff_cold.
- No cascode on the right servo device. With the tap at 0.775 of vcc the left cascode holds iref a
  little lower while vcc comes up last, and the right device then read 1.637 V at ss_cold with vdd
  first, against 1.622 V in the old circuit.
