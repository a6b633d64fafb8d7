# DTC steps at the major code transitions

With the quiet sharpener supply, the discharge stop and the scaled transmission-gate
keepers, the largest step between adjacent codes grew against the LSB. All figures are from
the dtc bench on the schematic.

| Design | Corner | largest_step_ps | lsb_ps | Step in LSB |
|---|---|---|---|---|
| with the ramp clamp and minimum NMOS keepers | tt | 3.350 | 2.5313 | 1.32 |
| with the ramp clamp and minimum NMOS keepers | ss | 4.850 | 3.7455 | 1.29 |
| present | tt | 3.780 | 2.2686 | 1.67 |
| present | ss | 5.270 | 3.5710 | 1.48 |
| present | ff | 2.780 | 1.4691 | 1.89 |

At ss the steps grow with the bit: 3.0 ps from code 0 to 1, 4.1 ps from 3 to 4, 5.0 ps
from 15 to 16 and 5.3 ps from 511 to 512. Each bit's off-state load is its plate's own
capacitance (switch junction, keeper junctions and wire), and the keepers are not scaled
in the same ratio as the capacitors (0.42 µm for bits 0 to 4, then about 0.04 µm a unit), so
the bits' weights are no longer binary. The cause has not been confirmed by a run with
binary keepers.

The model fits a weight for every bit, so the loop sees these steps as they are. If you
want the old figure back, try keepers whose junction per unit capacitor is equal for every
bit, and check the history shift at the same time.

The note on bit weights confirms the cause and gives the fix: plate devices per unit
capacitor and stiffer bit drivers. The largest step is now 2.700, 4.480 and 1.810 ps at tt,
ss and ff, against LSBs of 2.4106, 3.8740 and 1.5214 ps.
