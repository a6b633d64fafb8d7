# Loop: bench time

The loop bench printed its lock and power figures only after the ten-cycle step runs, and the
runs before them took most of the hour. Three 45 ns hold runs came ahead of each step run
(the preset, a rerun with the opening edge, the corrected preset), at about 10 minutes each
on a loaded machine. No corner finished under the 60 minutes that CI allows.

The bench now prints the settling run's figures and, at tt, the power figures as soon as each
run ends, and the step runs' figures last. A step run that fails still fails the bench, after
the other figures are out. The hold runs are cut as follows:

| Run | Before | Now |
|---|---|---|
| Detector start | a second 45 ns hold run | a 3.5 ns probe |
| Preset hold | 45 ns | 28 ns |
| Correction | always | only beyond 500 ppm, never for the power run |
| Power run | 10 reference cycles | 2 reference cycles, each printed in the log |

Two simulator settings were tried on a 28 ns hold run of the whole core (tt, band 8, vctrl
0.763 V, schematic), with the ring read over 8 to 18 ns and 18 to 28 ns:

| Setting | Wall time | Ring, 8 to 18 ns | Ring, 18 to 28 ns | Power, 8 to 28 ns |
|---|---|---|---|---|
| as the bench runs (trtol cut to 1 by XSPICE) | 175 s | 0.917260 GHz | 0.859676 GHz | 4.1907 mW |
| `set xtrtol=7` | 174 s | 0.917256 GHz | 0.859692 GHz | 4.1894 mW |
| `set xtrtol=7`, `bypass=1` | 147 s | 0.936308 GHz | 0.884249 GHz | 4.2758 mW |

The time step is set by the 15 ps limit and the ring's edges, so xtrtol saves nothing.
`bypass=1` saves 16 % but moves the ring's frequency by 2 to 3 %, so the bench uses neither.

The step runs now run in the sign-off form at every corner. One bench run at tt on two
ngspice processes (loop bench code of commit 491bd93, with the power run) took 41 minutes on
a machine loaded to 10 to 19. Its runs took:

| Run | Minutes |
|---|---|
| tuning decks, DTC curve and running-state runs | 2.9 |
| operating points (start core, three setups) | 0.5 each |
| step start hold run, 28 ns | 2.0 |
| step run / N-step run, ten cycles | 15.3 / 13.2 |
| settling run, 1.6 µs | 23.8 |
| power run, three cycles | 5.9 |

The settling run and the block measurements for the model now take most of the time. The
ten-cycle runs at ss took 9.5 minutes each beside the settling run at a load of about 8.

## Block measurements and the third simulator

The step comparison took its model from a whole copy of the model bench's block measurements
(the ring staircase and ramp, the comparators, the whole DTC curve, the pump, the filter and the
sampler), which ran beside the step and settling runs and took about 30 minutes of a corner on
a loaded machine. Ten edges see only the pump's charge curve, the filter, the chosen band's κ
and the DTC's offset and LSB, so the comparison now runs the pump and filter decks alone and
takes the rest from the bench's own tuning and DTC decks. On the records of one tt run (loop
bench, schematic, commit d5a8005) the figures moved from 25.76 % and 6.575 % to 25.86 % and
6.466 %.

The settling run waited for a simulator until both step runs had ended, so the chain was
tuning, start, step runs and then the settling run. The bench now runs three ngspice processes
(`LOOP_SIMULATIONS`), and the settling run goes beside the two step runs.

Two settings of the settling run were tried on its whole 1.6 µs at tt (same circuits and start):

| Setting | Run time | phase_error_ps | frequency_error_ppm |
|---|---|---|---|
| trtol 1, 100 ps (kept) | about 19 minutes | 11.46 | 15.47 |
| `set xtrtol=7`, 100 ps | 656 s | 17.98 | 12.83 |

`xtrtol=7` also moved the per-edge error of a 400 ns run by up to 17 ps, and a 50 ps limit with
it by up to 10 ps, so the settling run keeps trtol 1.
