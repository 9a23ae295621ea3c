* clk_ef: CML clock buffer, output high about 0.62 V below vcc
.subckt clk_ef cp cn op on ibias vcc vdd vss

* The clock pairs of the latches and selectors need their high level low enough for the data pair
* above them and their crossing high enough for the tail below them, a window about 0.15 V wide at
* ss_cold. An emitter follower from vcc lands below that window, so the level is set by a
* common-mode resistor in the load and the swing is kept at 0.2 V.

* input level shift, 0.36 V with the 50 ohm source. Each clock input sinks the 1 mA of its shift.
XRSP cp xp vss rppd w=1u l=0.93u
XRSN cn xn vss rppd w=1u l=0.93u

* shift sinks, collector resistors keep Vce below 1.6 V at ff_cold
XRCP xp cp1 vss rppd w=1u l=1.86u
XRCN xn cn1 vss rppd w=1u l=1.86u
XQSP cp1 ibias sp vss npn13G2
XQSN cn1 ibias sn vss npn13G2
XRESP sp vss vss rppd w=2u l=0.87u
XRESN sn vss vss rppd w=2u l=0.87u

* loads: 0.2 V swing and 0.62 V common-mode drop at 2 mA
XRCM vcc top vss rppd w=2u l=2.16u
XRP top op vss rppd w=2u l=0.5u
XRN top on vss rppd w=2u l=0.5u

* pair, four devices a side at 0.5 mA to keep the collector drop small
XQ1 on xp pair vss npn13G2
XQ2 on xp pair vss npn13G2
XQ3 on xp pair vss npn13G2
XQ4 on xp pair vss npn13G2
XQ5 op xn pair vss npn13G2
XQ6 op xn pair vss npn13G2
XQ7 op xn pair vss npn13G2
XQ8 op xn pair vss npn13G2

* tail, 2 mA as two 1 mA devices on the npn line
XQT1 pair ibias t1 vss npn13G2
XQT2 pair ibias t2 vss npn13G2
XRT1 t1 vss vss rppd w=2u l=0.87u
XRT2 t2 vss vss rppd w=2u l=0.87u

* wire loads
XWXP xp vss cparasitic c=2f
XWXN xn vss cparasitic c=2f
XWPAIR pair vss cparasitic c=2f
XWTOP top vss cparasitic c=2f
.ends clk_ef
