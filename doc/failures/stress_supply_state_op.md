# Supply state without an operating point at ss_hot

**Symptom.** In the clean-clone CI run of ada2cde the stress_supply bench at ss_hot stopped in its
static deck. The fourth of its seven supply states (vcc and vdd up, IREF on, en low) found no
operating point after dynamic and true gmin stepping and source stepping ("trouble with
xbias.xqref"), so the row `supply_order_lv` had no value at ss_hot, and the whole check ended SIGNOFF
FAIL on that row alone. The other six states wrote their tables, and the bench had solved the same
state on the trees before 95ec50c, which gave stage 1 six tail units.

**Cause.** The states are operating points solved one after another on the default solver, and this
one no longer converges at ss_hot with the new stage 1. Solved alone by hand from the same deck, the
default solver was still in source stepping after a minute, and more iterations and steps (itl1 1000,
50 gmin and source steps) failed. KLU solved it at once. A temperature sweep from 27 °C to 100 °C on
the default solver also reached it, and both gave the same terminal voltages within 0.1 mV
(0.41938 and 0.41937 V on the tail device's gate). Why the six tails tip this state was not looked
into.

**Fix.** The bench removes its old state tables before the run. When the deck stops with some of
the tables missing, it solves those states once more under KLU, in a second deck, and a state still
missing fails the bench (benches/stress_supply.py). The states that were solved the first time keep
their figures. Tests plant one failing state, one that fails twice, every state failing, and stale
tables from an earlier run.
