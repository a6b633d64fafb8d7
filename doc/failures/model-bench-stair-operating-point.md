# Ring staircase on a false operating point under mismatch

The spur and model benches start their ring measurements with a staircase deck (bias,
regulator and ring at the loop's loads, with the prescaler and a serializer flop) that solves
its own operating point while `.ic` holds the ring's three nodes. Direct Newton and both gmin
stepping methods fail on this deck even at tt, and source stepping completes. On mismatch sample
2 (tt, seed 2, schematic) source stepping failed as well, so ngspice fell back to its transient
operating point, which runs for 10 µs. The filter on the bias's reference (1 MΩ and 60 pF)
settles over about 60 µs, so that state held vref_reg at 0.126 V and vreg at 0.315 V. The bench
stopped with "the operating point puts the regulator at 0.315 V: a false solution".

The cause lies in the deck. The prescaler's dynamic flops and the serializer flop had no defined
state, which the vco bench already gives them. With `.ic` on their nodes, source stepping
completed on sample 2 (vref_reg 0.6886 V, vreg 1.375 V), and the staircase and the ramp of
band 8 ran through on samples 1, 2 and 3. In the spur bench's run under five samples (tt,
schematic of commit 20bbb6a) every sample's staircase ran through.

The same run then stopped sample 2 at the sampler, whose sweep covered only ±8 ps. Its offset
is about 15 ps (−14.75 ps from the wider sweep, tt, schematic of commit 3471d09), so the
sampler deck now sweeps ±48 ps in 4 ps steps first and then 0.5 ps steps around the flip.

Note that an `op` command ignores `.ic`, so you must check such a fix with a short `tran`, whose
first operating point honours it.
