# False DC points in the pump testbench

The charge_pump testbench reads the pump's currents across the control window from DC sweeps
of a second pump whose output is held by a source. When the sweep ran after the `.noise`
analysis in the same state, every point needed source stepping and landed on a solution
with the currents 9 to 15 % high (551 µA up against 479 µA from the operating point at
the same level). The same sweep run first gave 480 µA, in line with the operating point.

The sweeps now run before `.noise` in each state. If you add analyses to the control
block, compare the sweep's current at the preset level with the operating point's before
you trust a change in the window figures.

A ramp of the held level in the transient is no substitute. The replica loop follows vctrl
through a 100 ns low-pass, so on a 2.2 mV/ns ramp the down current is set for a level about
0.2 V behind, and the match read about 4 % off.
