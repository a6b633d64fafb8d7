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

## Refused start at ff on the ring of 05c2aa0

On the ring of 05c2aa0 (1.16 µm band plates, 1 µm fixed plates, a base of 23.8 units) and the
DTC with binary bits, the loop runs on band 2 at ff. There the bench of ceab439 refused its
start, while tt and ss passed:

```
loop: running_lock_kick: sense supply moved -0.068 mV (settling 67 ns), off plates raised plate2_1 263 mV, plate3_1 262 mV
loop: running_lock: ring at 0.912902 GHz, drifting +157.5 ppm per 100 ns
```

The ring was not drifting. The running decks ran at the tuning decks' largest step of 40 ps,
and at ff that step lets the ring's frequency wander by about 100 ppm between 50 ns windows.
The fit read that wander as drift. The failed run's settled deck (band 2, vctrl 0.8974 V) was
run again for 500 ns at several largest steps, and the fit was applied at stops every 50 ns
from 110 to 460 ns:

| Largest step | Ring from 100 to 500 ns (GHz) | Spread of the 50 ns windows (ppm) | Fitted drift (ppm per 100 ns) | CPU (s) |
|---|---|---|---|---|
| 40 ps | 0.912748 | 110 | −113 to +75 | 23.4 |
| 30 ps | 0.913066 | 53 | −11 to +19 | 21.7 |
| 25 ps | 0.913210 | 17 | −6 to +12 | 23.3 |
| 20 ps | 0.913333 | 23 | −3 to +8 | 27.3 |
| 10 ps | 0.913462 | 10 | −4 to +9 | 43.6 |

No node of the start was still moving. Band 2 leaves only bit 1's plates off, and stage 1 has
none, so plate2_1 and plate3_1 are the only off plates and both were raised. Over the 500 ns
at 40 ps their lowest swings held at −0.1178 and −0.1142 V within 0.1 mV, vreg moved by
0.08 mV and the sense supply by 0.01 mV. Both plates started 100 mV above or below the raised
level also held within 0.1 mV over 300 ns at 25 ps, with the fit reading at most 12 ppm per
100 ns. The plates' level moves the ring by 1.3 ppm per mV there, so the −0.11 V target needs
no value of its own at ff.

### Fix

The settled run and the vctrl-corrected run now take the transistor decks' largest step of 25 ps
(`CORE_STEP`). The tuning decks keep 40 ps, since the vctrl correction takes out what they miss.
The bound of 50 ppm per 100 ns and the fit are unchanged. The settled ring now also runs where the
transistor decks that start from it run. The corrected running ring and the corrected hold run of
the whole core differed by 617 ppm at tt and 1025 ppm at ss before, and they differ by 36, 38 and
62 ppm at tt, ss and ff after. The two running decks cost about 3 s more CPU a corner.

### Figures

Loop bench, schematic, `signoff sim signoff/txclk.toml loop --corner C --samples 0 -j 1`, one
corner at a time. Before is ceab439. After is 238f250, run twice with the same figures (the first
run was of its working tree before the commit, which differed in a docstring only). CPU is user and
system seconds of the whole command, for each run. The rows model_phase_step, model_frequency_step,
lock_phase and lock_frequency are met at every corner after, and power at tt.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band | 8 | 8 | 13 | 13 | 2 | 2 |
| start_drift_ppm_per_100ns | −2.154 | −2.318 | −2.889 | −4.584 | +157.5, refused | −2.973 |
| phase_step_error_pct | 2.127 | 1.431 | 4.768 | 3.354 | not run | 3.323 |
| frequency_step_error_pct | 1.675 | 1.117 | 3.659 | 2.512 | not run | 2.527 |
| settling_step_error_pct | 8.568 | 8.460 | 3.159 | 3.388 | not run | 8.644 |
| phase_error_ps | 9.904 | 10.04 | 13.72 | 14.70 | not run | 10.99 |
| frequency_error_ppm | 13.72 | 11.825 | 6.621 | 8.535 | not run | 13.18 |
| power_mw | 4.974 | 4.974 | | | | |
| preset_frequency_error_ppm | 1506 | 1503 | 1995 | 1995 | not run | 962.6 |
| start_frequency_error_ppm | −17.71 | −44.29 | −34.18 | −70.88 | not run | −6.936 |
| start_charge_fc | −4.822 | −4.540 | −6.037 | −5.608 | not run | −14.77 |
| CPU (s) | 259.6 | 251.8, 276.7 | 199.5 | 206.3, 217.7 | 39.1 | 241.3, 254.9 |
