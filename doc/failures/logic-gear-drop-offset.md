# Gears run down early under a large sampler offset

The model's spur sweep on the ff fit with a sampler offset of +15 ps added (about nine trim codes) left N = 16 + 1/1024 unsettled after 65536 cycles, although G was then within 0.03 % of the best fit. Every other ratio settled, and so did every ratio at tt and ss with ±15 ps and at ff with −15 ps (`pll_model.spur` with `LOGIC_CALIBRATION`, fits of the model bench on the circuits of commit 3471d09).

The offset loop was still moving trim up during gear 4. While trim is far from the sampler's centre, most decisions have one sign, so the gain moves follow the filtered regressor's sign, whose ups and downs balance. A window of 64 moves then read a net of 8 with G 45 % low, and gears 4 and 3 dropped within 3100 cycles. G reached gear 0 at 3.6 % low and walked the rest at a quarter code a move, which took about 38000 cycles near this integer ratio.

Dropping a gear only after two quiet windows running was tried in the model. It kept this ratio but left ss at N = 17 + 1023/1024 unsettled and lengthened the longest settling from 31744 to 58368 cycles at ss, so it was not taken. A drop that also needs at most one trim step in its window kept this ratio as well, but on the nominal ff fit it left N = 17 + 1023/1024 unsettled and let the worst converged G error grow to 0.85 %, so it was not taken either. The case is not mended.

## At the measured offset spread

The sampler's offset at trim 32 has since been measured under fixed-seed mismatch (30 samples a corner, schematic, `make sampler-offset`): its sigma is 5.60 ps at tt, 8.45 ps at ss and 3.78 ps at ff, so the review's 15 ps at ff is about 4σ. With the offset at +3σ and −3σ added to each corner's fit, at N = 16 + 1/1024, 18.25 and 19 + 1023/1024, every cold start of the RTL in the logic bench locks with G within 1 % of the best fit (`offset_3sigma_*`), and so does every case with the offset at the sample mean plus or minus 3σ (a run of the same cases by hand on this revision). The longest took 852 µs from the start write, on the ff fit at N = 16 + 1/1024 with −13.1 ps, against the lock timeout of 65536 cycles (1.31 ms) after the loop closes. The same 18 cases pass on the logic of commit d1964e9, so the gear rule is unchanged.

The model's `Calibration` under the same rule (144 runs: the fits with seed 1 and the logic parameter sets with seeds 1 to 3, at ±3σ and at the mean's size plus 3σ) settled within 65536 cycles in all but one, the ff fit at N = 16 + 1/1024 with +13.1 ps, which settled at 67584 cycles, 0.23 % low. The ff fit at +11.4 ps (+3σ) took 59392 cycles. A gear drop that also needs trim within 2 codes of where the window of 64 moves started settled every one of these runs within 47104 cycles. It was not taken, because the RTL's cases already pass, and because in the nominal spur sweep on the tt fit it moved N = 19 + 1/512 from −57.0 to −47.2 dBc (G 0.39 % low instead of 0.04 % high). A loop that still runs into the timeout now locks with calibrated clear and G still settling, so such a case no longer ends in cal_fail.
