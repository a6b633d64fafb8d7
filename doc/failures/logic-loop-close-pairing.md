# Logic bench: loop closed on a phase error many periods long

The first cold start at the ss parameter set and N = 20 ended in cal_fail with cause "band",
although band 15 locks at 0.955 V there. During the band search the pump is off and the ring
runs away from the reference, and the loop model keeps pairing divider edge k with reference
edge k. When the preset was released, the model's detector saw an error of several
microseconds, pumped vctrl to the rail, and never recovered.

The detector in silicon only compares the nearest edges, so the error it sees as the loop
closes is less than one reference period. The bench now moves the model's reference grid by
whole periods at that moment, so that the first error lies within half a period of zero and
the grid stays on ref_clk. The logic was not changed.
