# Ring tuning read while the ring lagged vctrl

The first tuning sweep of the model bench stepped vctrl every 10 ns on one band and read the
frequency on each plateau. The readings were still moving when the next step came: after a
step from 0.85 to 0.40 V on band 8 at tt, the ring had covered only half of its 59 MHz change
in 10 ns. A plain up-and-down ramp (0.32 to 1.38 V in 80 ns each way) was no better at the
window ends, because the ring had not caught up with either turn. Its up sweep read
745 MHz at 0.45 V on band 5 against 769 MHz on the down sweep, and κ at the ends came out
between 0.01 and 0.18 /V.

The ring follows vctrl through the V-to-I and its supply with a delay of 4 to 6 ns and a time
constant of 6 to 20 ns (bands 5, 8 and 10 at tt, in two runs on successive versions of the circuits). The
bench now sweeps each band up and down with a 45 ns rest at each end, and fits the tuning
curve as a cubic in a lagged copy of vctrl, with the delay and time constant searched on a
grid. On band 8 at tt the fit read 857.4 MHz at 0.40 V and 973.8 MHz at 1.30 V, against 856.8
and 973.4 MHz from held points after 35 ns on the same circuit. The fit fails the bench when
its rms misfit exceeds 0.6 % or the lagged voltage does not reach both window ends. If you
change the V-to-I or the ring supply, look at the fitted lag before you trust κ.
