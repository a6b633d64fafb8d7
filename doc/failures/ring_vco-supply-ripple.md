# Ring frequency followed vdd ripple through the sense mirror

The ring's frequency moved with a 20 mVpp, 10 MHz ripple on vdd by 43 MHz/V at tt and
49 MHz/V at ss (model bench, schematic), which set most of the ripple jitter row. The
regulator was suspected first, but the ripple reached the ring mainly through the V-to-I's
sense mirror, which reads the native's current at vdd.

## Where the ripple entered

A scratch deck of bias, regulator and ring with the model bench's loads (band 8, vctrl 0.85 V)
gave each block its own vdd source and put the ripple on one at a time. The ring's frequency
was fitted with a line and a 10 MHz sine over 165 ns, after 45 ns of ripple. At tt, before any
change, every source rippled together gave 28.9 MHz/V and the ring's own vdd pin alone
30.3 MHz/V (the paths partly cancel). Within the ring, the sense mirror gave 30.2 MHz/V, the
crossing 3.2 MHz/V and the band inverters 2.6 MHz/V. The bias gave 1.8 MHz/V, the regulator 1.3 MHz/V and the prescaler and buffer
2.8 MHz/V. The regulator's rejection (about 48 dB at 10 MHz) left only 0.02 mV on vreg.

The native's drain sits one PMOS gate-source voltage below vdd, so it moves with vdd. An
`.ac` run of the V-to-I alone (native, sense mirror and fold, with the fold's output held)
gave 3.3 µA/V from vdd into the fold at 10 MHz and 2.3 µA/V at 1 kHz (tt, 0.85 V). Three parts
add up:

- the copy's channel-length modulation (gds 1.7 µS, with its drain at the fold)
- the native's output conductance, divided by its 57 kΩ degeneration (about 0.9 µS)
- the copy's drain junction and gate overlap, which couple the moving gate and well into the
  fold node above a few MHz

## What was tried

Each figure is the ring's MHz/V at 912.5 MHz from a scratch command bench that builds the
model bench's ring staircase deck (`band_stair_deck` in the block measurements) and fits it as
`measure_ring` does. All figures are from schematic simulation.

| Attempt | Change | tt | ss |
|---|---|---|---|
| 0 | design before the change | 43.05 MHz/V | 49 MHz/V (model bench) |
| 1 | the copy cascoded by an 80/1.5 µm PMOS whose gate rides two diodes below vdd | 32.30 MHz/V | not run |
| 2 | the cascode cut to 8/0.5 µm, which has a tenth of the drain junction | 16.81 MHz/V | 26.13 MHz/V |
| 3 | attempt 2 with the sense mirror and cascode bias fed from vdd through 1 kΩ with 77 pF of MOS capacitance (pole near 2 MHz) | 3.75 MHz/V | 17.51 MHz/V |

The `.ac` run of the V-to-I at ss and 0.85 V gives 3.09 µA/V into the fold at 10 MHz before the
change, 2.54 µA/V with attempt 1, 0.94 µA/V with attempt 2 and 0.16 µA/V with attempt 3. A
stacked pair of natives, tried beside attempt 2 in the same run, gave 0.85 µA/V, so it was not
kept, because it changes the V-to-I's law. With 40 pF in place of 77 pF the figure is 0.27 µA/V.

Attempt 3 is the design. It costs about 30 mV of the native's drain room at the top of the
window. At ss, vctrl 1.167 V and 1.71 V, the native keeps 0.29 V against a saturation voltage of
0.15 V before the filter (`.op` of the V-to-I alone).

## What is left at ss

The staircase deck switches from band 15 to band 8 45 ns before the ripple starts, and the fit
window opens with the ripple. The same deck with no ripple at all reads 8.3 MHz/V at tt (before
the change) and 16.6 MHz/V at ss (attempt 3), because the ring is still settling from the band
switch: iring recovers from the feed's kick with a time constant of about 10 ns, and the ring's
frequency rises by about 0.3 MHz over the first 20 ns of the fit window at ss. With attempt 3,
the rippled and quiet runs at ss differ by only 0.9 MHz/V, so the 17.5 MHz/V printed at ss is
almost all settling. Fitting the difference of a rippled and a quiet run, or starting the
ripple later, would measure the ring alone.

## Other figures after the change

The ring's own benches at tt, ss and ff (schematic) give these figures with attempt 3:

| Figure | tt | ss | ff |
|---|---|---|---|
| pushing.pushing_pct | 0.0181 % | 0.0278 % | 0.0101 % |
| vco.lowest_ghz | 0.5796 | 0.4316 | 0.7789 |
| vco.highest_ghz | 1.3156 | 1.0142 | 1.6829 |
| vco.overlap_pct | 54.73 | 45.94 | 59.70 |
| vco.band_step_pct | 5.544 | 5.721 | 5.285 |
| κ at band 7, low and high window end | 0.1532 / 0.1334 /V | 0.1471 / 0.1261 /V | 0.1561 / 0.1342 /V |

The pushing bench read 0.081, 0.087 and 0.082 % before. The copy now runs at about the sense
diode's own drain voltage, so it no longer gives 7 % more than the diode, and every band is about
1 % slower at tt. The top of the range at ss fell from 1.024 to 1.014 GHz. κ now spans 0.126
to 0.156 /V over the three corners, about ±10.6 % around its middle, against 0.128 to 0.162 /V
before, because the copy's channel-length modulation no longer compresses the V-to-I current at
the top of the window.

If you change the V-to-I path, rerun the `.ac` transfer from vdd into the fold at 10 MHz and
keep the cascode's drain small.
