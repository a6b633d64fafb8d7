# Reset test that saw no reset edge

The first reset testbench declared `rst_n` with an initial value of 0. A declaration's initial
value makes no event at time zero, so the accumulator's asynchronous reset never ran and `s` and
`code` stayed unknown until the first divider edge. In silicon the reset acts on its level and
the registers clear, so the failure belonged to the testbench. Start `rst_n` unknown and drive
it low after a short delay, as both accumulator testbenches now do, so the reset makes a falling
edge.

In the same testbench, Icarus 13 reported `$isunknown({s, code})` as true while both outputs
were known. Check each output with its own `$isunknown` call.
