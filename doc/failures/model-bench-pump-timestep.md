# Pump charge run stalled in the bias

The model bench's detector-and-pump run (bias, detector, pump and loop filter, one time error
a reference cycle) reads the charge of each cycle by integrating the current into the filter.
With a 100 ps step limit the small-signal gain read 65 µA where a 20 ps limit read 494 µA, so
the limit must stay small. After a change to the bias block, the run with a 20 ps limit
stopped at tt with "Timestep too small" at 109.94 ns, on the drain of the bias amplifier's
MOS capacitor `xcomp`, and again with `rshunt=1e12`, with Gear integration, and with the
2 fF input loads removed. A 15 ps limit ran through.

The bench now uses a 15 ps limit and nine time errors from -100 to 100 ps. If the run stalls
again, try another step limit before you change the circuit.
