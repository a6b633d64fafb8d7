# Model: gain judged settled while still walking

The first spur sweep ran the gain loop until G moved by at most 8 codes in 1024 reference
cycles, the logic's own settling rule, and then measured the spur. At N = 18 + 1023/1024
(spur at 48.8 kHz) the filtered regressor rarely leaves the 1024-count deadband, so G walks
about 6 codes every 1000 cycles. From the tt preset of 1741 the rule passed after 2048
cycles with G still 3.6 % above the best fit, and the spur over the next 2048 cycles read
−31.2 dBc. Run on until it settles (15360 cycles), the same loop gives −66.9 dBc with G
0.02 % from the best fit.
These figures come from the model on the test suite's banded parameter set (constant κ of
0.15 /V, LSB 2.518 ps, no INL), not from a bench.

The model's spur runs now wait until G moves by at most 2 codes in 2048 cycles and report
the cycles it took. A run that has not settled within 65536 cycles fails. Use the same rule,
or a longer one, if you judge LMS settling from the model.
