# Loop: time step of the transistor runs

The transistor runs of the loop bench were meant to run with at most 15 ps a step. The deck
wrote the limit with one significant digit, so ngspice got 10 ps, and XSPICE cut trtol from
7 to 1 because the deck holds d_cosim and bridges. Every run then took about 103 points a
nanosecond, set by the 10 ps limit, and a ten-cycle step run cost about 20 minutes on a
loaded machine.

The tuning decks that give the ring's curve, κ and the preset run at trtol 7 with at most
40 ps a step. The transistor runs now take trtol 7 (`set xtrtol=7`) with at most 25 ps a
step. Settings were compared from one start state (tt, schematic):

| Setting | 20 ns hold run | Points | Ring | Power |
|---|---|---|---|---|
| 10 ps, trtol 1 (before) | 125 s | 2055 | 0.912814 GHz | 11.0807 mW |
| 25 ps, trtol 1 | 95 s | 1138 | 0.912543 GHz | 11.0813 mW |
| 50 ps, trtol 1 | 108 s | 1094 | 0.912418 GHz | 11.0841 mW |
| 25 ps, trtol 7 (now) | 69 s | 838 | 0.912573 GHz | 11.0829 mW |
| 40 ps, trtol 7 | 56 s | 560 | 0.912144 GHz | 11.0902 mW |
| 50 ps, trtol 7 | 53 s | 477 | 0.911697 GHz | 11.0883 mW |

A three-cycle step run from lock with the 300 ps step at edge 1 took 478 s before and 241 s
now. The ring's free-running frequency moved by 270 ppm (+365 ppm against the target before,
+92 ppm now). That offset alone moves each edge by about 5 ps a cycle with the loop open, so
the comparison subtracts the open-loop (built) step of each run from its error:

| Edge | Error less built step, before | Now | Difference |
|---|---|---|---|
| 0 | 6.29 ps | 5.35 ps | 0.94 ps |
| 1 | -4.19 ps | -5.93 ps | 1.74 ps |
| 2 | -34.23 ps | -36.39 ps | 2.16 ps |
| 3 | -91.60 ps | -93.89 ps | 2.29 ps |

Every difference stays under 3 ps, 1 % of the step. Because a start error of a few hundred
ppm shows in the step error as drift that the model is not given, the bench now corrects a
start more than 150 ppm off the target, where it allowed 500 ppm.

The settling run keeps trtol 1 with at most 100 ps a step. At trtol 7 it ran in 97 s instead
of 161 s for ten cycles, but its first edges moved by up to 27 ps (edge 1 read 320.2 ps
instead of 293.0 ps).
