# Stage 1 tails past the Vce limit at ff_cold

Symptom. In the lane at ff_cold (schematic, `.option warn=1`) ngspice flagged the three tx_predriver tail devices at a terminal Vce of up to 1.606 V, past the kit's 1.6 V, for the whole run. A hand copy of the stress_stage4 deck at ff_cold showed 1.620 V on the same devices.

Cause. The input pair's emitters sit one Vbe below the input high level, which is vcc, and the tails held that node alone. The common-mode resistor only moves the outputs, and more emitter degeneration cannot help because the npn line fixes each tail's emitter voltage.

Fix. An 80 Ohm rppd in series with each tail collector takes about 0.15 V at 2 mA. In the same stress deck the tail Vce is now at most 1.459 V at ff_cold with no warning from stage 1, and the tail's internal Vbc rises from 0.00 V to 0.18 V at ss_cold, well inside 0.5 V. The lane at ff_cold (schematic) now has no npn warning at all, 0 bit errors and an eye of 275 mV by 0.786 UI.
