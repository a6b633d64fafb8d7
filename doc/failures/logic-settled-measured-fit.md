# Gain loop never settled on the measured corner fits

The logic bench passes on its committed parameter sets, which carry no DTC INL and a linear pump. On the parameters that the model and spur benches fit from the blocks, the model's copy of the geared gain loop did not meet the settled rule (up and down moves within 8 of each other over 64 moves, at gear 0) within 65536 cycles at 9 of the 72 spur ratios at tt and 7 at ss, and the logic's cold start on the ss fit did not lock within 1200 µs at N = 18.25, because lock waits for G settled. The earlier calibration without gears settled at every ratio at tt and gave a trimmed spur of −42.3 dBc there.

The cause is not traced yet. The measured INL and the pump's gain near zero error, which the committed sets lack, are the likely difference. Rerun the logic bench with a corner fit (`params_ss.json` in the model bench's folder) before you change the settled rule, and keep the rule's purpose: lock must not be declared while G still walks.
