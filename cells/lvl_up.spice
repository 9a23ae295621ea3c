* lvl_up: CMOS to top-level CML
.subckt lvl_up d db qp qn ibias vcc vdd vss

* loads, 0.3 V at 0.52 mA, 0.52 mA/um (rppd device table: 258 ohm/sq, 35 ohm of heads at w=2u)
XRP vcc qp vss rppd w=1u l=2.2u
XRN vcc qn vss rppd w=1u l=2.2u

* cascodes, 0.5 mA against a peak-fT current of 2.7 mA (npn13G2 device table, ss_cold)
XQP qp vb ep vss npn13G2
XQN qn vb en vss npn13G2

* cascode base at 0.74 vcc
* The base sits between two limits at ff_cold (1.95 V). Just after a side turns off, its emitter
* is still Vbe(0.5 mA) = 0.86 V below the base while its collector is at vcc, so Vce reaches
* vcc - 1.95 V + 0.86 V = 1.54 V. Once settled on its bleed current, the emitter is 0.77 V below
* the base, and the off switch has 1.18 V from drain to gate (npn13G2 device table, ff_cold).
XRB1 vcc vb vss rppd w=0.5u l=38u
XRB2 vb vss vss rppd w=0.5u l=109u
XCB vb vss cap_cmim w=5u l=5u

* emitter caps
* The rising gate of the side that turns on kicks its drain up through Cgd just before it
* conducts. Without these caps the drain peaked at 1.31 V at ff_cold, with them at 1.22 V.
XCEP ep vss cap_cmim w=4u l=4u
XCEN en vss cap_cmim w=4u l=4u

* switch pair, about 0.9 V of gate drive at 0.5 mA, leaving the tail 0.24 V at ss_cold
XMP ep db tail vss sg13_lv_nmos w=4u l=0.13u
XMN en d tail vss sg13_lv_nmos w=4u l=0.13u

* tail, ten copies of the line's 2 um reference finger
XMT tail ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=10

* bleeds, 20 uA each, keep the off emitter from drifting up to the base
XMBP ep ibias vss vss sg13_lv_nmos w=0.8u l=0.5u
XMBN en ibias vss vss sg13_lv_nmos w=0.8u l=0.5u

* wire loads
XWQP qp vss cparasitic c=1f
XWQN qn vss cparasitic c=1f
XWEP ep vss cparasitic c=1f
XWEN en vss cparasitic c=1f
XWTAIL tail vss cparasitic c=2f
XWVB vb vss cparasitic c=1f
.ends lvl_up
