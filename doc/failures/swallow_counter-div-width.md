# div pulse too wide for the DTC code load

The accumulator loads the next DTC code on the falling edge of div, and the DTC bank may switch only while its node rests low. That window runs from about 1.5 ns after ref_dly rises to about 1.3 ns before ref falls. The first counter held div high for one prescaler cycle, which is 4 or 5 vco periods (6.25 ns at 0.8 GHz). In lock div rises with ref_dly, up to 4.8 ns after ref at ss, so the code landed after ref had fallen.

div now stays high for exactly two vco periods. The retiming flop still sets the rising edge, two kit flops clocked from vco delay its output by two periods, and an `and2b` gate ends the pulse when the delayed copy rises. The code then lands inside the window at every corner. The gate makes the rising edge about 35 ps later at tt and 80 ps later at ss, still a fixed delay after the vco edge for every S.

If you change the retiming flop, check that its clock-to-output plus the first delay flop's setup fits in one vco period at the top input frequency. Otherwise the delay flop samples a period late and div stays high for three periods.
