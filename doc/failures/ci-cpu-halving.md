# CI's CPU: not halved

The bench repairs aimed at half the CPU that `.ci/run` spent on d1964e9's content, measured on
one machine. The machine here is a virtual one whose speed drifts by up to a quarter over an
hour, so every comparison below was made with both trees running at the same time. Side by side,
the clean-clone run of 7d9e2c5 spent 55.3 CPU minutes against 67.9 for
d1964e9 (0.81 of it). Most of the saving is in the planted faults and the logic bench. The
benches that the specification's rows read spend 0.87 of what they did.

## Where the CPU goes

Each block deck already runs at the step limit that holds its figure, so a deck's CPU follows
its simulated time. Three things set a floor well above half:

- The loop bench's transistor runs are the specification's own: two runs of ten reference cycles
  on transistors and the 1.6 µs settling run, about 150 CPU s a corner of the bench's 240 to 310.
- Benches share no results, so the ring, pump, comparator, DTC and sampler decks run again in the
  model bench, the spur bench, each of the spur bench's five mismatch samples and the loop bench,
  at every corner.
- The dtc bench runs nine times: at three corners in each configuration and under the
  dtc_msb_open fault.

## Attempts

1. Measure less in every bench, keeping every figure. The logic bench runs its cases in two
   Verilator simulators instead of one Icarus process a case (0.55 of its CPU). The filter_short
   fault is caught by the 1 s bias_noise bench instead of the model bench at three corners. The
   block and noise decks save only the vectors they write, the spur sweep's loop model runs a
   fifth faster with the same results to the last bit, and a mismatch sample leaves out the
   untrimmed sweep that its row does not read (0.95 of the model bench, 0.90 of the spur bench).
   The loop bench dropped its staircase deck and one tuning deck, which paid for the settled
   start (1.00 of its CPU). The sampler offset bench's dwell was shortened (0.83). Result: the
   figures above, with no figure moved by a cut.
2. A faster linear solver. KLU gave no speedup on the block decks that were tried. On the
   loop bench's transistor decks it refuses the start's `.ic` lines ("KLU mode cannot create a
   new element"), so those decks cannot use it (the tt step deck of d1964e9's loop bench).
3. Shorter runs that feed the same rows, each measured and not kept because it moved a figure:
   the settling run at 1.2 µs instead of 1.6 µs (17 CPU s a corner less, but phase_error_ps went
   from 12.6 to 6.2 ps at tt, because the last 20 cycles are read earlier on the filter's tail);
   the model bench with a short DTC deck and no INL (15 to 18 CPU s a corner less, but the cold
   start moved lms_time_us from 8.76 to 8.36 µs at tt and lock_time_us from 76.7 to 74.1 µs at
   ff, on d1964e9's parameters); the spur samples with the corner's own ring, pump, filter and
   window around each sample's DTC and sampler (which also needs results shared between runs,
   and moved the samples' spurs by −2.24 to +1.62 dB).

The halving is therefore listed in `signoff/pending` as ci_cpu_half with these figures. The run
stays far inside CI's time: alone on this machine it took 424 s and 43.3 CPU minutes, which a
2-core machine would need about 22 minutes for.
