# Timestep failures in the sampler testbench

The scratch testbench for the sampler stopped with "Timestep too small" at a PWL breakpoint,
and the same happened with the sampler removed. The PWL source drove a kit inverter through
200 Ω, and that node has almost no capacitance because the kit cells carry no junction areas.
Which step limit failed (2 ps, 4 ps or 5 ps) changed from run to run.

Put about 2 fF on the node between the source resistor and the first kit inverter, and rerun
with another step limit if a run still stalls. Gear integration did not help.
