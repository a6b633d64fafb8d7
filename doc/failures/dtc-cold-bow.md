# DTC bow at the slow and cold crossing

The DTC met its INL target at ss, tt and ff, but the run at the ss process with 1.71 V and
-40 °C gave an INL of 18 ps. The bow had the same shape as at the other corners. Its first
sharpener stage, then 6 µm and 3 µm wide, was too slow at that crossing, and it alone
contributed 12.6 ps.

Widening the first stage to 20 µm on both sides and raising the fixed load from 192 to
256 units brought the crossing to 9.2 ps, which is still close to the 10 ps target. The
cost is about 0.2 ns more delay at code 0 and about 0.1 mW at tt.

Run the dtc bench at this crossing whenever you touch the sharpener or the fixed load.

The sharpener's first stage has since changed (a regular-threshold 10 µm NMOS on a
filtered supply), and this crossing has not been run again with it.

At this crossing (dtc bench at ss with `--at temp=-40`, schematic) the INL reads 29.425 ps on
commit eecaf7e and 29.811 ps once the bits were made binary, a smooth bow with its peak near
code 448 in both runs. This is far over the 10 ps target and is not fixed.
