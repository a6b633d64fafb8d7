# DTC curve bowed by the sharpener

The first DTC had a single inverter after the ramp and showed an INL of 43 ps at tt, a
smooth bow with its peak near code 300. The ramp itself was linear within 1 ps. The bow
came from the sharpener, whose delay after the ramp crosses its threshold depends on the
ramp's slope. A slow ramp lets the inverter follow its static transfer curve, while a fast
ramp outruns it, so the extra delay grows roughly with the square root of the load.

Three changes bring it to about 4 ps at tt, ss and ff:

- The sharpener has three stages, and the first one drives only a minimum gate.
- The first stage is wide (20 µm each side) and uses an lvt NMOS. Its threshold sits near
  0.7 V, where its PMOS has a large overdrive.
- A fixed load of 256 unit capacitors slows the ramp at code 0, so the fastest ramp stays
  in the range where the sharpener's delay is nearly linear in the load.

A larger second stage made the bow worse, because it loads the first one. If you resize
the sharpener, check the INL at ss and at ss with -40 °C, where the bow is largest.

The first stage has since moved to a filtered supply near 0.25 V below vdd, with a
regular-threshold NMOS of 10 µm, to cut the DTC's supply sensitivity (see the note on
ripple jitter). The dtc bench gives an INL of 5.236 ps at tt with it.

The fixed load is now 64 units, because the keepers, sized per unit capacitor since the bits
were made binary, load the ramp at code 0 as well. The dtc bench gives an INL of 4.522 ps at
tt, 3.007 ps at ss and 3.939 ps at ff.
