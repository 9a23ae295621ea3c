* cml_tree: CML 8:1 from eight 1.25 Gb/s streams, with its clock buffers
.subckt cml_tree ap0 an0 ap1 an1 ap2 an2 ap3 an3 ap4 an4 ap5 an5 ap6 an6 ap7 an7
+ c1p c1n c2p c2n c5p c5n qp qn ib_tree ib_clk vcc vdd vss

* Clock phase. The CMOS streams change on the 625 MHz edges and arrive 150 to 350 ps later,
* and the 8:4 stage captures them on the falling edge of the 1.25 GHz clock, 400 ps after the
* edge that launched them. Each mux2 output changes on both edges of its own clock, which are
* rising edges of the next clock, and the next stage again captures on its falling edge, half a
* bit later. Every mux2 therefore takes its clock uninverted.

* Stage currents follow the bit rate that each mux2 output carries.

* clock buffers, 1.25, 2.5 and 5 GHz
XCK1 c1p c1n k1p k1n ib_clk vcc vdd vss clk_ef
XCK2 c2p c2n k2p k2n ib_clk vcc vdd vss clk_ef
XCK5 c5p c5n k5p k5n ib_clk vcc vdd vss clk_ef

* 8:4, streams m and m+4
XM0 ap0 an0 ap4 an4 k1p k1n s0p s0n ib_tree vcc vdd vss cml_mux2 ilatch=0.3m isel=0.4m
XM1 ap1 an1 ap5 an5 k1p k1n s1p s1n ib_tree vcc vdd vss cml_mux2 ilatch=0.3m isel=0.4m
XM2 ap2 an2 ap6 an6 k1p k1n s2p s2n ib_tree vcc vdd vss cml_mux2 ilatch=0.3m isel=0.4m
XM3 ap3 an3 ap7 an7 k1p k1n s3p s3n ib_tree vcc vdd vss cml_mux2 ilatch=0.3m isel=0.4m

* 4:2, streams n and n+2
XN0 s0p s0n s2p s2n k2p k2n u0p u0n ib_tree vcc vdd vss cml_mux2 ilatch=0.4m isel=0.5m
XN1 s1p s1n s3p s3n k2p k2n u1p u1n ib_tree vcc vdd vss cml_mux2 ilatch=0.4m isel=0.5m

* 2:1, half rate
XF u0p u0n u1p u1n k5p k5n qp qn ib_tree vcc vdd vss cml_mux2 ilatch=0.6m isel=1m

* clock wire loads, about 0.12 fF/um along the cells each clock serves
XWK1P k1p vss cparasitic c=30f
XWK1N k1n vss cparasitic c=30f
XWK2P k2p vss cparasitic c=15f
XWK2N k2n vss cparasitic c=15f
XWK5P k5p vss cparasitic c=8f
XWK5N k5n vss cparasitic c=8f

* data wire loads between stages and to tx_predriver
XWS0P s0p vss cparasitic c=8f
XWS0N s0n vss cparasitic c=8f
XWS1P s1p vss cparasitic c=8f
XWS1N s1n vss cparasitic c=8f
XWS2P s2p vss cparasitic c=8f
XWS2N s2n vss cparasitic c=8f
XWS3P s3p vss cparasitic c=8f
XWS3N s3n vss cparasitic c=8f
XWU0P u0p vss cparasitic c=5f
XWU0N u0n vss cparasitic c=5f
XWU1P u1p vss cparasitic c=5f
XWU1N u1n vss cparasitic c=5f
XWQP qp vss cparasitic c=10f
XWQN qn vss cparasitic c=10f
.ends cml_tree
