# Loop: ring frequency after the start of a loop deck

A loop deck starts from an operating point in which the ring is held still. The first loop
decks held the bias and regulator at the state of the tuning deck's one operating point
(band 0, 0.85 V) and let the core find the rest. In the whole core at tt (band 8, vctrl
0.763 V, schematic) the ring's period then rose from 721 ps to 1121 ps over the first 25 ns,
so the bench's one vctrl correction was taken from a ring that was still slowing.

The held bias state was not the cause. An operating point of the tuning deck at band 8 and
0.763 V moved iring by only 4 mV from the band-0 state, and the drift stayed as it was. The
cause is the ring's supply node (`ring_supply`), which the current feed sets. With the ring
held still the stages draw little current, so the operating point leaves the node at 1.364 V.
Running, it averages 1.043 V, and the feed lets it down over tens of nanoseconds.

The bench now runs the tuning deck at the loop's own band and preset for 60 ns and averages
every bias, regulator and ring feed node over whole ring periods after 35 ns. The loop deck's
operating point holds those running levels. The ring's first period is then 1084 ps against
the target's 1096 ps (tt, hold run, schematic), and from there the period follows vctrl.

A second start effect remains. div rises about 0.1 ns into the run and sets the detector's
dn, and the opening reference edge clears it only when ref_dly arrives about 2 ns later. In
that time the pump pulls vctrl down by about 0.25 V, and the filter's zero lets it back over
about 30 ns (tt, hold run, schematic). The probe run and the opening edge keep the loop from
slipping, but the step runs start with that charge still in the filter.
