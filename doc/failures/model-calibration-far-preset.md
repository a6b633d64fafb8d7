# Model: calibration from the tt preset at ss and ff

The gain needed spreads from about 1070 (ss, N near 20) to 3200 (ff, N = 16) against the tt
preset of 1741. The model ran both calibration loops from that preset over the spur sweep's
fractions, with the logic's reset settings (gain step a quarter code, deadband 1024, a trim
step for every 16 net decisions), on the logic testbench's committed ss and ff parameter sets
(estimates from the README's corner figures, no INL, 1 ps of sampler noise).

At ss and N = 19 + 63232/65536 a 63 % gain error leaves a sawtooth of about 630 ps
peak-to-peak on the reference path. Its early and late decisions are unequal, so the offset loop, which steps long before G has
moved far, walked trim to 0 and stopped there. With trim at an end the sampler carries a
+40 ps bias, and G came to rest at 1265.5 against a best fit of 1068.5. The logic reports
this as a calibration failure with cause "trim end". At ff and N = 16 + 64/65536 the filtered
regressor seldom leaves the deadband, and G had not settled after 65536 cycles on its walk
from 1741 towards 3205.

The model's spur sweep now fails on a trim at its end, as it does on G at an end or G
unsettled. With the preset taken per ratio from the corner's DTC line (`preset_gain=
"measured"`, as a one-shot DTC measurement before the LMS would set it), every fraction
converged, and the worst trimmed spur read −50.4 dBc at ss, −56.6 dBc at tt and −60.3 dBc
at ff, with G within 0.24 % of the best fit. The logic needs that one-shot measurement, or
an offset loop that waits for G to settle and a gain walk that reaches ×1.8 from the
preset, before calibration can pass at ss and ff.

The logic now takes the second way: the geared gain loop and the slowed offset loop in `logic-calibration-far-preset.md`. With `pll_model.LOGIC_CALIBRATION` the trimmed sweep from 1741 converges on every fraction of the ss and ff sets.
