# Long logic cases

A few cases of the logic bench need more than about 200 000 reference cycles, so they run
outside CI by `make logic-long`, which runs `tests/logic/run_logic.py --long` in Verilator, two
simulators at once, with their folders in `build/logic_long`. They are the fractions next to an
integer that the logic bench itself cannot hold long enough: G moves only about 80 cycles in
each accumulator wrap, and at a fraction of 1 a wrap comes once in 65536 cycles. Each case
closes its loop around the model on the logic bench's tt or ff parameter set, as the bench's
own cases do.

The run below was made once, with this revision's bench on the RTL and model of commit eecaf7e.
It took 1 minute 41 seconds and 3.1 CPU minutes on an 8-core machine, beside other runs. Every
case passed. `near_integer_65535_mu6_tt`, rerun alone on the bench of eecaf7e in Icarus, gave
the same figures.

| Case | N | What it checks | Result |
|---|---|---|---|
| `near_integer_1_mu6_tt` | 18 + 1/65536 | lock, then G settled in lock and held within 1 % over 4096 cycles | locked 45.9 µs after the start write, calibrated 23.5 ms later, G 0.09 % low on average and at most 0.19 % off |
| `near_integer_65535_mu6_tt` | 18 + 65535/65536 | as above | locked after 45.9 µs, calibrated 26.2 ms later, G 0.17 % high on average and at most 0.29 % off |
| `near_integer_short_dtc_1_ff` | 16 + 1/65536, DTC LSB 0.95 ps | cal_fail with cause gain end, locked dropped, never calibrated | locked first, then cal_fail "gain end" 10.48 ms after the start write |

In each locked case the phase error over the 4096 cycles after calibrated was at most 2.5 ps.
