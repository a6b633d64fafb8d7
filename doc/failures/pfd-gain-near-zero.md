# PFD gain near zero phase error

With the coincidence gate fed straight from the flop outputs, and an overlap of about 170 ps,
a 100 ps input difference gave 135 ps of output difference and 20 ps gave about 33 ps. Two
effects caused it. The switching coincidence gate loaded only the later flop output, and the
later pulse was too short for the gating NAND and the drivers to settle before the reset cut
it, so its falling edge came earlier than that of the earlier pulse.

The coincidence gate is now a NOR fed through one inverter per flop, so the later flop sees
the same load as the earlier one. The residual error is about 10 % below 20 ps and 5 % at
100 ps at tt. It shrinks as the overlap grows (a 320 ps overlap gave no measurable error),
so you trade linearity against the overlap limit if you resize the reset path.
