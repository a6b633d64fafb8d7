# Model: gain judged settled while still walking

The first spur sweep ran the gain loop until G moved by at most 8 codes in 1024 reference
cycles, the logic's own settling rule, and then measured the spur. At N = 18 + 1023/1024
(spur at 48.8 kHz) the filtered regressor rarely leaves the 1024-count deadband, so G walks
about 6 codes every 1000 cycles. The rule passed after 3072 cycles with G still 2.7 % above
the best fit, and the sweep reported −31.4 dBc. Run on until it settles (15360 cycles), the same loop gives
−66.9 dBc with G 0.02 % from the best fit.
These figures come from the model on a stated test parameter set (constant κ 0.15 /V,
LSB 2.518 ps, no INL), not from a bench.

The model's spur runs now wait until G moves by at most 2 codes in 2048 cycles, up to a
limit, and report the cycles it took. Use the same rule, or a longer one, if you judge LMS
settling from the model.
