# Pad strap as Rparasitic refused

Symptom: signoff would not simulate tx_pad with the kit's Rparasitic between pad and core ("the schematic of tx_pad has no .subckt Rparasitic").

Cause: signoff accepts no Rparasitic in a schematic, although the header's resistor library defines it.

Fix: a wide rsil strap (w=40u, l=0.5u, about 0.3 Ohm) joins pad and core.
