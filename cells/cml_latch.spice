* cml_latch: npn13G2 D-latch, transparent while ckp is high
.subckt cml_latch dp dn ckp ckn qp qn ibias vcc vdd vss params: itail=0.5m

* Resistor lengths follow from itail, so one subckt serves every stage of the tree.
* rppd is 260 ohm/sq with 70 ohm um / w of ends (rppd device table, tt).
* The emitter drop is the line's 0.25 V less Vbe(itail) - Vbe(50 uA), minus 28 ohm of internal re.
.param rload = {0.3 / itail}
.param remit = {(0.255 - 0.0263 * ln(itail / 50u)) / itail - 28}
.param wload = {max(0.5u, itail * 1e-3)}
.param wemit = {2 * wload}
.param lload = {(rload - 70e-6 / wload) * (wload + 6n) / 260}
.param lemit = {(remit - 70e-6 / wemit) * (wemit + 6n) / 260}

* loads, 0.3 V swing, at most 1 mA/um
XRP vcc qp vss rppd w={wload} l={lload}
XRN vcc qn vss rppd w={wload} l={lload}

* track pair, Ic at most 1 mA against a peak-fT current near 2.2 mA (npn13G2 device table)
XQ1 qn dp track vss npn13G2
XQ2 qp dn track vss npn13G2

* hold pair
XQ3 qn qp hold vss npn13G2
XQ4 qp qn hold vss npn13G2

* clock pair
XQ5 track ckp tail vss npn13G2
XQ6 hold ckn tail vss npn13G2

* tail on the npn line
XQ7 tail ibias emit vss npn13G2
XRE emit vss vss rppd w={wemit} l={lemit}

* wire loads
XWTRACK track vss cparasitic c=1f
XWHOLD hold vss cparasitic c=1f
XWTAIL tail vss cparasitic c=1.5f
XWEMIT emit vss cparasitic c=0.5f
XWQP qp vss cparasitic c=1f
XWQN qn vss cparasitic c=1f
.ends cml_latch
