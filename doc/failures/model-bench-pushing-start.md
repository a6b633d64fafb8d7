# Ring pushing read from one ripple period

The model bench reads the ring's pushing from the end of its staircase deck. Band 8 runs with
10 mV of 10 MHz on vdd for 100 ns, and a sine at 10 MHz with a straight line is fitted to the
frequency of each ring cycle. When the staircase deck began to start the prescaler and the
serializer flop in a defined state (see `model-bench-stair-operating-point.md`), the reading
at tt moved from 4.718 to 3.618 %/V and ripple_jitter_ps from 23.51 to 19.17 ps (model bench,
tt, schematic of commit 3471d09). Nothing else in the deck changed, and the band frequencies
moved by less than 0.05 %.

The fit holds about 93 ring cycles, and the frequency of single cycles varies by about
±0.3 MHz around the 0.33 to 0.44 MHz of the ripple. Fits of the same two runs that use the
frequency over 2 to 8 cycles, or the edge times themselves, read 3.5 to 4.9 %/V. So the
reading carries roughly ±15 % from the state in which the deck starts, and the ripple_jitter
figure carries most of it.

This is not mended. A fit over several ripple periods, or the pushing bench's drift removal
applied here, should settle the reading. Check it with two runs that start from different
states before you judge ripple_jitter_ps against its 25 ps limit.
