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

With the gated outputs and the single-strength coincidence NOR, the overlap was still 216, 265
and 180 ps at tt, ss and ff (pfd testbench, schematic), over the budget at ss. The overlap
spreads by a factor of about 1.5 from ff to ss, which leaves only a few picoseconds either side
of a 150 to 250 ps window. The NOR is now double strength and each gating NAND takes the flop
output on its lower NMOS, which gives 187, 238 and 155 ps. Budget the rest of the window
against the fast corner, because wiring load from a layout lengthens the overlap.

Weaker gating NANDs flatten the spread, because their slower fall on the flop edge grows at ss
as much as the reset path does. A set with half-strength NANDs held the overlap between 178 and
197 ps at all three corners, but its slow edges raised the output width difference at ±1 to
±20 ps to about 1.8 times the input error at tt, against about 1.2 times before. Shorter
overlaps raise it too. The chosen set gives a width gain near zero of 1.52, 1.28 and 1.21 at
tt, ss and ff, against 1.44, 1.25 and 1.13 before, so rerun the charge_pump testbench's gain
near zero whenever you resize this path.
