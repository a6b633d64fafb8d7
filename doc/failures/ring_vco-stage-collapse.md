# Starved stages that stopped swinging

The first ring starved each stage with its own PMOS and NMOS current source, all running from
vreg. With the heavy band loads the ring fell into a small sinusoidal swing, about 0.5 V around
mid-rail, and its frequency went down when vctrl went up. A DC sweep of one stage showed why.
At 1.4 V the standard NMOS (threshold near 0.7 V) and the low-threshold PMOS (near 0.45 V) are
both almost off at mid-rail, so the switches, not the starving sources, set the current, and a
larger current only raised the swing.

You avoid it by feeding the three stages from one shared supply node through a PMOS current
source, as `circuits/ring_vco.spice` now does. The inverters then see the whole node voltage,
the node settles near 1.05 V where the ring draws the fed current, and the frequency follows
the current.
