* cml_tree: CML 8:1 from eight 1.25 Gb/s streams, with its clock buffers
.subckt cml_tree ap0 an0 ap1 an1 ap2 an2 ap3 an3 ap4 an4 ap5 an5 ap6 an6 ap7 an7
+ c1p c1n c2p c2n c5p c5n qp qn ib_tree ib_clk vcc vdd vss

* Clock phase
* Every clock source rises at 2 ns + k periods. The CMOS streams change on every 625 MHz edge,
* which is a rising edge of the 1.25 GHz clock, and arrive 0.2 to 0.5 ns later. The 8:4 stage
* captures them on the next rising edge of the 1.25 GHz clock, 0.8 ns after the launching edge,
* because XCK1 takes c1 with its pins swapped. Each mux2 captures when its own ckp falls, sends a
* half a clock later and b one clock later, so its output changes on both edges of its clock,
* which are rising edges of the next clock. The 4:2 and 2:1 stages take their clocks uninverted
* and capture half a bit after that change.
*   8:4   captures streams m and m+4 when c1 rises, sends m when c1 falls (0.4 ns later) and m+4
*         when c1 rises again
*   4:2   captures 200 ps after each c1 edge, when c2 falls, and sends 200 ps later
*   2:1   captures 100 ps after each c2 edge, when c5 falls, and sends 100 ps later
* So a bit that the 16:8 stage launches on stream s leaves the 2:1 stage 1.8 ns + s x 100 ps after
* its launching 625 MHz edge, plus the 2:1 selector's delay, and the streams leave in the order
* 0 to 7.

* Stage currents follow the bit rate that each mux2 output carries.

* clock buffers, 1.25, 2.5 and 5 GHz
* c1 enters with its pins swapped, so the 8:4 latches capture when c1 rises
XCK1 c1n c1p k1p k1n ib_clk vcc vdd vss clk_ef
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
