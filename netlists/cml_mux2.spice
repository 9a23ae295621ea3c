* cml_mux2: latch-retimed CML 2:1, a goes out first
.subckt cml_mux2 ap an bp bn ckp ckn qp qn ibias vcc vdd vss params: ilatch=0.5m isel=0.5m

* Both inputs are captured on the falling edge of ckp. The selector passes a while ckp is high
* and b while it is low, so a leaves half a clock after the capture and b one clock after it.

* a path: two latches
XA1 ap an ckp ckn a1p a1n ibias vcc vdd vss cml_latch itail={ilatch}
XA2 a1p a1n ckn ckp a2p a2n ibias vcc vdd vss cml_latch itail={ilatch}

* b path: three latches
XB1 bp bn ckp ckn b1p b1n ibias vcc vdd vss cml_latch itail={ilatch}
XB2 b1p b1n ckn ckp b2p b2n ibias vcc vdd vss cml_latch itail={ilatch}
XB3 b2p b2n ckp ckn b3p b3n ibias vcc vdd vss cml_latch itail={ilatch}

* selector
XS a2p a2n b3p b3n ckp ckn qp qn ibias vcc vdd vss cml_sel itail={isel}

* wire loads between cells
XWA1P a1p vss cparasitic c=2f
XWA1N a1n vss cparasitic c=2f
XWA2P a2p vss cparasitic c=2f
XWA2N a2n vss cparasitic c=2f
XWB1P b1p vss cparasitic c=2f
XWB1N b1n vss cparasitic c=2f
XWB2P b2p vss cparasitic c=2f
XWB2N b2n vss cparasitic c=2f
XWB3P b3p vss cparasitic c=2f
XWB3N b3n vss cparasitic c=2f
.ends cml_mux2
