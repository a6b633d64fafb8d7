# Reference follower starved its own current source at ss

vref_reg came out 4 % low at the ss corner (0.664 V against 0.691 V at tt). The replica NMOS that sets the follower's gate was 4 µm wide and, with its source at 0.7 V, needed 0.85 V of gate-source voltage. Its gate reached 1.48 V, which left the 10 µA PMOS leg that feeds it only 0.23 V at 1.71 V. That leg fell into triode and delivered less than the core current.

The replica and the follower are now 20 µm wide at equal current density. The replica gate sits at 1.40 V at ss and the leg stays in saturation. The spread of vref_reg over the three corners fell from 6 % to 2 %.

If you resize the reference branch, check the drain voltage of the PMOS leg at ss, not only the current at tt.
