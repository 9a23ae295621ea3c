* npn13G2 safe-operating warnings
.option warn=1 maxwarns=1000

.subckt pair c b vss
XQ1 c b vss vss npn13G2
.ends

* over vce_max from the start
XQ1 c1 b 0 0 npn13G2
VC1 c1 0 dc 2.0

* crosses vce_max at 0.83 ns
XQ2 c2 b 0 0 npn13G2
VC2 c2 0 dc 1.0 pwl(0 1.0 0.5n 1.0 1n 1.9)

* reverse vbe past vbe_max
XQ3 c3 0 e3 0 npn13G2
VC3 c3 0 dc 1.7
VE3 e3 0 dc 1.7

* safe
XQ4 c4 b 0 0 npn13G2
VC4 c4 0 dc 1.2

* nested, over vce_max
XCELL c5 b 0 pair
VC5 c5 0 dc 1.8

VB b 0 dc 0.8
.tran 20p 1n
.control
run
.endc
.end
