# Ring sweep figures that follow the deck's history

The ring decks of the model bench take about 320 s at tt (staircase with ripple 101 s, one
ramp deck of bands 5, 8 and 10 221 s). Three ways to cut that time were tried at tt on the
schematic of d5a8005, each against the present decks.

| Change | Result |
|---|---|
| 70 ps step limit in both decks, for 40 ps | the staircase took 86 s for 103 s; the ramp's lag fit failed with an rms misfit of 5.68 MHz |
| 25 ns rest at each end of a band's sweep, for 45 ns | κ moved by up to 8.1 % on band 5, 2.3 % on band 8 and 4.2 % on band 10 |
| band 8 swept alone in its own deck, so that the noise runs could start sooner | κ near 0.85 V read 0.141 and 0.139 /V against 0.149 and 0.148 /V, and the band's frequency moved by up to 0.34 % |

The third change shows that a band's fitted curve follows what the deck swept before it. In the
one ramp deck, band 8 starts its sweep after 45 ns of band 5 at 0.30 V. Alone, it starts from
the operating point at 0.85 V and is swept up as soon as vctrl reaches 0.30 V, before the
lagging ring has settled there. The lag fit then finds another delay and pole (8 and 8 ns
against 6 and 10 ns), and the curve moves with them.

None of the three was kept, so every swept band stays in the one ramp deck. The model's
jitter point at tt moved from 0.839 V and κ 0.1485 /V to 0.825 V and κ 0.1406 /V with band 8
alone, which is the size of error that the lag fit carries from the start of a sweep. Check a
change to the ramp schedule on every swept band before you trust κ.
