# madrigal-txclk datasheet

madrigal-txclk is a fractional-N clock synthesiser for a serializer on SKY130. It multiplies a
50 MHz reference by 16.0 to 20.0 (16-bit fraction) to 0.80 to 1.00 GHz, at 1.8 V ±5 % from
-40 to 125 °C. A DTC in the reference path cancels the accumulator's quantisation error, and an
LMS loop in the logic trims its gain.

Every figure names its source. "Schematic" and "extracted" are transistor simulations in
ngspice with the kit's continuous models; "model" is the loop model fitted to those block
simulations at the same corner. The full list of rows, with the run that made each, is the
results table at the top of the README, and what is not met yet is in `signoff/pending`.

## DTC

The DTC is the one drawn block (`layout/dtc.tcl`, 71,628 µm²). Its figures from the schematic
(clean-clone run of `.ci/run` on commit 7d9e2c5, with wire-load estimates) and from the
extracted layout (clean-clone run on commit 3c44e0b) are:

| Figure | Limit | Schematic, tt / ss / ff | Extracted, tt / ss / ff |
|---|---|---|---|
| Range, ns | ≥ 1.25 | 2.466 / 3.963 / 1.556 | 2.416 / 3.751 / 1.589 |
| LSB, ps | ≤ 6 at ss (budget) | 2.411 / 3.874 / 1.521 | 2.361 / 3.666 / 1.553 |
| DNL, end-point LSB | ≤ 0.25 | 0.120 / 0.156 / 0.190 | 0.140 / 0.133 / 0.182 |
| INL, end point, ps | ≤ 10 (budget) | 4.522 / 3.007 / 3.939 | 8.488 / 7.580 / 5.829 |
| Largest step, ps | | 2.70 / 4.48 / 1.81 | 2.64 / 4.00 / 1.82 |
| Trimmed spur, dBc (model) | ≤ −30 | −44.28 / −46.39 / −45.61 | −45.25 / −44.35 / −41.81 |

The schematic column has the 6.5 µm delay NMOS and the 95 kΩ quiet sink of commit 7d9e2c5,
and the extracted column the 8 µm and 47.5 kΩ that the layout needed (see the README's DTC
layout section).
