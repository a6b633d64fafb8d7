# DTC and sampler decks at larger step limits

The DTC deck of the model and spur benches (the code changed every reference cycle, 20 ps step
limit, reltol=1e-4) takes about 300 s at tt. Larger limits were tried on the schematic of
d5a8005 and compared with it, code by code.

| Step limit and options | Corner | CPU | INL, worst change at a code | Measured delay, worst change |
|---|---|---|---|---|
| 60 ps | tt | 118 s for 299 s | 1.18 ps | 1.46 ps |
| 60 ps, trtol=1 | tt | 166 s | 0.83 ps | 0.54 ps |
| 100 ps, trtol=1 | tt | 158 s | 0.86 ps | 0.55 ps |
| 100 ps, trtol=1 | ss | 183 s for 199 s | 0.32 ps | 0.47 ps |
| 100 ps, trtol=1 | ff | 179 s for 300 s | 0.59 ps | 0.81 ps |

The LSB held within 0.06 % and the ramp times within 0.1 ps in every run. The two trtol=1 runs
at tt agree with each other within 0.20 ps of INL, so part of the change may be the 20 ps
deck's own error. No finer run was made to tell, and the INL moved by more than 0.5 ps at tt
and ff, so the deck keeps its 20 ps limit.

The sampler deck with a 100 ps limit, for 40 ps, turned its decisions three times across the
coarse sweep at tt, where the arbiter must turn once. It keeps 40 ps, and it takes about 45 s.
