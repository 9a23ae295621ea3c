# Output stage budget

This is the headroom and pad capacitance budget of the reworked stages 3 and 4 of tx_driver. It is worked
by hand from the npn13G2 and sg13_lv device tables in `doc/tables` (schematic models, one device, Vce 1.2 V)
and from the capacitance split that an ac run of the first lane's buffer gave at ss_cold. No figure on this
page comes from a simulation of the reworked circuit, except the last section. What the schematic of the
rework then gave, and why it is not yet on the tree, is in `doc/failures/buffer_rework.md`; the review of
this budget is in the design review record.

## What changes

Stage 4 keeps its topology: 32 npn13G2 per side, each with 144 ohm of rppd in its emitter (4.5 ohm per
side, 5.4 ohm with the devices' own emitter resistance), collectors on the pads, 50 ohm rppd back
termination to vcc, one 40 mA tail. Stage 2, the emphasis paths and stage 3 keep their structure. What
changes is how the stage 4 bases and the tail are biased, and what stage 1 drives.

1. Stage 4 operating point from a common-mode loop. The pad common mode is sensed by two 2 kOhm rppd
   from the pads, the stage 4 base common mode by two 2 kOhm rppd from the bases. An error amplifier
   (an npn pair with rppd loads, then an npn pull-down per side) holds the base common mode a fixed
   offset below the pad common mode. The pull-down current of each side flows through a level-shift
   rppd between the follower emitter and the stage 4 base, bypassed by a cap_cmim so that the follower
   still drives the base at 5 GHz. The offset is an IREF-derived current through rppd, so it is 0.18 V
   at tt and moves with rppd by +10% and -10%.
2. A stage 4 tail that delivers 40 mA with 0.07 to 0.15 V across it. The tail is 800 sg13_lv fingers
   of 2 um at the minimum length, in triode at the slow corners. One finger of the same size is a
   replica. It is fed the tail current over 800 (50 uA, mirrored from the ibias4 line inside tx_driver),
   and a PMOS-input amplifier on vdd holds its drain at the voltage of the tail node by moving the
   shared gate. The tail then carries 800 times the replica's current at every drain voltage, in triode
   at ss_cold and in saturation at ff_cold, where a bare triode device would run to about 60 mA.
3. Twelve followers per side between stage 3 and stage 4 (six before), at 1.67 mA each, and a
   termination body of 24 um (40 um before). Both are for the pad capacitance below.
4. Stage 1 no longer drives the high-pass filters directly. A follower pair in tx_driver (3 mA per
   side) drives both filters, and stage 1 sees only the stage 2 pair and the follower bases. The
   filter input was the slow part of stage 1's edge (next section).
5. The stage 2 main tails get an 80 ohm rppd in series with each collector, as stage 1's tails have,
   to take about 0.16 V off their terminal Vce at ff_cold.

The ports of tx_driver do not change. imain, iemph_a and iemph_b stay npn base lines into tails with
rppd emitter degeneration, ibias3 stays an npn line and ibias4 stays an NMOS gate line at 50 uA per
2 um finger. Every new device in the vdd domain sits between vss and vdd, so no sg13_lv device sees
more than 1.26 V in normal operation.

## Stage 2 tail collectors on the tree

Of the changes above, only item 5 is on the tree: 80 ohm of rppd (w = 4 um, l = 1 um) in series with the
collector of each of the three stage 2 main tails. The pair's emitters sit a Vbe below stage 1's high level,
so at ff_cold with the swing at the top of its range the bare tails read a terminal Vce of 1.614 to
1.619 V in stress_stage4. With the resistors the same bench reads no buffer device outside stage 4 past a
limit at ff_cold, and the closest are the stage 3 tails at 1.579 V. The stage 3 and 4 rework itself is
still off the tree (`doc/failures/buffer_rework.md`).

The replica must copy the resistors, or its stage 2 tail runs at a higher Vce than the main tails. Its
one tail device carries 0.75 mA, one eighth of the three main tails, so it needs about 213 ohm between
`emit2` and its collector (the three 80 ohm in parallel, scaled by eight), for the same 0.16 V drop.
Nothing else in stages 2 to 4 changed.

## Corner data used

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vcc | 2.500 V | 2.375 V | 2.375 V | 2.625 V |
| termination (rppd, 50 ohm drawn) | 50.0 ohm | 55.8 ohm | 54.8 ohm | 44.8 ohm |
| rppd against typical | 1.00 | 1.12 | 1.10 | 0.90 |
| npn Vbe at 0.63 mA (stage 4 at rest) | 0.855 V | 0.809 V | 0.889 V | 0.866 V |
| npn Vbe at 1.67 mA (follower) | 0.906 V | 0.876 V | 0.948 V | 0.908 V |

## Stage 4 headroom at the emphasised peak

The stress case is the top emphasis setting with the swing raised to 660 mVppd, the top of the
specification's range, so the low-frequency amplitude is 165 mV per pad and the peak at 2.6 times is
0.429 V per pad. At that peak the on side carries 36 mA over 32 devices (1.125 mA each) and the off side
4 mA (0.125 mA each). The base drive is then plus and minus 0.112 V about the base common mode, and the
collector resistance of the on device adds 0.12 V between its terminal and internal collector. So the
internal Vbc of the on device is 0.661 V minus the offset of the base common mode below the pad common
mode, whatever the corner, and the offset must be at least 0.161 V.

The off device's Vce at the peak is the pad common mode plus 0.429 V, less the tail node and 18 mV on
its emitter resistor. The tail node is the base common mode less Vbe and the 0.1 V drop on the emitter
resistor at rest. The pad common mode is vcc less 40.5 mA (tail and bleed) times half the termination.

| At the peak, top emphasis, 660 mVppd | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| pad common mode | 1.488 V | 1.245 V | 1.265 V | 1.718 V | |
| offset, base below pads | 0.180 V | 0.201 V | 0.197 V | 0.161 V | at least 0.161 V |
| stage 4 base common mode | 1.308 V | 1.044 V | 1.068 V | 1.557 V | |
| tail node | 0.355 V | 0.128 V | 0.073 V | 0.603 V | |
| internal Vbc, on device | 0.481 V | 0.460 V | 0.464 V | 0.500 V | 0.5 V |
| Vce, on device | 0.530 V | 0.496 V | 0.575 V | 0.529 V | |
| terminal Vce, off device | 1.542 V | 1.525 V | 1.600 V | 1.526 V | 1.6 V |
| follower emitter, stage 3 drop of 0.19 V (first lane) | 1.404 V | 1.287 V | 1.219 V | 1.547 V | |
| follower emitter, stage 3 drop of 0.14 V (rework) | 1.454 V | 1.343 V | 1.273 V | 1.592 V | |
| level shift the loop must set (rework) | 0.146 V | 0.299 V | 0.205 V | 0.035 V | at least 0 |

Three entries have no margin, and they set the values that the rework has to tune on the schematic:

- At ss_cold the offset window is 0.161 to 0.200 V. The lower edge is the internal Vbc and the upper
  edge is the off device's Vce, and an rppd-scaled offset sits at 0.197 V there.
- At ff_cold the same offset scales down to 0.161 V, on the Vbc edge.
- At ff_cold the follower emitter of the first lane is already at the wanted base level, so the loop
  would need a negative shift. The stage 3 loads are therefore cut so their common-mode drop is 0.14 V
  times the rppd factor (0.19 V before), which lifts every follower emitter by 45 to 55 mV and makes the
  ff_cold shift +0.035 V. The shift the loop must supply then spans 0.035 to 0.30 V, and with a 40 ohm
  shift resistor the pull-down current spans 0.9 to 7.5 mA per side.

An offset that does not move with rppd would double the margin at both cold corners. A PTAT offset from
two npn13G2 at unequal density would give 0.173 V cold and 0.236 V hot, inside every window; it is the
next step if the rppd-scaled offset is not enough on the schematic.

The tail must carry 40 mA at 0.073 V at ss_cold. With 800 fingers of 2 um at 0.13 um the gate needs
about 0.6 V there (triode, about 0.2 V of overdrive). The amplifier output can rise to its input level
plus a PMOS Vgs (about 0.7 V at ss_cold), so it has about 0.1 V in hand.

## Other stages

Stage 3 and its followers: lowering the stage 3 load drop to 0.14 V raises the stage 3 collectors, which
gives stage 3 about 50 mV more Vbc margin than before (stage 3 read 0.46 to 0.49 V internal Vbc in the
first lane's stress runs) and costs some stage 3 gain. The stage 3 emitter bridge goes from 93 to about
65 ohm to keep the drive of 0.112 V per base at the peak.

Stage 2 tails: the first lane's main tails read a terminal Vce of 1.614 to 1.619 V at ff_cold. 80 ohm in
series with each collector drops 0.16 V at 2 mA and costs the tail about 0.12 V of its own internal Vbc
margin at ss_cold, where it had about 0.4 V.

Emphasis and stage 1: each filter input is 150 or 250 ohm in series with 200 or 400 fF, so when stage 1
(40 ohm loads) drove it directly, the first part of every edge divided as 94 ohm against 40 ohm (about
70%), and the rest came in with the 116 ps time constant of 400 fF on 290 ohm. That is the measured 186 to
215 mV of 254 mV at the first bit's centre. A follower of about 13 ohm output impedance (four devices at
0.75 mA per side, 3 mA of tail) raises the first step to about 88% and shortens the recovery to about
30 ps. The filters are AC coupled, so the follower's Vbe drop does not move their bias.

## Pad capacitance at 5 GHz

Per pad, single-ended against 50 ohm. The first lane's split at ss_cold (461 fF) is the starting point.
The termination saving (24 um) and the follower saving (twelve per side) are the figures that were
measured on the first lane. The other corners take the same device and wiring figures, which is an
estimate: junction capacitance falls about 5% at ff_cold and rises about 5% at ss_hot.

| Contribution | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pad and ESD (tx_pad, pad bench) | 209 fF | 217 fF | 210 fF | 203 fF |
| wiring (cparasitic estimate) | 44 fF | 44 fF | 44 fF | 44 fF |
| termination body, 24 um | 6 fF | 6 fF | 6 fF | 6 fF |
| stage 4 collector to substrate | 39 fF | 39 fF | 39 fF | 39 fF |
| stage 4 base to collector | 63 fF | 63 fF | 63 fF | 63 fF |
| base to collector feedback through 12 followers | 55 fF | 55 fF | 55 fF | 55 fF |
| common-mode sense and the rest | 8 fF | 8 fF | 8 fF | 8 fF |
| total | 424 fF | 432 fF | 425 fF | 418 fF |
| allowed for 10 dB | 424 fF | 396 fF | 402 fF | 442 fF |
| allowed for 11 dB | 374 fF | 348 fF | 353 fF | 388 fF |
| return loss at 5 GHz | 10.0 dB | 9.4 dB | 9.6 dB | 10.4 dB |

So the return loss is not closed by this rework. At ss_hot the pad takes 217 fF of the 396 fF that 10 dB
allows, and the stage 4 devices alone (collector junctions and base to collector, without any feedback)
take 102 fF with 32 devices. Wiring and termination leave 29 fF for the feedback, and 55 fF is the most
that twelve followers reach. The feedback term falls with the follower impedance and with the stage 4
transconductance, but every ohm of extra degeneration costs drive and so Vbc, and the Vbc window above
has no margin at the cold corners. We keep the return-loss row open with this budget as its reason.

Neutralising capacitors from each pad to the opposite stage 4 base were measured on the first lane and
save only 10 fF, because each pad then sees the neutralising capacitor in place of the feedback.

## Loops

Common-mode loop. The first stage is an npn pair with 4 kOhm rppd loads at 0.1 mA per side (gain about
15), the second a pull-down npn per side with an rppd emitter resistor, whose collector current flows
through the 40 ohm shift resistor (gain about 40 ohm over the 80 ohm emitter resistor, about 0.5). The loop gain is
about 8, so an error in the shift of 0.25 V leaves about 30 mV at the bases. A 2 pF cap_cmim on the
first-stage output makes the dominant pole about 20 MHz, so the loop crosses at about 160 MHz. The next
pole is the shift node with its bypass (40 ohm against 20 pF, 200 MHz), which is the phase-margin risk:
the bypass capacitor is in the loop, so the schematic must show the loop's step response at every corner.
The data has no common mode at the pads, so the loop sees only the second harmonic of the stage 4 tail.

Tail loop. The replica finger's drain is a high-impedance node (50 uA into a triode device), and the
gate of 800 fingers (about 5 pF) is the amplifier's output. When the gate rises the replica drain falls
by gm/gds of the finger, and the tail node falls too, by gm over the sum of gds and the stage 4 emitter
conductance. The first is always the larger, so the loop's sign cannot turn over; its gain is the
amplifier's gain times about 0.1 at ss_cold.

Start-up and supply order. With vdd down the tail amplifier and its replica current are off, the gate
sits at 0 V and the existing bleed holds the tail node near 1.2 V as before. With vcc up and IREF down,
the ibias3 line is off, so the pull-downs carry nothing and the bases sit at the follower emitters; the
tail is then off too. When the lines come up, the base common mode starts above its target and the loop
pulls it down. Neither loop has a second stable state that we could find on paper, but the stress bench
starts from the operating point, so start-up needs its own transient at the slow and fast corners.

## Boost and steering

The boost of 8 dB needs a pad peak of at least 2.51 times the low-frequency amplitude (for a square
wave) and about 2.6 with real edges. At 660 mVppd that is 34 mA of steered current, 0.86 of a true
40 mA tail, inside the 0.88 limit. The first lane lost 1.2 to 1.4 dB of peak in stages 3 and 4, of which
0.5 to 0.7 dB was compression, mostly from the tail in triode at ss_cold giving 35 mA. A true 40 mA tail
removes the largest part of that.

## Power

Twelve followers per side add 20 mA, the filter followers 6 mA, and the pull-downs 2 to 15 mA with the corner (about 6 mA at tt), and the
common-mode loop and the tail amplifier about 0.5 mA, about 80 mW in all at tt, or 8 pJ/bit. The first lane
read 31.1 pJ/bit at tt, so the energy stays about 39 pJ/bit against 50.

## Against the schematic

The third attempt (`doc/failures/buffer_output_third_attempt.md`) built items 1 to 4 of this budget, with
twelve followers per side at 0.83 mA and a stage 3 drop of 0.164 V. Hand runs of the rl and stress_stage4
benches' own code on it (schematic with wire loads, 2026-12-21) put the budget's two tight spots in figures:

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pad capacitance at 5 GHz, budget | 424 fF | 432 fF | 425 fF | 418 fF |
| pad capacitance at 5 GHz, rl | 407 fF | 447 fF | 425 fF | 378 fF |
| return loss, budget | 10.0 dB | 9.4 dB | 9.6 dB | 10.4 dB |
| return loss, rl | 10.41 dB | 9.27 dB | 9.71 dB | 11.23 dB |
| largest stage 4 internal Vbc plus largest terminal Vce, stress_stage4 | 2.059 V | 1.973 V | 2.119 V | 2.068 V |

The hot end of the pad capacitance came out 15 fF above the budget, because the followers at 0.83 mA feed
back more than the twelve at 1.67 mA that the budget took. The Vbc and Vce rows at ss_cold cannot both
hold once their sum passes 2.1 V, whatever offset the loop sets, and the pad peak of 2.65 that stage 3 now
passes puts it at 2.119 V. The rework's 2.54 gave 2.075 V. With 40 stage 4 devices per side the sum at
ss_cold fell to 2.080 V at the same peak, and the pad capacitance at ss_hot rose by 44 fF.

