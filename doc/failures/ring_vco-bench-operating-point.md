# Ring bench operating points with the pump and prescaler in the deck

The vco and pushing benches were to read the pump's own window comparators, so the charge pump
was placed in their decks, and the prescaler cell and a serializer flop took the place of the
load capacitors. A DC sweep of the control voltage then needed source stepping at nearly every
point and had not crossed the window after several minutes. Bisection with operating points,
with the ring and regulator unpowered, found the trips in about a minute (0.4465 and 1.2534 V
at tt). The ring runs that followed failed source stepping at band 15, and ngspice fell back to
a transient start that had not finished after minutes.

Two causes were found. With the pump in the deck, band 15 failed after any earlier run, and the
same runs without the pump converged. The prescaler's dynamic flops then stopped even the
first run, until `.ic` put the prescaler and the serializer flop in one of their states; the
first run then converged in 15 s.

The decks now hold no pump. They read the window at the pump's tap fractions of the supply
(0.248 and 0.694 of vdd) measured in each run, 20 mV inside, so the comparators' own offset
(4 mV at the top trip at tt) is not in the figures. Whether the pump still stops the
operating point now that the prescaler starts in a defined state was not checked. Reading the
measured trips otherwise needs a separate deck for the pump, for example a command bench that
runs the window deck first.

If you add a block to these decks, check the log for "Transient op started" before you trust
the run time.
