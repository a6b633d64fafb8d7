# Regulator pass device

An NMOS source follower would give the ring a low output impedance and good supply rejection without a large capacitor, so it was tried first. It does not fit under 1.71 V. With its source at 1.40 V and its body at vss, a native nfet_03v3_nvt 10 µm wide passes only 9 µA with 0.1 V of gate drive above the source, so 3 mA would need a gate near 1.6 V and a device over a millimetre wide, and the nfet_01v8_lvt needs even more. The regulator therefore uses a PMOS pass device.

At 1.71 V the PMOS has only 0.31 V across it and works at the edge of saturation. Its output resistance at 3 mA is 500 to 800 Ω at ss, so supply rejection at 10 MHz must come from the 0.93 nF of MOS decoupling and from the pass gate following vdd through its diode. Rejection at 10 MHz is 36 to 43 dB over the corners.

If you shorten the pass device or narrow it, its output resistance falls further, and the rejection at 10 MHz falls with it.
