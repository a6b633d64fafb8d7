# Regulator output noise above 10 nV/√Hz

The first regulator had 44 nV/√Hz at 0.5 MHz. The largest sources were the flicker and thermal noise of the small NMOS mirrors after the input pair, the integrator's amplifier and its output device, and a replica node coupled into the integrator through its capacitor. These changes brought it down:

- a wider input pair at 160 µA in weak inversion, so every later source is divided by a larger transconductance
- mirrors 128 µm wide with 1.2 kΩ degeneration
- the integrator capacitor returned to vss and tied to the replica only during start-up
- a larger integrator device and a 36 pF capacitor

The worst value from 0.5 to 10 MHz is now 14.3 nV/√Hz at tt, 15.5 at ss, 13.8 at ff, 12.2 at the ss corner at -40 C and 18.7 at the ff corner at 125 C and 1.71 V, always at 0.5 MHz. At 3 MHz it is 7.3 to 12 nV/√Hz. This misses the 10 nV/√Hz target, and the misses stand open.

The remaining noise is spread over the four NMOS mirrors, the input pair, the integrator device and the pass diode. More degeneration would need headroom that the hot ff crossing does not have. Doubling the pair current would lower the noise by about 30 % for another 0.2 mA. If you try it, halve the pass mirror ratio as well, or the unity gain doubles and meets the pass gate pole.

Those figures came from the first loop's scratch benches with a heavy load on vreg. The regulator bench now measures the noise with the real bias and a ring load: 11.9, 14.3 and 10.7 nV/√Hz worst from 0.5 to 10 MHz at tt, ss and ff. The later attempt at twice the pair current is in `regulator-noise-pair-current.md`.
