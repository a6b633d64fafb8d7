# Logic bench: one case ran two tests

The logic bench used to start each case in its own simulator and chose the cocotb test by the
case's kind. The runner turns a test name into a pattern that matches any test whose name ends
with it, so the case `short_dtc_ff` ran both `short_dtc` and `near_integer_short_dtc`, and the
second test wrote its result over the first. Both passed, so no figure was wrong, but a failure
of the first test would have been hidden. The case's result file read `locked_first`, a figure
that only the second test writes.

The bench now makes one cocotb test of each case, named after the case, and runs a list of them
in one simulator, so each case runs exactly its own test.

The same change showed a race in the bench's reset. The reset was released at 102 ns, on a
rising edge of ref_clk, and which came first depended on how the simulator ordered the two
writes. The reset is now released 1 ps ahead of that edge, which keeps the outcome that every
earlier run had.
