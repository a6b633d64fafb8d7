# Frequency read before the ring had settled

The first tuning bench read the frequency from the 4th to the 12th period after start and
reported 7 % above the settled value. The reference diode and feed were 2 um long, so their
gates held 14 pF, and every step of the ring supply kicked that node through the feed's
gate-drain capacitance. It recovered with a time constant of about 8 ns. The start from a
rail-to-rail initial condition also left the ring supply 0.3 V high.

The reference and feed are now 1 um long with a quarter of the gate area, and the bench starts
the ring nodes near mid-rail, where their static current is close to the running current. The
period then settles to 0.05 % within six periods. If you change these devices, check the period
sequence of one run before you trust the band table.
