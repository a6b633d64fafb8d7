# Long logic cases

A few cases of the logic bench need more than about 200 000 reference cycles, so they run
outside CI by `make logic-long`, which runs `tests/logic/run_logic.py --long` in Verilator, two
simulators at once, with their folders in `build/logic_long`. They are the fractions next to an
integer that the logic bench itself cannot hold long enough: G moves only about 80 cycles in
each accumulator wrap, and at a fraction of 1 a wrap comes once in 65536 cycles. Each case
closes its loop around the model on the logic bench's tt or ff parameter set, as the bench's
own cases do.

The run below was made once, with this revision's bench on the RTL of commit eecaf7e and the
parameter sets regenerated on b15346f (binary DTC bits and the wider ring). It took 2 minutes 3
seconds and 3.7 CPU minutes on an 8-core machine, beside other runs. Every case passed. The
run before the parameter sets were regenerated, on eecaf7e's sets, gave lock 45.9 µs after
the start write and calibrated 23.5 and 26.2 ms after lock for fractions 1 and 65535.

| Case | N | What it checks | Result |
|---|---|---|---|
| `near_integer_1_mu6_tt` | 18 + 1/65536 | lock, then G settled in lock and held within 1 % over 4096 cycles | locked 48.5 µs after the start write, calibrated 19.6 ms later, G 0.02 % high on average and at most 0.04 % off |
| `near_integer_65535_mu6_tt` | 18 + 65535/65536 | as above | locked after 48.5 µs, calibrated 24.9 ms later, G 0.02 % high on average and at most 0.30 % off |
| `near_integer_short_dtc_1_ff` | 16 + 1/65536, DTC LSB 0.95 ps | cal_fail with cause gain end, locked dropped, never calibrated | locked first, then cal_fail "gain end" 10.48 ms after the start write |

In each locked case the phase error over the 4096 cycles after calibrated was at most 2.42 ps.
