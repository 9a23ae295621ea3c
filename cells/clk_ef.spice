* clk_ef: emitter-follower clock input buffer and CML clock driver
.subckt clk_ef cp cn op on ibias vcc vdd vss

* A follower from the input leaves its output about 0.55 V below the base level that the pair's
* npn tail needs at ss_cold. So each follower reaches its pair base through a compensated divider
* up to vcc, a cap_cmim in parallel with the lower resistor, which lifts the level and passes two
* thirds of the swing at DC and at the clock rate alike. A static clock input still steers the pair,
* so the latches do not sit balanced at the operating point.

* input followers, 1 mA each
XQFP vcc cp fp vss npn13G2
XQFN vcc cn fn vss npn13G2

* follower sinks on the npn line, 100 ohm in the collector against Vce at ff_cold
XRCP fp fcp vss rppd w=2u l=0.5u
XRCN fn fcn vss rppd w=2u l=0.5u
XQSP fcp ibias sp vss npn13G2
XQSN fcn ibias sn vss npn13G2
XRESP sp vss vss rppd w=2u l=0.87u
XRESN sn vss vss rppd w=2u l=0.87u

* divider: 1.36 kOhm with 0.49 pF from the follower, 2.64 kOhm to vcc against 0.16 pF and about
* 80 fF of pair input, so both paths give 0.66. Full swing put the pair's internal Vbc at 0.57 V at
* ss_cold.
XRBBP fp xp vss rppd w=0.5u l=2.37u
XRBBN fn xn vss rppd w=0.5u l=2.37u
XCCP fp xp cap_cmim w=18u l=18u
XCCN fn xn cap_cmim w=18u l=18u
XRBTP vcc xp vss rppd w=0.5u l=4.87u
XRBTN vcc xn vss rppd w=0.5u l=4.87u
XCSP xp vss cap_cmim w=10.3u l=10.3u
XCSN xn vss cap_cmim w=10.3u l=10.3u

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

* tail, 2 mA as four 0.5 mA devices on the npn line, because at 1 mA the collector drop put
* their internal Vbc at 0.475 V at ss_cold
XQT1 pair ibias t1 vss npn13G2
XQT2 pair ibias t2 vss npn13G2
XQT3 pair ibias t3 vss npn13G2
XQT4 pair ibias t4 vss npn13G2
XRT1 t1 vss vss rppd w=1u l=1.13u
XRT2 t2 vss vss rppd w=1u l=1.13u
XRT3 t3 vss vss rppd w=1u l=1.13u
XRT4 t4 vss vss rppd w=1u l=1.13u

* wire loads
XWFP fp vss cparasitic c=3f
XWFN fn vss cparasitic c=3f
XWXP xp vss cparasitic c=2f
XWXN xn vss cparasitic c=2f
XWPAIR pair vss cparasitic c=2f
XWTOP top vss cparasitic c=2f
.ends clk_ef
