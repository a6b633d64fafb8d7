# Amplifier input range over the control window

The replica amplifier and the buffer follower must work with inputs from 0.40 to 1.30 V at
1.71 V. With standard devices there is a gap: an NMOS pair needs about 0.85 V of common mode,
and a standard PMOS pair, whose source-gate drop is 1.0 to 1.16 V, stops near 0.45 V at ss.

Each amplifier therefore has a complementary input, with an NMOS pair for the upper half and a
low-threshold PMOS pair for the lower half, summed into one output. The NMOS pair's mirror is
also low-threshold, so the pair stays saturated at 1.30 V. The buffer still shows up to 13 mV
of systematic offset at the window ends (20 mV at ff and 125 °C), which you will see as a
small charge-sharing offset at the edges of the window.
