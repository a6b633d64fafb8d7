# DTC bench noise from the default tolerance

With ngspice's default `reltol` of 1e-3 and a 50 ps step limit, edges of the same code
differed by up to 3 ps and the largest step between adjacent codes read 6 ps where the
LSB is 2.7 ps. The error came from the time-step control on the slow ramp, not from the
circuit.

The dtc bench sets `reltol=1e-4` and a 20 ps step limit. The run then takes about two
minutes a corner, and repeated codes agree within 0.2 ps. Keep these settings if you add
codes to the sequence.
