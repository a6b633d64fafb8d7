# Drift from the floating plates

With its switch off, a band plate's lower node floats. After the start its swing reaches below
vss, the switch junction conducts on each low peak, and the node climbs for several
microseconds. The frequency drifts by 0.1 % over 300 ns with no ripple at all, so the first
pushing bench read 0.11 % at ss from the drift alone.

The pushing bench now fits a straight line to the eight-period averages over the window and
takes the peak-to-peak of what is left, and it prints the drift beside the result. Tying each
plate's lower node to vreg through 1 MOhm of res_xhigh_po removed the drift (0.004 % left), but
the resistor's own capacitance slowed band 9 by 6 % at ss, so it was not kept. If you add such a
hold, retune the feed current and check the band steps again.
