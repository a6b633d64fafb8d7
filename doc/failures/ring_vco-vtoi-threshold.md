# V-to-I below threshold at the bottom of the window

A standard NMOS with its source degenerated to gnd_filter carries 0.1 to 2 uA at vctrl = 0.47 V
across the corners, because its threshold is 0.6 to 0.75 V. The V-to-I gain there was close to
zero, so the relative gain could not hold near 0.47 V.

The V-to-I device is now a native `nfet_03v3_nvt`, whose gate-source voltage is 0.02 to 0.26 V.
Its drain must then stay above vctrl, which a diode at vreg cannot give, so you read its current
with a low-threshold PMOS diode at vdd and fold it down to the reference diode. At ss and -40 C
that diode sits about 0.65 V below vdd, the native device leaves saturation near the top of the
window, and the relative gain at 1.23 V falls to 0.085 /V (schematic simulation, vco bench, ss
process at -40 C and 1.71 V). That crossing is not mended yet.
