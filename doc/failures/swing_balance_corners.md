# Balance code moving with the corner

Symptom: on nominal devices the swing bench read a balance code of 45.8 at tt, 86.4 at ss_hot,
59.7 at ss_cold and 23.6 at ff_cold (schematic). The ff_cold balance sat below the window's reset
floor of 24, and no DAC gain could put all four corners inside 35 to 95.

Cause: two things, measured on the schematic.

The main DAC current was not IREF-absolute. The swing_dac bench read the main line at code 64 as
6.41 mA at tt, 5.90 mA at ss_hot and 6.92 mA at ff_cold. Hand operating points with ammeters in
the reference chain (swing_dac bench deck, code 64) split the ss_cold and ff_cold errors against
tt as below. The reference came from bias_gen's NMOS lvl line, and every step of that chain
moved with the MOS corner.

| Step of the DAC reference | ss_cold | ff_cold |
|---|---|---|
| bias_gen's lvl diode against its npn sink (PMOS mirror Vsd) | -1.0% | +1.8% |
| swing_dac's copy of the lvl diode (w=2u l=0.5u, drain 0.16 V under the diode at ss_cold) | -3.4% | +1.1% |
| DAC units against their diode (drains from a cascode at 0.5 of vcc) | -4.5% | +2.8% |
| main line at code 64, all together | -9.6% | +6.7% |

The replica's stage 3 pair was two devices a side against the main path's six, so the devices'
own emitter and base resistances did not scale with the current. Stage 3 of the replica had 4%
more gain than the main path at tt and 2.2% more at ff_cold (hand reading of the check point
of the characterisation, code 80), and the main over replica ratio read -6.4% at tt against
-0.1% at ff_cold.

Fix: the DAC reference is a copy of bias_gen's reference device and resistor on its npn line
(the line that also feeds the replica's IREF sinks), so the DAC current and the reference drop
follow one IREF copy. A wide, long PMOS mirror keeps that sink's collector within 0.42 V of its
base at ss_cold. The DAC cascode's base is one Vbe above a copy of the unit diode, fed from vcc,
so the unit drains sit 20 to 40 mV below the diode's own Vgs at every corner. The k side has a
second cascode, because the lower drains put 1.7 V on a single one at ff_cold. The main path's
stage 3 pair is sixteen devices a side, eight times the replica's two.

Result (schematic, nominal devices): the swing_dac bench reads the main line at code 64 as 6.19 mA
at tt, 6.09 mA at ss_cold and 6.20 mA at ff_cold. The balance codes printed by the swing bench
are in the note on the calibration path in matched units. The balance still moves by about 10
codes from ff_cold to the slow corners, because the gains of stages 3 and 4 hold the devices'
own re (about a fifth of stage 4's degeneration), which falls at cold and fast corners. The
replica copies that, so it moves the code and not the swing.
