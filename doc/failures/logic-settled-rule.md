# Logic: gain judged settled while still walking

The logic judged G settled when it moved by at most 8 codes in 1024 reference cycles. The
note "Model: gain judged settled while still walking" shows that this rule passes at
N = 18 + 1023/1024 with G still 3.6 % off, because the filtered regressor leaves its deadband
on only a few cycles of each spur period, so G walks slowly however far off it is. Lock and
`calibrated` could then be declared with a spur near −31 dBc.

The rule is now judged on moves of G, not on cycles. From gear 0 on, each window of 64 moves
sets gain_settled when up and down moves differ by at most 8, and clears it otherwise. A
walk, however slow in time, has nearly all of its moves in one direction and fails. In the
logic testbench at the tt parameter set and N = 18 + 1023/1024 from the preset of 1741, lock
came at 328 µs with G at 1661 against a target of 1664 (−0.20 %), and G stayed within
0.26 % over the next 4096 cycles.

With the sampler's trim dither added for the measured corner fits, one window of 64 moves no
longer tells a walk from a settled G. The rule now sums the net moves of the last eight
windows at gear 0, as the note "Gain loop never settled on the measured corner fits"
describes.
