# Pump charge run stalled in the bias

The model bench's detector-and-pump run (bias, detector, pump and loop filter, one time error
a reference cycle) reads the charge of each cycle. With a 100 ps step limit the small-signal
gain read 65 µA where a 20 ps limit read 494 µA, so the limit must stay small. After a change
to the bias block, the run with a 20 ps limit stopped at tt with "Timestep too small" at
109.94 ns, on the drain of the bias amplifier's MOS capacitor `xcomp`, and again with
`rshunt=1e12`, with Gear integration, and with the 2 fF input loads removed. A 15 ps limit ran
through.

The run takes about 300 s a corner with the 15 ps limit, so larger limits were tried once more
on the schematic of d5a8005. The charge is now integrated by the simulator into a probe
capacitor, so it no longer depends on the output grid; with the 15 ps limit this reads every
point of the curve within 0.008 fC of the former sum over the grid at tt. The error at larger
limits lies in the simulated pump itself, not in the reading.

| Step limit and options | Corner | Gain near zero against 15 ps | Worst point of the curve |
|---|---|---|---|
| 100 ps | tt | −57 % | 10.1 fC |
| 50 ps | tt | +34 % | 6.4 fC |
| 100 ps, reltol=1e-4 | tt | +0.7 % | 1.04 fC |
| 100 ps, trtol=1 | tt | −0.7 % | 0.89 fC |
| 100 ps, trtol=1 | ss | +15.5 % | 1.68 fC |
| 100 ps, trtol=1 | ff | −4.9 % | 2.10 fC |
| 30 ps, trtol=1 | ss | +3.7 % | 0.82 fC |

The gain near zero is the slope through the points within 20 ps of zero, whose charges differ
by a few femtocoulombs, so it needs about 0.2 fC a point to hold 1 %. The bench keeps the 15 ps
limit and nine time errors from -100 to 100 ps. If the run stalls again, try another step limit
before you change the circuit.
