# Operating point of the tree bench

**Symptom.** The tree bench with its supplies at full value from t = 0 stopped in
enspex.spice.run with "gmin stepping failed", although ngspice went on to converge by true gmin
stepping. The log also shows "The temperature limiting function received NaN".

**Cause.** The first Newton step of the self-heating npn13G2 model at full supply gives a NaN
temperature. Nodesets on the npn line did not avoid it in the full tree.

**Fix.** The bench ramps vcc, vdd and the 50 uA reference from zero over 0.3 ns and references every
clock and data source to vcc, so the operating point is the trivial one at zero. The devices then
start at ambient temperature, and the supply current rises by about 1% between 4 and 18 ns (tt).
