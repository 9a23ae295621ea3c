* Bench sources shared by the lane and the tree benches

* CML clock, a sine on each side through 50 ohm
* jit is a node whose voltage is the clock's delay in ps (tie it to 0 for none), and duty moves
* both crossings by offsetting the sine.
.subckt cml_clock p n jit params: freq=5g mid=2.15 amp=0.2 edge=2n duty=0.5
Bp ps 0 V={mid}+{amp}*(sin({2*3.141592653589793*freq}*(time-{edge}-v(jit)*1e-12))+{sin(3.141592653589793*(duty-0.5))})
Bn ns 0 V={mid}-{amp}*(sin({2*3.141592653589793*freq}*(time-{edge}-v(jit)*1e-12))+{sin(3.141592653589793*(duty-0.5))})
Rp ps p 50
Rn ns n 50
.ends cml_clock

* CMOS clock, rail to rail with a CMOS buffer's edges, through 50 ohm on each side
* The edge is a sine through tanh, so it has no breakpoints. rise is the 20 to 80% time, and
* tanh(k x) = 0.6 at k x = 0.693, so k = 1.386 / (2 pi freq rise).
.subckt cmos_clock p n params: freq=312.5meg high=1.2 edge=2n rise=60p
.param k = {1.386 / (2 * 3.141592653589793 * freq * rise)}
Bp ps 0 V={high/2}*(1+tanh({k}*sin({2*3.141592653589793*freq}*(time-{edge})))/{tanh(k)})
Bn ns 0 V={high/2}*(1-tanh({k}*sin({2*3.141592653589793*freq}*(time-{edge})))/{tanh(k)})
Rp ps p 50
Rn ns n 50
.ends cmos_clock

* supply pin, bond wire and package trace
.subckt package_path pin chip params: r=0.2 l=1n
R pin mid {r}
L mid chip {l}
.ends package_path
