# Sampler offset under mismatch

The bang-bang sampler's offset is the skew of div against ref_dly, taken at the sampler's pins,
at which its early output changes state with the trim at the middle code (32). A positive
offset means that ref_dly must lead div by that much before early reads high.

The sampler_offset testbench shares its drivers, loads, detector flops, capture flop and
balance search with the bang_bang testbench, and runs the search at code 32 alone. It bisects
the skew from -100 to 100 ps in 11 probes and prints `offset_ps`. Its post script fails the
run when the probes do not bracket the balance, so a failed sample prints no figure.

## Running

You can repeat these runs with `make sampler-offset`. For each row of the results table it runs
`signoff sim signoff/txclk.toml sampler_offset --corner CORNER --samples N -j 3`, which keeps
three simulations running at once, and then `doc/sampler_offset.py`, which wrote this page.
Sample N runs with the same seed in every run.
The 10-sample run at tt therefore repeats the first 10 samples of the 30-sample run.

These runs were made on commit 95dd34a.
Every figure comes from the schematic netlist.

## Results

Sigma is the sample standard deviation (n - 1) of the printed figures. A sample's time runs
from the writing of its deck to the end of its post script, with three samples running at
once, and is given as the median with the longest in parentheses.

| Corner | Samples | Printed | Mean (ps) | Sigma (ps) | Least (ps) | Greatest (ps) | Time (s) |
|---|---|---|---|---|---|---|---|
| tt | 10 | 10 | -2.759 | 4.661 | -9.848 | 5.486 | 4.0 (4.1) |
| tt | 30 | 30 | -2.616 | 5.602 | -15.208 | 5.486 | 4.0 (4.3) |
| ss | 30 | 30 | -3.892 | 8.445 | -22.235 | 7.994 | 4.1 (4.8) |
| ff | 30 | 30 | -1.745 | 3.782 | -10.460 | 3.938 | 5.2 (7.4) |

## Samples

Offsets in ps, by sample and by run (corner and samples).

| Sample | Seed | tt (10) | tt (30) | ss (30) | ff (30) |
|---|---|---|---|---|---|
| 1 | 1 | 1.622 | 1.622 | 2.173 | 1.044 |
| 2 | 2 | 1.222 | 1.222 | 2.051 | 0.696 |
| 3 | 3 | -2.470 | -2.470 | -3.919 | -1.540 |
| 4 | 4 | -3.466 | -3.466 | -5.263 | -2.193 |
| 5 | 5 | -4.733 | -4.733 | -7.035 | -3.222 |
| 6 | 6 | 5.486 | 5.486 | 7.994 | 3.938 |
| 7 | 7 | -8.329 | -8.329 | -12.495 | -5.708 |
| 8 | 8 | -1.880 | -1.880 | -2.006 | -1.460 |
| 9 | 9 | -5.199 | -5.199 | -8.118 | -3.322 |
| 10 | 10 | -9.848 | -9.848 | -14.950 | -6.661 |
| 11 | 11 |  | 0.600 | 1.006 | 0.493 |
| 12 | 12 |  | -13.409 | -20.283 | -8.991 |
| 13 | 13 |  | -9.926 | -14.501 | -6.724 |
| 14 | 14 |  | 3.369 | 5.064 | 2.232 |
| 15 | 15 |  | 3.195 | 4.791 | 2.122 |
| 16 | 16 |  | 4.656 | 7.013 | 2.812 |
| 17 | 17 |  | 1.790 | 2.465 | 1.314 |
| 18 | 18 |  | 3.767 | 5.984 | 2.759 |
| 19 | 19 |  | -15.208 | -22.235 | -10.460 |
| 20 | 20 |  | -7.786 | -11.333 | -5.414 |
| 21 | 21 |  | 2.368 | 3.915 | 1.715 |
| 22 | 22 |  | -8.312 | -12.819 | -5.418 |
| 23 | 23 |  | -8.529 | -13.895 | -5.364 |
| 24 | 24 |  | -7.276 | -11.109 | -4.875 |
| 25 | 25 |  | 1.739 | 2.558 | 1.029 |
| 26 | 26 |  | -0.866 | -0.817 | -0.744 |
| 27 | 27 |  | 0.161 | 0.847 | 0.006 |
| 28 | 28 |  | -1.682 | -2.439 | -0.935 |
| 29 | 29 |  | 1.866 | 2.785 | 1.302 |
| 30 | 30 |  | -1.390 | -2.195 | -0.783 |
