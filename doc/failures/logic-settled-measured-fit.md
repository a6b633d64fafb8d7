# Gain loop never settled on the measured corner fits

The logic bench passes on its committed parameter sets, which carry no DTC INL and a linear pump. On the parameters that the model and spur benches fit from the blocks, the model's copy of the geared gain loop did not meet the settled rule (up and down moves within 8 of each other over 64 moves, at gear 0) within 65536 cycles at 8 of the 72 spur ratios at tt, 10 at ss and 3 at ff, and the logic's cold start on the ss fit did not lock within 1200 µs at N = 18.25, because lock waits for G settled. Where G did settle, it could rest off target: at tt and N = 18 + 1/256 it settled 1.24 % low with a spur of −38.2 dBc, and the worst converged error at ff was 1.55 %.

## Cause

The fits hold no sampler noise, and the loop model adds none of its own, so every decision is set by the error at the sampler alone. In lock that error spreads by only 1 to 2 ps around the detector's lock point (about 12 ps, where the pump's measured charge crosses zero), while one trim step is 2.1 ps at tt and 2.8 ps at ss. The decisions then follow the trim code rather than the gain error. At N = 18 + 1/256 and tt, trim 37 gave 95 to 100 % early and trim 38 gave 31 to 39 % early for any G from 1720 to 1760, so the gain moves went down at trim 37 and up at trim 38 whatever G was. The offset loop toggles between the two codes, and G comes to rest where their shares balance, not at the best fit. Removing the INL, the pump curve or the sampler offset from the fit moved that point, and 1 ps of sampler noise removed the failures, so the cause is the missing dither, not one of those effects.

At N = 16 + 5/128 the same deterministic decisions gave a limit cycle with the spur's period of 128 moves, so the 64-move windows read a net of +10 and −10 in turn with G 0.1 % from target, and the one-window rule never passed.

## Fix

While the calibration loops run, the logic adds a triangular dither of one code to the trim it drives (the sum of two bits of a 23-bit LFSR, minus one), changed on div's falling edge after the sampler has decided. The dither reaches the sampler only, never the detector, so it adds no jitter. The model's `Calibration` adds the same dither (`trim_dither` in `LOGIC_CALIBRATION`).

With the dither a window of 64 moves is too short to judge: a walk 2 % off showed a net of 8 and a settled G a net of 16. The settled rule therefore sums the net moves of the last eight windows at gear 0 (512 moves) and needs at most 24, judged once eight windows are in. From 3.6 % off at N = 18 + 1023/1024 the rule first passed within 0.35 % of the best fit, where one window had passed 1.8 to 2.4 % off.

In the spur sweep in Python on the three fits (`pll_model.spur` with `LOGIC_CALIBRATION`, 18 fractions at N_int 16 to 19) every ratio now settles. The worst trimmed spur reads −50.6 dBc at tt, −50.1 dBc at ss and −46.7 dBc at ff, with the converged G within 0.35 % of the best fit and the longest settling 39936 cycles. The logic's cold start at N = 18.25 (`run_logic.py --cold-start`, as the model bench runs it) locks in 61 µs on the tt fit, 64 µs on the ss fit and 69 µs on the ff fit. The logic bench's cases `fit_cold_start_18.25_ss`, `fit_trim_steps_18.00391_tt` and `fit_window_cycle_16.03906_tt` cover it. The first two did not lock within 1200 µs on the former logic. The third locked there too, because the logic's own latencies break the exact alignment that the model showed, so it only guards the window rule.
