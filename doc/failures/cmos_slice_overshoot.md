# ser_slice: latch nodes past the rail at ff_cold

**Symptom.** The lane at ff_cold was error-free but counted 195 sg13_lv devices with more than 1.32 V between two terminals, all of them in the slices (18 at tt). A hand run of the 32:8 tree at ff_cold (schematic, 2 ps steps) showed the second inverter output of every latch (az, bz, cz) rising up to 1.359 V with vdd at 1.26 V, and falling to -0.065 V. The worst device saw 1.366 V.

**Cause.** These nodes carry only their transmission gates, so the gate-drain capacitance of their own inverter is a large part of their load. When the first inverter's output switched in about 30 ps, it kicked the node about 0.1 V past the rail before the inverter started to pull it the other way. The clocks played no part, because the peaks came with data edges inside an open latch.

**Fix.** Each of these nodes now has a cap_cmim to vss (3u by 3u on az, 2.5u by 2.5u on bz and cz). In the same hand run (schematic, ff_cold) the nodes peak at 1.298 V and the worst device sees 1.300 V, and the ff_cold lane run (schematic) counts no device past its limits, with no bit errors. The caps slow only the data path inside an open latch, so the 16:8 launch-to-output delay of the tree bench at ff_cold stays at 167 to 168 ps (169 to 170 ps before).
