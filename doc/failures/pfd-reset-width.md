# PFD reset width over the corners

The first detector reset its two kit flops through a NAND, two inverters and an RC of
res_xhigh_po and MIM, and took up and dn straight from the flops. The overlap then
contained the flop's own reset-to-Q time, which is 156 ps at tt and 218 ps at ss, so the
overlap could not stay under 250 ps at ss while staying above 150 ps at ff.

The RC did not help either. The kit's res_xhigh_po model gives the same resistance at 125 °C
as at −40 °C, so its value moves with the resistor corner (+15 % at ss, −15 % at ff) in the
same direction as the gates.

If you change this block, keep the outputs gated by the reset signal itself. Up and dn then
fall when the reset is asserted, before the flops have cleared, and the overlap holds only
the coincidence gate, the reset inverter and the gating NAND.
