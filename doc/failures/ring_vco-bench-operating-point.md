# Ring bench operating points with the pump in the deck

The vco and pushing benches were to read the pump's own window comparators, so the charge pump
was placed in their decks. A DC sweep of the control voltage then needed source stepping at
nearly every point and had not crossed the window after several minutes. Bisection with
operating points, with the ring and regulator unpowered, found the trips in about a minute
(0.4465 and 1.2534 V at tt). The ring runs that followed did not recover, though. With the pump
in the deck, powered or not, the operating point of band 15 at the top of the window failed
source stepping after any earlier run, and ngspice fell back to a transient start that had not
finished after minutes. The same runs without the pump converged at once.

The decks now hold no pump. They read the window at the pump's tap fractions of the supply
(0.248 and 0.694 of vdd) measured in each run, 20 mV inside, and change band and control
voltage with `alter` between runs. The comparators' own offset (4 mV at the top trip at tt)
is therefore not in the figures. Reading the measured trips needs a separate deck for the pump,
for example a command bench that runs the window deck first.

If you add a block to these decks, check the log for "Transient op started" before you trust
the run time.
