# Gears run down early under a large sampler offset

The model's spur sweep on the ff fit with a sampler offset of +15 ps added (about nine trim codes) left N = 16 + 1/1024 unsettled after 65536 cycles, although G was then within 0.03 % of the best fit. Every other ratio settled, and so did every ratio at tt and ss with ±15 ps and at ff with −15 ps (`pll_model.spur` with `LOGIC_CALIBRATION`, fits of the model bench on the circuits of commit 3471d09).

The offset loop was still moving trim up during gear 4. While trim is far from the sampler's centre, most decisions have one sign, so the gain moves follow the filtered regressor's sign, whose ups and downs balance. A window of 64 moves then read a net of 8 with G 45 % low, and gears 4 and 3 dropped within 3100 cycles. G reached gear 0 at 3.6 % low and walked the rest at a quarter code a move, which took about 38000 cycles near this integer ratio.

Dropping a gear only after two quiet windows running was tried in the model. It kept this ratio but left ss at N = 17 + 1023/1024 unsettled and lengthened the longest settling from 31744 to 58368 cycles at ss, so it was not taken. A drop that also needs at most one trim step in its window kept this ratio as well, but on the nominal ff fit it left N = 17 + 1023/1024 unsettled and let the worst converged G error grow to 0.85 %, so it was not taken either. The case is not mended.
