# Model bench decks at ss_hot fall back on true gmin stepping

**Symptom.** The model bench took 1129 CPU-seconds at ss_hot against 387 to 450 s at the other
corners. Its folder shows where: the off-mode buffer record alone took 9 wall-minutes, and every
deck of the data path (tree, three buffer records, two ac runs) logged "Dynamic gmin stepping
failed" and then "True gmin stepping completed". At tt the buffer and ac decks complete dynamic gmin
stepping.

**Cause.** At 100 °C the kit's devices give no operating point from zero in plain Newton iterations
or by dynamic gmin stepping, so ngspice steps gmin by decades over the whole circuit.

**What was tried.** Above 27 °C each deck of the data-path part starts from nodesets. The deck's
circuit is first solved at 27 °C, and a dc sweep of the temperature in steps of at most 7.5 °C
carries that solution to the corner. By hand on the off-mode buffer deck at ss_hot, a sweep in 1 °C
steps took 23 s and the operating point from its last point took 31 s by dynamic gmin stepping.
Plain Newton iterations still fail from those nodesets, because the nodes inside the compiled models
(`#collci`, `#substrate` and the resistors' internal nodes) cannot take a nodeset.

In `signoff sim signoff/lane.toml model --corner ss_hot` on fe3294c (loaded machine), the off-mode
record took 2.1 minutes with its start, against 9 minutes in the earlier run. The single-mode record
still fell back on true gmin stepping from its nodesets. The tree deck needs true gmin stepping at
27 °C as well, and took 8.5 minutes with the start against 1.3 minutes without it, so the tree now
runs without a warm start (not rerun since). The bench at ss_hot is still far from its 7 CPU-minutes.

In the lane bench's run at ss_hot on e9d9b8b (model part, schematic), the off-mode record did not
complete dynamic gmin stepping from the sweep's nodesets either, and every data-path deck fell back on
true gmin stepping. In off mode the emphasis tails' bases are grounded, which leaves the emphasis
emitters (`emit_a`, `emit_b`) with no path of their own, and Newton fails on that deck even from its
own exact solution given as nodesets. The real emph_dac keeps a half-unit floor there, so the off-mode
deck could take that floor instead. Not tried yet.

**Fix.** The warm start is gone. Every record and ac run of the data path now solves with KLU from
zero, and at ss_hot KLU completes dynamic gmin stepping in each of them within seconds, where the
default solver fell back on true gmin stepping from the warm start's nodesets. By hand on the decks of
the CI run of a6f4b17 the off and double records took 36 and 37 CPU-s against 8 and 4 wall-minutes
there, and their tables agree within 2 uV. The figures and the other corners are in
`lane_ss_hot_cpu.md`.
