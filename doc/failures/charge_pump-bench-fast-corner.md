# Pump testbench stalled at the fast corner

At ff the charge_pump testbench never reached its transient. In the DC sweep with up on, the
point at 1.30 V failed source stepping, and ngspice fell back to a transient operating point.
That fallback ramps every source to its value at time zero, so the held level sat at the start
of its PWL (0.473 of vdd, 0.894 V) and the sweep recorded 0.894 V and 569.5 µA as its 1.30 V
point. The operating point of the `.noise` run that followed failed the same way, hit a
singular matrix on the buffer amplifier's mirror node, overflowed in a resistor model and ran
for over ten minutes.

The pump was not at fault. A deck with only the static pump, its bias and its drivers solved
the 1.30 V point at ff in a few seconds, at 563.9 µA. The full deck also solves the detector,
the second pump, the loop filter and their bias at every DC point and in every `.noise`
operating point, although none of them bears on the static pump, and source stepping of the
whole deck failed.

The detector, the dynamic pump and the filter now take their supply and enable from a
parameter, which the control block sets to zero for the DC sweeps and `.noise` and back to vdd
for the transient. The static bias has its own enable. Gmin stepping is skipped again after
every `reset`, because the reset reloads the options. The testbench then ran to its end at ff
in 8 to 10 minutes beside other runs, with up 569.1 µA and down 569.1 µA at the preset level
and 563.9 µA at 1.30 V (`signoff sim` of the charge_pump bench at ff, schematic). At tt the
currents and trips came out as with the old deck to within 0.01 %.

Note that the `.noise` operating points at ff still fall back to the transient operating point.
The result is correct only because the held source starts its PWL at its DC value, so keep the
two equal. If you add a DC point, check that the held level printed in the sweep file is the
one you asked for, which the post script does for the four window levels.
