# Lane latency search turned a timing fault into a latency

**Symptom.** With sine clocks at ss_hot and ss_cold (runs of 91ea823) the lane read 28 errors in 108
compared bits at a latency of 8.85 ns, 3.9 ns later than the 4.93 ns at tt. A shift of 39 bits is no
whole number of 1.25 GHz slots, so the figure said nothing about where the pipeline had lost its bits.

**Cause.** The bench tried every latency from 0 to 120 bits and kept the one with the fewest errors,
scored on the overlap left at 120 bits (77 bits of the 128). Over that many tries random bits
reach a median of 51 errors in 128 at some latency, so a broken stream could always find a
latency where it looked less broken. Streams that miss their falling edges and streams that slip
one slot then read as a few errors at a far latency instead of many errors at the right one.

**Fix.** The pipeline's latency is now computed from its stages and written in the bench
(`EXPECTED_LATENCY_BITS`, 53 bits with the 8:4 stage capturing on the rising edge of its clock), and
`compare_bits` scores only that latency plus or minus one 1.25 GHz slot (8 bits), every latency on
the same 128 compared bits, with a tie going to the latency nearest the expected one. The bench
prints the errors by bit position modulo 8 (`bit_errors_at_0` to `bit_errors_at_7`). Position m is
CML stream m at the 8:4 inputs, which carries word bits m, m + 8, m + 16 and m + 24, so a fault in one
slice or latch shows up at its own positions. `bits_checked` is the number of bits compared, which
`compare_bits` requires to lie wholly inside the received record at every latency of the window.

The bench tests plant each case on a synthetic far-end waveform:

| Planted | Reads |
|---|---|
| streams 3, or 0, 4 and 6, one slot late | errors at those positions only, at the true latency |
| late falling edges of the 32:16 slices 2 and 13 | errors at positions 2 and 5, as many as the falls they hit |
| random bits | 40 to 64 errors in 128 (median of the best of 17 latencies is 54) |
| all eight streams one slot late | no errors, `latency_bits` 8 above `expected_latency_bits` |

The last row is a plain change of latency, since every bit arrives in order. The bench cannot tell
it from a longer pipeline, so `latency_bits` is printed beside `expected_latency_bits` and should be
read with the errors.
