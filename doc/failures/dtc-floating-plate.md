# DTC plates stored a wrong level at ss

With the code changing 6.5 ns after the reference edge, the delay at ss drifted by up to
6 ps depending on what the previous codes had been. At code 1023 the ramp was still at
0.45 V when the code changed, because after the sharpener trips only the 8 µm delay NMOS
discharges about 13 pF, with a time constant near 1.9 ns. Each switch that opened then
stored 0.45 V on its capacitor, its plate went to -0.24 V when the ramp reached ground,
and the plate relaxed over many cycles through the switch and its junction.

A clamp NMOS now pulls the ramp to ground about 0.3 ns after ref_dly rises. It is gated
by the reference as well, so it lets go as soon as the reference falls and the PMOS can
recharge the ramp. A first clamp of 48 µm still left 0.32 V on the ramp at the code change
once the delay at code 1023 had grown to 5.7 ns. The clamp is now 96 µm, the largest bit
drivers are twice as wide so that the MSB gate settles in about 1.1 ns, and the bench
changes the code 7.5 ns after the reference edge. The ramp is then below 1 mV when the
code changes at ss, and repeated codes agree within 0.1 ps.

The PMOS was widened at the same time, from 48 to 72 µm, because at ss the ramp started
0.8 mV short of vdd at code 1023, which is worth about 4 ps.

Keep the clamp if you change the timing of the code register. The bank may only switch
while the ramp rests low, which at ss means from about 1.5 ns after ref_dly rises until
about 1.3 ns before the reference falls.

The clamp has since been removed to save power, and the ramp now rests near 0.4 V. The
keepers, which are now transmission gates scaled with the bit, even out a plate whose
switch opens at that level within the rest, so a plate stores no level of its own. The
rule on when the bank may switch still holds.
