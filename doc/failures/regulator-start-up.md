# Regulator took 20 µs to settle after enable

The feed-forward capacitor across the upper divider resistor (20 pF across 250 kΩ) sets a 5 µs time constant between vref and vreg, so vreg first jumped to about vref and then crept up to twice vref. It reached 1 % only 20 µs after enable, long after the sequencer starts the band search. The slow integrator then added its own delay, because its node started at 0 V and a small error moves it slowly.

Two things now happen in a start-up window of about 3 µs after enable, timed by a 1 MΩ and 5 pF delay inside the regulator. A 10 kΩ pair parallels the divider, so the capacitor charges within a fraction of a microsecond. For the first half of the window the integrator node is tied to an 80 µA replica of its device's gate, so it starts near its working point and then integrates the rest. With the bias starting from the same supply ramp, vreg is within 0.5 % of its final value 2 µs after enable at tt, ff and the hot ff crossing. It then overshoots by up to 17 mV and is back within 1 % by 3.8 µs. At the cold ss crossing vreg is within 1 % after 2.4 µs, and at ss after 4.4 µs, where vref_reg itself settles last.

If you change the divider or the integrator capacitor, rerun the combined bias and regulator start-up at every corner. A regulator that starts fast with an ideal reference can still be slow behind the real bias.

The 4.4 µs at ss was measured against a load of about 3 mA, with the pre-charge replica sized for it. The ring draws about 0.18 mA from vreg, and with the replica resized and the window reset on disable (`regulator-re-enable.md`) the regulator bench shows vreg within 1 % 2.50 µs after a first enable at ss and 2.09 µs after a re-enable.
