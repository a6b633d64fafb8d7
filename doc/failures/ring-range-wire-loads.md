# Ring range at doubled wire loads

The ring's 16 bands each switch a share of the feed current and a group of plates together, and
the comparators' window (0.248 to 0.694 of vdd, read 20 mV inside) sets how far each band tunes.
Band 15 must reach 1.00 GHz at ss and band 0 must reach 0.80 GHz at ff. On estimated wire loads
the ring of eecaf7e reached 1.0142 GHz at ss and 0.7789 GHz at ff, margins of 1.4 % and 2.6 %.
The wire loads had no stated basis, and a drawn ring adds wiring to sixteen bands of plates and
switches. With the six ring wire loads doubled, band 15 at ss reached only 0.9532 GHz.

## Basis of the wire loads

Each load is an assumed length of metal1 times its capacitance to substrate in the kit's nominal
Magic extraction rules (`sky130A.tech`, metal1: 25.78 aF/µm² of area and 40.57 aF/µm of fringe
on each edge). Coupling to neighbouring wires is left out. The basis stands beside each capacitor
in `circuits/ring_vco.spice`.

| Node | Load | Route assumed | Width | Capacitance |
|---|---|---|---|---|
| ring1, ring2, ring3 | 2 fF each | 24 µm from the stage to its plates and tap | 0.14 µm | 85 aF/µm |
| ring_supply | 10 fF | 94 µm along the stages and feed switches | 1 µm | 107 aF/µm |
| iring | 5 fF | 59 µm from the bias to the feed's gates | 0.14 µm | 85 aF/µm |
| vco | 3 fF | 35 µm from the driver to the block's edge | 0.14 µm | 85 aF/µm |

The subcircuit parameter `wire_scale` (default 1) multiplies all six, and the vco bench passes
its own `ring_wire_scale` to it and prints the six values that the netlist holds. You run the
ring at doubled wire loads with

```
signoff sim signoff/txclk.toml vco --corner ss --at ring_wire_scale=2
```

## Fix

Doubling the loads lowers band 15 by about 6 % at ss, so the span from band 0 at ff to band 15
at ss had to grow by at least 5 %. It grows by 7.4 %, and the design review's rule of band steps
of at most 6 % (R5) still holds, because the steps were made even. The base feed grows from 22
to 23.8 units of the bit-0 current (247 to 266.8 µm, its resistor 3.56 to 3.21 µm), every band
plate grows from 1 to 1.16 µm (2.6 to 3.4 fF), and the fixed plate on each ring node shrinks
from 1.2 to 1 µm (3.6 to 2.6 fF). The larger plates raise the plate part of the steps at the
high codes, the stronger base lowers the current part at the low codes, and the smaller fixed
plate raises band 15 more than band 0. The bit units and switches are as before.

Stronger bits alone widened the range but not evenly. Variants run on the vco bench (bc0e5c5
with the ring changed, schematic; bits as a multiple of their old current):

| Variant | Base units | Bits | Fixed plate | Band plates | ss, band 15 at 2× loads (GHz) | ff, band 0 (GHz) | Largest ss step |
|---|---|---|---|---|---|---|---|
| eecaf7e's ring | 22 | 1 | 1.2 µm | 1 µm | 0.9532 | 0.7789 | 5.72 % |
| A | 21.3 | 1.25 | 1.2 µm | 1 µm | 0.9967 | 0.7613 | 6.63 % at 2× |
| C | 21.1 | 1.4 | 1.2 µm | 1 µm | 1.0229 | 0.7554 | 7.22 % at 2× |
| F | 19.4 | 1.18 | none | 1 µm | 1.1092 | 0.7710 | 7.10 % at 2× |
| 41e8d48 | 20.5 | 1.3 | 1 µm | 1 µm | 1.0318 | 0.7550 | 7.21 % |
| P1 | 24.2 | 1.15 | 1 µm | 1.15 µm | 1.0518 | 0.7878 | 6.33 % |
| P3 | 23.3 | 1.05 | 1 µm | 1.2 µm | 1.0187 | 0.7439 | 6.32 % |
| P4 | 23.8 | 1.02 | 1 µm | 1.17 µm | 1.0188 | 0.7678 | 6.07 % |
| db33b59 | 23.8 | 1 | 1 µm | 1.16 µm | 1.0145 | 0.7718 | 5.98 % |

The stronger bits also lower the ring's relative gain in the top bands, where the ring supply
nears vreg. At ss the lowest loop bandwidth fell to 1.609 MHz with C and 1.742 MHz with 41e8d48,
against 1.847 MHz before and 1.826 MHz with the design (model bench; C and 41e8d48 were run
before the sweep fix, which moves this figure by less than 0.02 MHz).

## Results

The vco bench figures are schematic figures. Before is bc0e5c5 (eecaf7e's ring with the wire
loads made scalable), after is 05c2aa0, whose ring db33b59 keeps.

| vco bench | Loads | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| lowest_ghz (≤ 0.80) | nominal | 0.5796 | 0.5716 | 0.4316 | 0.4247 | 0.7789 | 0.7718 |
| highest_ghz (≥ 1.00) | nominal | 1.3156 | 1.4006 | 1.0142 | 1.0818 | 1.6829 | 1.7847 |
| overlap_pct (≥ 10) | nominal | 54.73 | 47.71 | 45.94 | 33.09 | 59.70 | 57.79 |
| band_step_pct | nominal | 5.544 | 5.800 | 5.721 | 5.980 | 5.285 | 5.517 |
| ring_ma, band 15 | nominal | 0.6984 | 0.7103 | 0.5770 | 0.5870 | 0.8528 | 0.8678 |
| lowest_ghz | 2× | 0.5513 | 0.5457 | 0.4133 | 0.4079 | 0.7361 | 0.7321 |
| highest_ghz | 2× | 1.2298 | 1.3065 | 0.9532 | 1.0145 | 1.5671 | 1.6588 |
| overlap_pct | 2× | 55.68 | 50.23 | 48.19 | 36.30 | 60.53 | 58.78 |
| band_step_pct | 2× | 5.446 | 5.669 | 5.630 | 5.869 | 5.194 | 5.405 |

The pushing bench (schematic, bc0e5c5 before, 05c2aa0 after) reads 0.0181 and 0.0143 % at tt,
0.0278 and 0.0232 % at ss, and 0.0101 and 0.0114 % at ff, against 0.1 %.

The model bench's figures are model figures from the schematic block decks, before on the ring of
bc0e5c5 and after on db33b59, both with the sweep fix of db33b59
(`doc/failures/model-bench-band-switch-cycle.md`).

| Model bench | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| jitter_ps (estimate) | ≤ 15 | 11.45 | 11.56 | 13.51 | 13.41 | 10.31 | 10.25 |
| of which the feed | | 10.09 | 10.22 | 11.73 | 11.83 | 8.96 | 8.876 |
| ripple_jitter_ps | ≤ 25 | 3.444 | 6.505 | 9.334 | 10.09 | 4.493 | 3.647 |
| bandwidth_mhz | 1.5 to 3 | 2.14 to 2.776 | 2.118 to 2.766 | 1.847 to 2.607 | 1.826 to 2.688 | 2.214 to 2.646 | 2.194 to 2.635 |
| peaking_db | ≤ 2 | 1.244 to 1.398 | 1.246 to 1.406 | 1.16 to 1.281 | 1.181 to 1.297 | 1.485 to 1.632 | 1.488 to 1.64 |
| lock_time_us | | 63.9 | 63.9 | 63.9 | 63.9 | 76.7 | 71.58 |

The spur bench (model, the same runs' rings and sweep fix) gives a trimmed spur of −50.45 and
−47.28 dBc at tt, −48.6 and −50.59 dBc at ss, and −41.87 and −42.23 dBc at ff, against −30 dBc.

The ripple jitter at tt rose from 3.444 to 6.505 ps. The bench reads the ring's response to the
ripple while the ring still settles from the staircase's band change, so this figure carries
settling as well (an open item of the project), and it stays far inside 25 ps.

The loop bench still locks at tt on db33b59 (`signoff sim`, one run, transistors except the
settling run's behavioural ring and dividers). It reads phase_error_ps 10.36, frequency_error_ppm
13.55, phase_step_error_pct 6.713, frequency_step_error_pct 4.531, start_charge_fc −5.435 and
power_mw 5.076, at band 8 for N = 18.25 and band 9 for the power run.
The README's figures from the clean-clone run on cabd1dd, with the old ring and an older loop
bench, are 12.59 ps, 10.54 ppm, 4.961 %, 3.405 %, −6.318 fC and 5.048 mW.

The ring's highest frequency at ff rises from 1.683 to 1.785 GHz. In a copy of the vco bench's
deck at ff, cut after its run of band 15 at the top of the window, the prescaler still divides
by 4 there (0.4447 GHz at its output against 1.7846 GHz on vco).

Doubling the estimates allows about 48 µm of minimum metal1 on each ring node. A drawn ring whose
nodes carry more, or one that runs at the 0.45 to 0.8 of its schematic speed often seen after
extraction, must be checked on this bench from its own extracted netlist.
