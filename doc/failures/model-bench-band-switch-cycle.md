# Ring sweep fit read a cycle across a band switch

The model bench sweeps the bands it needs in one ramp deck and fits each band's tuning curve,
with the ring's lag, as a cubic in the lagged vctrl. A band's cycles were chosen by their
midpoints, so a cycle that began on one band and ended after the next band's bits had switched
could still be counted. With the wider-range ring at tt, the last cycle of band 5 (midpoint 39 ps
before the switch at 250 ns) read 815 MHz against 733 MHz for its neighbours. That one point
raised the fit's rms misfit from 2.6 to 6.4 MHz, past the bench's 0.6 % of the band's mean, and
the bench failed.

The sweep now takes whole cycles only. A cycle counts when both of its edges lie between the
band's start and the next switch (`cycles_between` in `model/blocks.py`, with a known-answer test
in `tests/test_blocks.py`), and the misfit limit is unchanged. On the ring of bc0e5c5 this drops
one cycle in most bands, the misfit of band 5 at tt falls from 2.77 to 2.60 MHz, and the model
bench's figures move by at most 0.017 MHz of bandwidth, 0.006 dB of peaking and 0.02 ps of
jitter (model bench at tt, ss and ff, bc0e5c5's ring with and without the fix). The loop bench
sweeps a single band to the end of its deck, so no switch lies inside its sweep.
