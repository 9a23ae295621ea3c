* tx_pad
.subckt tx_pad pad core vcc vdd vss

* ESD clamps, two 4 kV pairs (about 190 fF of junction at the pad common mode)
* Most of the 200 fF sits in the junctions, which the kit does not spread by corner, so the pad stays
* close to 200 fF at every corner and leaves the driver more of the return-loss budget.
XDH1 vcc pad vss diodevdd_4kv
XDL1 vcc pad vss diodevss_4kv
XDH2 vcc pad vss diodevdd_4kv
XDL2 vcc pad vss diodevss_4kv

* pad metal, 20 fF nominal, -10%/+10% at bcs/wcs
XCP pad vss cparasitic c=20f

* pad to core strap, about 0.3 Ohm
* A wide rsil strap joins the two ports because signoff accepts no Rparasitic in a schematic.
XRW pad core vss rsil w=40u l=0.5u

.ends tx_pad
