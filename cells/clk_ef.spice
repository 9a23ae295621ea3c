* clk_ef: CML clock buffer, emitter followers into a pair on an NMOS tail
.subckt clk_ef cp cn op on ibias vcc vdd vss

* The followers leave the pair emitters about 0.3 V above vss at ss_cold, too little for a
* degenerated npn tail. The tail is therefore a wide sg13_lv NMOS mirrored from a reference fed by
* rppd from vcc, so the clock swing goes with the ratio of the load to that resistor and not with
* the resistor corner.

* followers, 1 mA each from the clock line
XQFP vcc cp fp vss npn13G2
XQFN vcc cn fn vss npn13G2

* follower sinks, 90 ohm in the collector keeps Vce under 1.6 V at ff_cold
XRCP fp sp1 vss rppd w=2u l=0.4u
XRCN fn sn1 vss rppd w=2u l=0.4u
XQSP sp1 ibias sp vss npn13G2
XQSN sn1 ibias sn vss npn13G2
XRESP sp vss vss rppd w=2u l=0.87u
XRESN sn vss vss rppd w=2u l=0.87u

* loads: 0.2 V swing and 0.63 V common-mode drop at 2 mA, 3 um wide for the 3.3 mA of ff_cold
XRCM vcc top vss rppd w=3u l=3.37u
XRP top op vss rppd w=3u l=0.89u
XRN top on vss rppd w=3u l=0.89u

* pair, four devices a side at 0.5 mA to keep the collector drop small
XQ1 on fp pair vss npn13G2
XQ2 on fp pair vss npn13G2
XQ3 on fp pair vss npn13G2
XQ4 on fp pair vss npn13G2
XQ5 op fn pair vss npn13G2
XQ6 op fn pair vss npn13G2
XQ7 op fn pair vss npn13G2
XQ8 op fn pair vss npn13G2

* tail reference, 0.25 mA at tt
XRREF vcc gate vss rppd w=0.5u l=11.2u
XMREF gate gate vss vss sg13_lv_nmos w=10u l=0.3u ng=4
XCGATE gate vss cap_cmim w=18u l=18u

* tail, eight times the reference
XMT pair gate vss vss sg13_lv_nmos w=80u l=0.3u ng=32

* wire loads
XWFP fp vss cparasitic c=3f
XWFN fn vss cparasitic c=3f
XWPAIR pair vss cparasitic c=2f
XWTOP top vss cparasitic c=2f
XWGATE gate vss cparasitic c=2f
.ends clk_ef
