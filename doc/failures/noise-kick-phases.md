# Ring share of the jitter follows the kick phases

The ring's impulse sensitivity is read from 30 charge kicks of 1 fC on ring1, one every
2 1/30 periods, and interpolated onto the 24 bias points of the held deck. Between phases
0.70 and 0.80 of the cycle it falls from about 0 to -8500 s/C, so a kick that lands a hundredth
of a cycle earlier or later reads up to 1500 s/C apart there. The flicker term takes the square
of the cycle mean of h·√S, in which the positive and negative lobes nearly cancel, and so the
ring's share moves by several percent when the kicks land at other phases. It is an estimate
with that much sampling spread, and a cheaper kick pattern could not hold it within 2 %.

## What was tried

Every row is the noise estimate of `model/noise.py` at tt, band 8, vctrl 0.8386 V, on the
schematic, carried to the locked output by the transfers of `model/pll_model.py` with the tt
parameter set of the model bench (κ = 0.1485 /V, the pump taken to conduct 200 ps a cycle),
from 10 kHz to 25 MHz at 912.5 MHz. CPU is the sum over the noise decks, each on one thread,
with the DTC ramp deck (about 8 s), which the model bench leaves out.

| Change | Largest kick phase shift | Ring share (ps) | Total (ps) | Noise decks CPU (s) |
|---|---|---|---|---|
| none (30 kicks, 200 steps a period) | | 4.965 | 10.53 | 244 |
| no base run: the reference run's start serves as base, and the kicks are timed from the ring block's 912.5 MHz, not the base run's 912.95 MHz | 0.03 | 4.808 | 10.46 | 197 |
| 100 steps a period in every running deck | 0.0002 | 4.958 | 10.53 | 164 |
| 50 steps a period in the kicked and reference runs | 0.016 | 5.000 | 10.55 | 154 |
| 20 kicks, 100 steps a period | other phases | 5.258 | 10.67 | 127 |

Reading every other kick of the first run (15 kicks) gives 4.75 and 5.11 ps at tt, 6.33 and
5.88 ps at ss (against 6.09) and 4.85 and 4.67 ps at ff (against 4.76).

## What was kept

The running decks take 100 steps a period, and the kicks stay at 30, timed from the base run's
measured period, so that they land where they did. At ss and ff this holds every share within
0.5 % of the 200-step figures. If you change the kick pattern, the base run or anything that
moves the ring's period before the kicks, compare the ring share at all three corners, and
expect a few percent from the phases alone.
