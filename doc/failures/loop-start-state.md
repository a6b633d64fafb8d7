# Loop: detector and divider start state

The loop decks start from an operating point in which the kit flops can sit anywhere. In
the first runs div left the operating point at mid-rail and rose 0.1 ns into the run, which
set the detector's dn. With no reference edge to answer it, the pump pulled vctrl from
0.91 V to 0.05 V within 10 ns and the loop slipped cycles.

The deck now holds the detector's reset low and div high at the operating point, so the
detector starts clear and div cannot start with a rising edge. A quiet run then finds the
divider's first clean edge. If dn is still set at 3 ns, an opening reference edge answers it
at once and the quiet run is repeated with that edge.
