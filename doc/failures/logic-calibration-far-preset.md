# Logic: calibration from the tt preset at ss and ff

The note "Model: calibration from the tt preset at ss and ff" found that the gain loop could
not start from the preset of 1741 at the far corners. At ss and N near 20 the offset loop
walked trim to its end while G was still 63 % high, and at ff with a fraction of 1/1024 the
regressor left its deadband too seldom for G to walk to 3205 in 65536 cycles.

The gain loop now starts in gear 4, with a step 16 times the programmed one (4 codes at the
reset step of a quarter code). It counts its own moves in windows of 64, however many
reference cycles they take, and drops one gear after a window whose net move is within 16.
While any gear is left, each trim step waits 2^gear times as many net decisions, except at an
integer ratio, where G never moves. A first version held trim at mid code until gear 0
instead. In the model with a ±20 ps sampler offset at fractions of 1/1024 and 1023/1024 the
offset then biased the early decisions, the windows came out balanced with G still far off,
and the gears ran down before G had arrived. Slowing the offset loop instead of stopping it
fixed those runs.

The model's `Calibration` carries the same sequence (`LOGIC_CALIBRATION`). Its `settle`
first accepted a run whose G had moved at most 2 codes in 2048 cycles. Near an integer ratio
G can stand still that long in a high gear, and at ss and N = 19 + 1/1024 (seed 2) the
trimmed spur sweep then read −32.9 dBc with G 1.7 % off. With gears, `settle` now also waits
for gear 0 and the logic's own settled rule. `worst_spur` with `LOGIC_CALIBRATION` on the
logic testbench's parameter sets (seeds 1 and 2) then read −50.2 and −49.1 dBc at ss, −51.6
and −52.8 dBc at tt and −58.0 and −52.1 dBc at ff, with the converged G within 0.3 % of the
best fit everywhere.

In the logic testbench, every cold start from 1741 at the ss set (N = 19.005, 19 + 1/1024,
19 + 1023/1024, 19.96) and at the ff set (N = 16.005, 16 + 1/1024, 16 + 1023/1024) locked
with G within 0.5 % of its target over the 4096 cycles after lock. The longest lock took
366 µs (ff, N = 16 + 1023/1024). The lock timeout was doubled to 2^(22 − step shift)
reference cycles, so that these slow cases keep a margin.
