# Logic bench: a settled loop reached exactly zero error

The integer-ratio cases (N = 20 with a sampler offset of ±20 ps) stopped with a division by
zero inside the loop model. With a constant DTC code and a linear pump, the model's loop
settles to a phase error of exactly zero in floating point, and the model divides the pump
charge by that error.

The bench now saves the model's state before each edge and, if the edge fails this way, reruns
it with the reference moved by 0.1 fs, which changes no decision. The bench counts such edges
and prints them as zero_error_edges. The model itself should take the pump's small-signal
current at zero error instead.
