# NMOS-line sink saturated at ss_cold

Symptom: the npn that sinks the 50 uA reference for the NMOS lines had its collector at 0.47 V under a base at 1.07 V at ss_cold, 0.6 V forward.

Cause: a diode-connected sg13_lv PMOS on vdd = 1.14 V needs 0.67 V of Vsg at 50 uA and cold, which leaves too little for the collector.

Fix: the PMOS gate is driven one NMOS Vgs below the collector by a source follower, so the collector sits near 0.9 V and the PMOS still has 0.2 V or more of Vsd.
