* cml_sel: npn13G2 2:1 selector, a while ckp is high
.subckt cml_sel ap an bp bn ckp ckn qp qn ibias vcc vdd vss params: itail=1m

* Sized as cml_latch, except that the tail is two devices at itail/2. The smaller collector
* drop keeps the tail's internal Vbc under 0.5 V while the clock crosses at ss_cold.
.param rload = {0.3 / itail}
.param remit = {(0.255 - 0.0263 * ln(itail / 100u)) / (itail / 2) - 28}
.param wload = {max(0.5u, itail * 1e-3)}
.param wemit = {wload}
.param lload = {(rload - 70e-6 / wload) * (wload + 6n) / 260}
.param lemit = {(remit - 70e-6 / wemit) * (wemit + 6n) / 260}

* loads, 0.3 V swing, at most 1 mA/um
XRP vcc qp vss rppd w={wload} l={lload}
XRN vcc qn vss rppd w={wload} l={lload}

* a pair
XQ1 qn ap asel vss npn13G2
XQ2 qp an asel vss npn13G2

* b pair
XQ3 qn bp bsel vss npn13G2
XQ4 qp bn bsel vss npn13G2

* clock pair
XQ5 asel ckp tail vss npn13G2
XQ6 bsel ckn tail vss npn13G2

* tail on the npn line
XQ7 tail ibias emit1 vss npn13G2
XQ8 tail ibias emit2 vss npn13G2
XRE1 emit1 vss vss rppd w={wemit} l={lemit}
XRE2 emit2 vss vss rppd w={wemit} l={lemit}

* wire loads
XWASEL asel vss cparasitic c=1f
XWBSEL bsel vss cparasitic c=1f
XWTAIL tail vss cparasitic c=1.5f
XWEMIT1 emit1 vss cparasitic c=0.5f
XWEMIT2 emit2 vss cparasitic c=0.5f
XWQP qp vss cparasitic c=1.5f
XWQN qn vss cparasitic c=1.5f
.ends cml_sel
