# Loop: ring frequency after the start of a loop deck

A loop deck starts from an operating point in which the ring is held still, and the ring's
feed and the regulator then settle while the ring runs. In the whole core at tt (band 8,
vctrl 0.768 V, schematic) the ring's period rose from 717 ps to 1181 ps over the first 40 ns
and was still rising when the run ended. At ss (band 13, 0.962 V) it rose from 911 ps to
about 1108 ps over the first 15 ns. The first divider edge comes 17 to 22 ns after the start,
so the loop's first reference cycles fall inside this transient.

The bench measures the free-running ring over the 10 ns before that first divider edge and
corrects vctrl once from the tuning curve's κ. At tt that measurement read +25600 ppm at the
preset and +19600 ppm after the correction, because the ring was still slowing. The step runs
then start with a frequency error that the loop treats as part of its response, so their
comparison with the model carries it as well. The cause of the slow settling in the whole
core, which the tuning deck (60 ns runs measured after 35 ns) does not show to this extent,
is not found yet.

To mend it, let the ring run before the first reference edge: either answer each divider
edge of a longer start with an aligned reference edge, or hold the pump in preset while the
ring settles.
