# Three benches without an operating point at ff_hot_lowsupply

Symptom: at the ff_hot_lowsupply crossing (mos_ff, hbt_bcs, res_bcs, cap_bcs, 100 °C, vdd 1.14 V, vcc 2.375 V) three benches stopped on commit 3e5702e, while they ran at the other two crossings and at the four locked corners. The replica bench failed dynamic and true gmin stepping and source stepping in its first sweep of temp from 27 °C, and its transient operating point ran for more than 9 CPU minutes before it was stopped. swing and stress_stage4 both stopped in the start deck of the loop characterisation, whose operating point at 27 °C failed every step down to the transient operating point ("timestep too small", trouble with xcmp.xqfa0).

Cause: all three stops are in the solver, and the circuit has a sane operating point at the crossing. Hand runs of the swing start deck on nominal devices gave the following.

| Start deck, ff devices with bcs passives and npn13G2 | Result |
|---|---|
| op at 27 °C, vdd 1.14 V, vcc 2.375 V | no operating point |
| op at 27 °C, vdd 1.2 V, vcc 2.5 V | no operating point |
| op at 0 °C, vdd 1.14 V, vcc 2.375 V | solved in 2.2 CPU-s |
| dc sweep of temp from 0 °C to 100 °C in 5 K steps | every step converged |

Along that sweep the vcc current falls smoothly from 102.27 mA at 0 °C to 99.87 mA at 100 °C. The largest self-heating rise, in the stage 3 tail devices of tx_driver, also falls, from 30.3 K to 28.3 K, so there is no thermal runaway. The message that the temperature limiting function received NaN is printed by every deck, at tt as well, and is not the cause. The ff devices are solved from scratch only at 0 °C at the locked corners (ff_cold), so a start at 27 °C had never been tried with them.

The replica bench has no start for replica_cmp, whose held decision has two stable states with the clock low. From scratch its deck found no operating point at 27 °C nor at 0 °C. With the comparator's idle nodesets, which the loop characterisation already uses, true gmin stepping completed at 27 °C and the sweep reached 100 °C.

With the start mended, stress_stage4 stopped later, in its calibration ("sweep is not rising below 0.3179"). This one is no solver trouble. The bias_gen copies that stand in for the DACs are swept from 30 to 120 µA of IREF, and at this crossing the servo of such a copy reaches the end of its range below about 36 µA. There the reference device saturates (0.17 V at its collector against 0.83 V at its base at 30 µA), the bus stays at 1.43 V and the main tail stays at 2.70 mA from 30 to 34 µA. A downward sweep from 50 µA gave the same values, so the flat part is a single solution. The chip's IREF is 50 µA, where the servo holds (1.10 V at the collector), and the crossing that the bench looks for lies near 81 µA.

Fix: the circuit is unchanged. The benches were changed as follows (commits c66aa68 and 8e06bb8).

| Bench | Change |
|---|---|
| replica | starts the comparator idle with its decision held at one, as the loop characterisation does |
| swing, stress_stage4 | a hot deck whose start finds no operating point at 27 °C solves the check point once more at 0 °C and sweeps it up to 27 °C, where every point starts as before |
| stress_stage4 | each IREF search starts at the first sweep point where the stand-in's reference device is out of saturation (collector at most 0.3 V below its base), and fails when the device saturates inside the sweep |

At the locked corners the characterisation start and the stress sweeps take the same path as before, and the decks are unchanged apart from four saved node voltages in the stress sweeps. The replica deck now holds the comparator nodesets at every corner. Each bench was compared with its run on commit 3e5702e (schematic), and every figure but the CPU times read the same to the printed digit.

| Bench | Corners compared |
|---|---|
| replica | tt, ss_hot, ss_cold, ff_cold |
| swing (no mismatch samples) | tt, ss_hot |
| stress_stage4 | tt, ss_hot |

A first version started every hot deck at 0 °C. It moved the swing bench's comparator_check_uv at ss_hot from 6.161 to 6.160 µV and took 16.3 CPU-s for the start against 4.3 s, so the cold start serves only as the fallback. At ff_hot_lowsupply the failed start at 27 °C and the cold start took 23.8 CPU-s together.

## Results at ff_hot_lowsupply

Commit 8e06bb8, schematic, `signoff sim benches/crossed_corners.toml BENCH --corner ff_hot_lowsupply -j 1`, swing with `--samples 0`.

| Bench | Figures |
|---|---|
| replica | main 269.652 mV and replica 273.055 mV at one, replica -273.054 mV at zero, reference 282.128 mV, current error +1.2620%, replica offset 0.0002%, main offset 0.0000%, reference over replica +3.3228% |
| swing | 561.40 mVppd at codes 70 and 70, trips at 69, model 561.19 mVppd, balance code 69.60, current error -2.946%, reference 282.13 mV, termination 44.13 Ω, comparator check 1.733 µV, mismatch check 0.000 µV |
| stress_stage4 | stage 4 internal Vbc 0.5698 V (missed, at most 0.5 V), Vce 1.2254 V, Vbe 0.8175 V, steering 0.7611, compression 0.4367 dB, swing 632.25 mVppd against a bound of 635.89 mVppd, tail 41.268 mA, 0 other devices past their limits |

The replica bench took 130 CPU-s, swing 583 CPU-s and stress_stage4 590 CPU-s on a shared machine, most of it in operating points that need gmin stepping at 27 °C.
