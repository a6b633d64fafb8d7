# Window comparator output swing

The first window comparators were single differential stages followed by inverters. The low
comparator's PMOS pair sits at about 0.45 V, so its output cannot rise above the tail node,
about 0.7 V. At ff and 125 °C this stayed below the inverter's threshold and vctrl_low never
asserted. At ss it tripped 37 mV below the threshold.

Each comparator now has a common-source gain stage, sized at twice its mirror device and loaded
by one bias unit, so it switches at balance. The trips now sit within 4 mV (low) and 10 mV
(high) of the divider taps at every corner, and most of that is the delay on a slow ramp.
