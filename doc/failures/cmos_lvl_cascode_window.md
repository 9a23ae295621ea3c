# lvl_up: cascode base window at ff_cold

**Symptom.** At ff_cold the first lvl_up broke two device rules. With the cascode base at 0.70 vcc (1.85 V) and 5 uA bleeds, the kit's check reported Vce = 1.62 V on the cascode that had just turned off. Raising the base to 0.74 vcc (1.95 V) with 20 uA bleeds cured that, but the switch drain then peaked at 1.31 V against its bulk.

**Cause.** The base must sit in a window about 0.1 V wide at ff_cold. A side that turns off keeps its emitter Vbe(0.5 mA) below the base while its collector rises to vcc, which bounds the base from below. The settled emitter of the off side, plus the kick that the rising gate of the other side couples through Cgd just before it conducts, bounds it from above.

**Fix.** The base stays at 0.74 vcc with 20 uA bleeds, and a 24 fF cap_cmim on each emitter node absorbs the kick. In the tree bench at ff_cold the switch terminals now reach at most 1.29 V (the gate at vdd plus its overshoot) and the cascode Vce at most 1.48 V.
