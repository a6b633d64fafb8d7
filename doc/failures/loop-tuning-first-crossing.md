# Loop: tuning points read from a stale first crossing

The tuning decks read the ring's frequency with two `meas` commands, from the first rising
crossing after 35 ns to the tenth. `meas` with `td=35n` placed the first crossing 24 ps before
the crossing that the waveform holds, because it took the time point before `td` as the start of
its search. Over nine periods that moved the reading by about 2400 ppm. At tt (band 10, 0.85 V,
schematic) the deck read 999.42 MHz where a fit of every edge from 35 to 60 ns gives 1001.85 MHz,
and at 0.852 and 0.854 V it read 1001.43 and 1002.28 MHz, so the three points did not lie on
one curve. The power run's preset came from that curve and read +3148 ppm in the whole core.

Nine periods are short in any case. At the decks' 40 ps step the ring's period scatters by a few
picoseconds from edge to edge (994 to 1000 ps at band 10), and means over nine periods spread by
1.3 ps peak to peak.

Each tuning point now writes the ring's output, and the bench fits a straight line to every
rising edge after 35 ns (26 edges at band 10, tt). The same run then reads 1001.85, 1002.13 and
1002.41 MHz at 0.850, 0.852 and 0.854 V.

In the loop bench at tt (schematic, start commit's circuits) the power run's preset then read
+707 ppm and its corrected start -8 ppm, where before it read +3148 ppm and the corrected start
fell back on an opening edge; the power run ran at 1.00077 GHz instead of 1.00236 GHz. The lock
setup's preset read +476 ppm and was corrected to -9 ppm. The whole core's ring still runs
about 500 to 700 ppm faster than the tuning deck's at the same band and vctrl.
