# Loop: edge 0 late at ss after the start's code change

At ss the step runs' edge 0 came 839 ps after its aligned place, and the pump's first pulse put
343 fC into the filter beyond its pump curve, so the ss comparison with the model was of a
different stimulus (197 % and 282 %).

The bridge takes div's held-high start level as a rising edge, so the accumulator makes one
update at the start, and the code register loads its result on div's first falling edge. At ss
(band 14, schematic) div fell at 1.6 ns and the code went from 306 to 230 at about 2.0 ns. Bits 8
and 4 turned off there with their plates at 0 V under a ramp resting at vdd, and their keepers
need a few nanoseconds to even the plates out. The divider's first clean edge came at 5.93 ns,
so reference edge 0 rose at 3.25 ns, about 1.2 ns after the code change, and the DTC delayed it
as if those bits were still partly on. At tt the first divider edge came at 22.8 ns and the
plates had long settled.

The cause was the swallow counter's start state. The start's operating point held div and the
retiming chain as just after a div edge but left the Johnson counter free, and at ss it sat one
prescaler cycle from its terminal count. Holding the counter's outputs in the operating point as
well did not help: the kit flops' inner latches kept their own state, and div rose again at
1.5 ns. The bench now reads every counter node, the kit flops' inner nodes among them, in the
first hold run. Where the divider's first edge comes before 15 ns, it takes the counter as it
stood 0.2 ns after that edge and runs the hold again, so that the first clean divider edge is
about a whole division cycle away.

In the loop bench at ss (schematic, start commit's circuits) the counter was taken from 6.12 ns,
the first clean divider edge came at 15.8 ns, and the step runs' built step read 0.94, 303.7,
306.5 and 309.1 ps at edges 0 to 3, with 9.4 fC of start charge beyond the pump curve. The start
read +164 ppm at the preset and +29 ppm after the correction.
