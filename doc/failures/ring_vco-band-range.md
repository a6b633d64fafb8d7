# Plate bank too narrow for the corner spread

With a binary plate bank alone, the step between the fastest bands reaches 6 % before the bank
spans 1.9:1. The ring's frequency at a fixed code moves by a factor of about 1.75 from ss to ff,
because iring follows the res_high_po corner and the plates follow the MIM corner. Together with
the 12 % that each band tunes, the bank has to span about 2.1:1 for 0.80 to 1.00 GHz to be
reached at both corners.

Each band bit now switches a plate group and a share of the ring current together. The feed
has 22 base units and the bits add 1, 2, 4 and 8 units. The current steps are largest at the low
codes and the plate steps at the high codes, so the steps stay between 4.5 and 6 % over the
corners. Note that the plate part of the step grows at ss, where the MIM capacitance is high.
