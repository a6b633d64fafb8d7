# Loop: reference aligned to the reset code

The first loop runs aligned the reference so that ref_dly met the divider's first edge with
the code the DTC held there. That code is the register's reset value, 0, while the residue of
that edge (r = 0) calls for a full vco period of delay. Every later edge was then one vco
period off, and the loop started with a 1.4 ns error instead of the 300 ps step. A later
version aligned to the code that the residue called for, but the register pipeline was still
empty after reset, so edges 0 and 1 carried the same code while the first division cycle
counted 18, and the step at edge 1 was 26 ps instead of 300 ps.

The loop decks now hold rst_n high and preload the accumulator through `+phase=` on the
d_cosim command line. The phase register, the s register, the next code and the DTC code then
hold what two updates of a locked loop leave there, so every edge from the first carries the
modulus and code of lock. The bench checks that the code the DTC holds at edge 0 is the one
that lock calls for, and it prints the stimulus it built at edges 0 to 3 (`step_edge0_ps` to
`step_edge3_ps`), which should read 0 and then 300 ps.
