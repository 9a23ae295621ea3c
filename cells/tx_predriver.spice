* tx_predriver: output buffer stage 1
.subckt tx_predriver inp inn outp outn ibias vcc vdd vss

* loads
* The common-mode resistor drops the outputs by 36 mV to give stage 2 some base-collector room at the
* emphasised peak. The input pair pays for it, and still keeps its internal Vbc near 0.46 V at ss_cold.
XRCM vcc top vss rppd w=33.4u l=0.5u
* 40 Ohm for 0.24 V per side at 6 mA, w for 1 mA/um
XRLP top outp vss rppd w=6u l=0.654u
XRLN top outn vss rppd w=6u l=0.654u

* input pair, five per side at 1.2 mA
* Below the 2.7 mA peak-fT current (npn13G2 device table, tt, Vce 1.2 V), and low enough that the collector
* resistance adds only about 0.14 V to Vbc.
XQP0 outn inp emit vss npn13G2
XQP1 outn inp emit vss npn13G2
XQP2 outn inp emit vss npn13G2
XQP3 outn inp emit vss npn13G2
XQP4 outn inp emit vss npn13G2
XQN0 outp inn emit vss npn13G2
XQN1 outp inn emit vss npn13G2
XQN2 outp inn emit vss npn13G2
XQN3 outp inn emit vss npn13G2
XQN4 outp inn emit vss npn13G2

* tail, six at 1 mA from the npn line
* 145 Ohm = (0.25 V - Vt ln(1 mA / 50 uA) - 1 mA x 27 Ohm of emitter and base drop) / 1 mA
* Six units in place of three at 2 mA take the Vbe and ohmic terms that do not scale with rppd from
* 0.15 to 0.10 V of the line's 0.25 V, and the contacts from 35 to 12% of the resistor, so the tail
* follows IREF times the rppd ratio more closely. Three at 2 mA gave 7.3 mA at fast npn13G2 with slow
* passives, 24% over tt, and six give 13% over (dc operating points, schematic).
XQT0 coll0 ibias tail0 vss npn13G2
XQT1 coll1 ibias tail1 vss npn13G2
XQT2 coll2 ibias tail2 vss npn13G2
XQT3 coll3 ibias tail3 vss npn13G2
XQT4 coll4 ibias tail4 vss npn13G2
XQT5 coll5 ibias tail5 vss npn13G2
XRT0 tail0 vss vss rppd w=4u l=1.96u
XRT1 tail1 vss vss rppd w=4u l=1.96u
XRT2 tail2 vss vss rppd w=4u l=1.96u
XRT3 tail3 vss vss rppd w=4u l=1.96u
XRT4 tail4 vss vss rppd w=4u l=1.96u
XRT5 tail5 vss vss rppd w=4u l=1.96u

* tail collector resistors
* The pair's emitters sit a Vbe below the input high level, which is vcc, so at ff_cold the tails alone
* would see about 1.6 V. 160 Ohm takes 0.16 V of it at 1 mA, and the tails' internal Vbc stays below
* 0.2 V forward at ss_cold.
* w=4u as the emitter resistors, well inside the 1.2 mA/um rule.
XRC0 emit coll0 vss rppd w=4u l=2.19u
XRC1 emit coll1 vss rppd w=4u l=2.19u
XRC2 emit coll2 vss rppd w=4u l=2.19u
XRC3 emit coll3 vss rppd w=4u l=2.19u
XRC4 emit coll4 vss rppd w=4u l=2.19u
XRC5 emit coll5 vss rppd w=4u l=2.19u

* wiring
* 10 fF per output for the route to tx_driver, 5 fF for the short emitter node
XCW1 outp vss cparasitic c=10f
XCW2 outn vss cparasitic c=10f
XCW3 emit vss cparasitic c=5f

.ends tx_predriver
