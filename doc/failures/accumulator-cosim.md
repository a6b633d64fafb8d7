# Co-simulation delays, instances and runs

The first smoke deck showed `s` and `code` changing 1.25 ns after their `div` edge, where about
0.35 ns was intended. Like the other XSPICE bridges, `adc_bridge` has `rise_delay` and
`fall_delay` parameters that default to 1 ns. Set them to 10 ps on the bridge into the logic
and give the register delay to the `delay` parameter of `d_cosim` (300 ps), as
`tests/cases/cosim_smoke.sp` does.

A deck with two Icarus `d_cosim` instances ended in a segmentation fault after the message
"This VVP simulation has already run and can not be reused". A second `tran` in the same
ngspice session printed the same message and, in one trial, never finished. Put all the logic
of a deck into one `d_cosim` instance and run each transient in its own ngspice process.
