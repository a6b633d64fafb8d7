# Model: edge with exactly zero error

`Loop.edge` found the pump current of an up pulse as the charge divided by the pulse's width.
A settled loop at an integer ratio can bring the error to exactly zero, and the division
stopped the logic testbench with ZeroDivisionError.

The pulse current is now the small-signal gain `icp_a` when the error is below 1e-18 s,
which is the limit of charge over width for any pump curve that passes through zero.
