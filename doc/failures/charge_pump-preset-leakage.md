# Preset switch leakage into vctrl

The preset pass gate was a plain transmission gate with a low-threshold PMOS, because a
standard PMOS does not conduct at 0.85 V from a 1.71 V supply. With preset low, the divider
is off and its tap rises to vdd, so the off PMOS saw the whole vdd to vctrl voltage. At ff and
125 °C it leaked 3.4 µA into the filter, a static phase error of about 140 ps.

The pass is now a T-switch. While preset is low its middle node is held at the buffer level,
so the inner switch sees only the buffer's offset of a few millivolts. The leakage fell below
10 nA at every corner. Keep the hold switch if you rework the preset path.

The wider pass devices added later leaked again into the buffer node, and the buffer offset at
ff and 125 °C grew from 36 to 52 mV. The divider is now switched at its top, so its tap rests
at ground while preset is low and the outer low-threshold PMOS is reverse biased. The offset
fell to 20 mV.
