# Comparator trips from a DC sweep took minutes

The model bench first found the pump's comparator trips with a DC sweep of vctrl from 0.25 to
1.45 V in 2 mV steps, with the bias block feeding the comparators. The sweep had not finished
after five minutes at tt, because every point of the bias converged afresh through gmin and
source stepping.

The bench now sweeps vctrl in a transient, through 100 Ω, at 2 mV/ns over ±60 mV around each
expected trip (0.248 and 0.694 of vdd), down and back up, after a 25 ns rest at the start of
each sweep. The comparators answer late: at tt the low one read 0.430 V falling and 0.465 V
rising, the high one 1.226 and 1.293 V. They have no hysteresis, so the bench takes the mean of
the two directions (0.448 and 1.259 V). It fails when an output crosses more than once in a
sweep or not at all.
