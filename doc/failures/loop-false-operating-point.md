# Loop: false operating point under hsa

The tuning deck (bias, regulator and ring with the loop's loads) solves its operating point at
most bands, but under signoff's start-up file (`ngbehavior=hsa`) the point of some bands lands on
a false solution. At ss the deck at band 12 settled with vref_reg at 0.105 V and vreg at
0.345 V, so the ring did not run, its frequency measurement failed and the bench stopped in
tuning. The loop at ff stopped in tuning in the same way. The whole core's operating point has the same
hazard, and with `bypass=1` it reported a solution in which the bias core carries no current.

Every deck now starts from one full operating point with `uic`. The bench solves the tuning
deck's operating point once, at band 0 and 0.85 V, with node sets on the bias and regulator,
and checks that vreg lies between 0.5 and 1.6 V. Every later tuning deck starts all its nodes
from that point. The loop decks solve the whole core's operating point once for each setup,
with the bias and regulator held at the tuning deck's state, the detector held in reset, div
held high and vctrl at the preset, and every run of that setup starts from it. That operating
point converges without `bypass`, which the loop decks no longer use.

The listing parser stops at the blank line after the node table. It once cut at the
"Reference value" line, which `norefvalue` suppresses, and so read the last operating point
of the deck instead of the first.

If you build another deck that holds the bias, check vreg in its operating point before you
trust the result.
