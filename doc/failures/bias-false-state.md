# Bias core held at half current when cold

At tt and -40 C the bandgap core settled at 11.4 µA of pump current and 0.38 V on vref_reg instead of 20 µA and 0.70 V. A temperature sweep that started cold reached this point, and so did an operating point solved at -40 C. At that current the emitter nodes sit near 0.68 V, where the PNPs barely conduct, so both branches behave as plain resistors. The two amplifier inputs then stay equal at any current, and the amplifier's own offset decided where the loop came to rest.

The resistor on the single-emitter side (R1a) is now 3 % longer than its twin. Whenever the PNPs are off, node na sits above nb by 3 % of its voltage, and the amplifier always raises the current until the emitters conduct. R0 was lengthened by 10 % afterwards to restore a flat temperature curve.

If you change R1a or R1b, keep R1a the longer one. Check the result with an operating point at -40 C and with a temperature sweep that starts at -40 C, because a sweep that starts warm walks past this point.
