# Bias amplifier offset moved vref_reg by 3 %

With one amplifier stage driving the mirror gate directly, vref_reg came out at 0.677 V at the ff corner with 125 C and 1.71 V, and at 0.681 V at the ss corner with -40 C. The amplifier's output is the mirror gate, which sits between 0.43 and 0.9 V depending on the corner, while its diode-side drain sits at the NMOS load's gate voltage. The difference of up to 0.55 V between the two drains gave a systematic offset of 1 to 4 mV. The core multiplies that offset by R1/R0, about ten, so the bandgap voltage moved by up to 35 mV.

A second stage now drives the mirror gate. It is an NMOS at the loads' current density feeding a PMOS diode, so both drains of the input pair sit at the same voltage and the offset is below 0.2 mV at every corner. The second stage first made the loop unstable, with a phase margin of -33° at a 7 MHz unity gain. The driver now runs at 20 µA, which puts the mirror gate pole near 7 MHz, and a 6 pF MOS capacitor on the first stage output holds the unity gain near 1 MHz. The phase margin is 66 to 74° at the five corners listed in the results.

If you touch the amplifier, rerun the loop gain with the loop broken at the driver gate, not only the start-up transient. The unstable version still settled in the transient after several microseconds of ringing.
