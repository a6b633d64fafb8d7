# Loop: reference aligned to the reset code

The first loop runs aligned the reference so that ref_dly met the divider's first edge with
the code the DTC held there. That code is the register's reset value, 0, while the residue of
that edge (r = 0) calls for a full vco period of delay. Every later edge was then one vco
period off, and the loop started with a 1.4 ns error instead of the 300 ps step.

The bench now aligns the reference to the code the residue calls for, (G · ~r) >> 18, with
edge m after reset paired with the residue of update m - 2. Only the first edge carries the
reset code's error.
