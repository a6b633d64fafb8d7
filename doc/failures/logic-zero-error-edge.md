# Logic bench: the model divided by a zero phase error

In the first whole run of the logic bench, the two integer-ratio cases (N = 20 with a sampler
offset of ±20 ps) stopped with a division by zero inside the loop model. The model divides the
pump charge by the detected error to get the pump current, and at that edge the error was
exactly zero in floating point. That run still closed the loop on the many-period error
described in the note on loop-close pairing.

The bench now saves the model's state before each edge and, if the edge fails this way, reruns
it with the reference moved by 0.1 fs, which changes no decision. It counts such edges and
prints them as zero_error_edges. No edge needed it in the run after the pairing fix. The model
itself should take the pump's small-signal current at zero error instead.
