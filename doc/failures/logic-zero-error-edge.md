# Logic bench: the model divided by a zero phase error

In the first whole run of the logic bench, the two integer-ratio cases (N = 20 with a sampler
offset of ±20 ps) stopped with a division by zero inside the loop model. The model divided the
pump charge by the detected error to get the pump current, and at that edge the error was
exactly zero in floating point. That run still closed the loop on the many-period error
described in the note on loop-close pairing.

The loop model now takes the pump's small-signal current for an error below 1e-18 s, so the
bench calls it directly again. A case that stops inside the model is reported as a case that
could not run, never as a pass.
