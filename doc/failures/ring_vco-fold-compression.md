# Fold mirror that compressed the V-to-I current

The first fold mirror used 0.5 um PMOS and 2 um NMOS with unequal drain voltages. Its output grew
only 0.62 times as fast as its input at vctrl = 1.23 V, against 0.78 times at 0.47 V, which made
the relative gain fall by a further 20 % across the window. You keep the fold linear with 2 um
devices on both sides and an NMOS diode wide enough that its gate sits near the reference
diode's node.
