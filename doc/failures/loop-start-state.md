# Loop: detector and divider start state

The loop decks start from an operating point in which the kit flops can sit anywhere. In
the first runs div left the operating point at mid-rail and rose 0.1 ns into the run, which
set the detector's dn. With no reference edge to answer it, the pump pulled vctrl from
0.91 V to 0.05 V within 10 ns and the loop slipped cycles.

The deck now holds the detector's reset low and div high at the operating point, so the
detector starts clear and div cannot start with a rising edge. A quiet run then finds the
divider's first clean edge. If dn is still set at 3 ns, an opening reference edge answers it
at once and the quiet run is repeated with that edge.

The transistor runs now start from an operating point that leaves out the ring and the
prescaler (see the note on the whole core's operating point), and the kit cells' inner nodes
are carried into the run. At the lock setup div then held its high level for two ring periods
and the detector stayed clear. At the power setup (N = 20, tt, schematic) it did not: div fell
9 ps into the run and rose again at 0.36 ns, because the retiming flop's state in the operating
point did not hold div high, and dn rose at 0.78 ns. The operating point now holds the
retiming chain as it stands just after a div edge (retimed high, delayed1 and delayed2 low),
so that div's high level is one the counter holds itself.

The step run's check of the correction's sign read vctrl at the divider's edges 1 and 10.
In the first step run from the clean start (tt, schematic) C1 rose by 2.7 mV over the ten
cycles while vctrl ended 1.4 mV below its level before edge 1. The level before edge 1 still
held 4.2 mV of kick through R from the pulse at edge 0, and edge 10 came during the overshoot,
where dn pulses pull vctrl below C1. The check now reads C1 (the filter's zero node), which is
the loop's integral.
