# V-to-I below threshold at the bottom of the window

A standard NMOS with its source degenerated to gnd_filter carries 0.1 to 2 uA at vctrl = 0.47 V
across the corners, because its threshold is 0.6 to 0.75 V. The V-to-I gain there was close to
zero, so the relative gain could not hold near 0.47 V.

The V-to-I device is now a native `nfet_03v3_nvt`, whose gate-source voltage is 0.02 to 0.26 V.
Its drain must then stay above vctrl, which a diode at vreg cannot give, so you read its current
with a low-threshold PMOS diode at vdd and fold it down to the reference diode.

## Drain room at 1.71 V

With a 40/2 um sense diode the diode sat about 0.64 V below vdd at 16 uA. At 1.71 V and
vctrl = 1.23 V the native kept only 0.108 V of drain-source voltage against a saturation
voltage of 0.133 V (Review of the first loop, case L4), so its current, and the relative gain
near the top of the window, fell with vdd. At ss and -40 C the relative gain at 1.23 V fell
to 0.085 /V.

The sense diode and its copy are now 80/1.5 um. They run near weak inversion and drop less,
which keeps the native in saturation at 1.71 V and 1.23 V. Run the pushing bench at the top of
the comparator window to see it. A 160/2 um pair gave more drain room but four times the gate
area, and the V-to-I node then settled too slowly (see the note on the sense mirror's
settling). An 80/1 um pair settled fast, but its copy's channel-length modulation compressed
the V-to-I current towards the top of the window and widened the spread of the relative gain.

When you change the sense mirror, read the native's drain-source and saturation voltages at the
lowest vdd and the top of the window, not only at 1.8 V.
