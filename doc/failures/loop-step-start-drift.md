# Loop: step runs started before the ring had settled

The transistor step runs start from the last point of a running tuning deck. That deck ran
60 ns from the tuning decks' operating point, in which the ring is held still, and three groups
of nodes were still moving at its end (band 14, ss):

| Nodes | How they settle | Left at 60 ns | Effect on the ring |
|---|---|---|---|
| vreg | answers the ring's current in about 170 ns | 0.7 mV low | about 250 ppm per mV |
| off band plates | climb a little on each low swing, for microseconds | swing bottoms 140 to 220 mV low | about 100 ppm per 100 ns even at 600 ns |
| ring's sense supply (1 kOhm, 77 pF) | first order, 91 ns at ss, 78 ns at tt, 67 ns at ff | 2.4 mV low | about 10 ppm per mV |

The ring therefore sped up through each step run while vctrl stood still. In a 600 ns tuning
deck at ss (band 14, 0.6709 V) it sped up by 650 ppm between 100 and 280 ns after the kick.
The model has no such drift, so the ss phase step missed its row (20.62 %). The same deck shows
that a longer deck alone does not help, because the plates keep climbing. The sense supply,
which was first suspected, moves the ring by only 4 ppm when it is started 1 mV high in a
settled deck (ss).

## Fix

The running deck now runs 200 ns from the kick, so that vreg has answered the ring's current.
Each off plate is then raised until its lowest swing sits at -0.11 V, where the plates that
settle first in the same deck sit (-0.09 to -0.11 V at ss). The sense supply and its mirror are
moved to the final level of a first-order fit to the sense supply's prescaler-cycle averages.
The deck then runs on for 110 ns from that state. The bench reads the free-running ring's
drift over those last 100 ns, prints it as `start_drift_ppm_per_100ns`, and refuses a start
whose drift exceeds 50 ppm per 100 ns. That bound moves an edge by at most 10 ps over the ten
cycles of a step run (a thirtieth of the 300 ps step) and the frequency by at most 100 ppm (a
thirty-fourth of the N step). A vctrl correction runs on for 190 ns from the settled state at
the new vctrl, since the ring follows a 22 mV change in about 60 ns and nothing else moves it
by more than 10 ppm.

The drift is fitted as a Hann-weighted quadratic in edge count. The tuning decks' 40 ps step
moves single edges by up to 3 ps in a pattern that repeats every 12 to 28 periods. Two 50 ns
windows with a straight-line fit each read -50 ppm per 100 ns at ff on a ring whose pattern
repeated exactly, and the weighted fit read -14.5 ppm per 100 ns on the same run.

The model is unchanged. It describes a settled loop.

## Figures

Loop bench, schematic, `signoff sim signoff/txclk.toml loop --corner C --samples 0 -j 1`.
Before is d1964e9, whose loop bench eecaf7e keeps unchanged. After is 2ce900b, and 312abb3
gave the same figures.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| phase_step_error_pct | 4.961 | 1.606 | 20.62 | 3.854 | 1.931 | 1.780 |
| frequency_step_error_pct | 3.405 | 1.502 | 18.19 | 3.054 | 1.583 | 1.467 |
| start_drift_ppm_per_100ns | not measured | 3.6 | not measured | 6.1 | not measured | -1.7 |
| preset_frequency_error_ppm | 446 | 1686 | 173 | 2774 | 386 | 869 |

The N-step run shows the same in the whole core. Over its division cycles 0 to 2, before the
step has moved vctrl, the ring at ss ran at 912.534, 912.679 and 912.786 MHz before the fix and
at 912.397, 912.377 and 912.362 MHz after it.

The settled ring runs faster than the tuning points say, because those points are still
measured 35 to 60 ns after the kick with vreg and the plates low. The preset's error at the
start therefore rose, and the vctrl correction takes it out as before.
