# Loop: one correction of the start frequency

A transistor run that starts more than 150 ppm off its target gets one vctrl correction from
κ before the step runs or the power run. The first version moved only vctrl and the filter's
zero node in the start state. The ring's feed and V-to-I nodes still held their levels at the
preset, and they follow vctrl over tens of nanoseconds, so the hold run read the ring before
it had moved. At the power setup (N = 20, band 10, tt, schematic) the preset read +9153 ppm,
κ asked for 94 mV less, and the corrected hold read +3747 ppm, 59 % of the way.

A corrected start now takes its ring, feed and supply from a tuning run at the corrected vctrl
and solves the core's operating point again there.

That second operating point left the swallow counter one prescaler cycle from its edge at ss:
div rose within 3 ns, set dn, and the start fell back on an opening reference edge, whose
pump pulse lasts until ref_dly arrives about 2 ns later. A corrected start now keeps the
counter's nodes from the first start, which began clean, and takes everything else from the
new point. A start at ss run this way (band 14, schematic) read -810 ppm after the preset and
+301 ppm after the correction, with the detector clear and no opening edge. The step runs
have not been run from it yet.

The whole core's ring at the power setup ran 0.92 % above the tuning deck's ring at the same
band and vctrl, while at the lock setup (band 8) the two agreed within 41 ppm (tt,
schematic). The tuning deck ties the prescaler's mode input low, while in the core the swallow counter
drives it, and its pattern differs between N = 18.25 and N = 20. The cause has not been
checked.

In that fallback the first clean divider edge came at about 3.8 ns, just past the floor that
the bench then set (the opening edge plus the DTC's offset plus 1 ns). Edge 0's own reference
edge would have fallen before the opening edge had fallen again, so it was left out, and the
opening edge's ref_dly was read as edge 0. The step run at ss then printed 1898 ps at edge 0
and a built step of 1896, 1659, 1093 and 553 ps, one reference cycle out of step. After an
opening edge the first clean divider edge must now lie past the opening edge plus 0.6 of a
reference period plus the DTC's longest delay, and the hold run is one reference period
longer. This change has not been run yet either.
