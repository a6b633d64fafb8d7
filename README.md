# madrigal-txclk

madrigal-txclk is a fractional-N clock synthesiser for the transmit serializer of a serial link.
It takes a 50 MHz reference and a 16-bit fraction and delivers 0.80 to 1.00 GHz to a serializer
flop. It is built on the SKY130 kit at 1.8 V ±5 %, from -40 to 125 °C. A first-order accumulator
sets the divider, and a digital-to-time converter (DTC) in the reference path delays each reference
edge by the accumulator's residue, so the phase detector and pump work near zero phase error. A
bang-bang sampler and an LMS loop are planned to trim the DTC gain. In this release the gain is
preset from the DTC's measured curve at each corner, and only the accumulator of the logic
exists.

```
 ref 50 MHz ─► dtc ─► ref_dly ─┬─► pfd ─► charge_pump ─► loop_filter ─► vctrl
     code[9:0] ▲               └─► bang_bang ─► early      │ vctrl_low/high
               │                    ▲  trim[5:0]           ▼
   accumulator ┤ s[2:0]      div ───┴──── swallow_counter ◄── prescaler ◄──┐
   (SystemVerilog)           band[3:0] ─► ring_vco (V-to-I to gnd_filter,   │
                                           3 starved stages, 16 bands) ─────┘
                         bias (filtered) ─► regulator ─► vreg    ring ─► output_buffer ─► serializer flop
```

## Getting started

You need the tools of this machine image (ngspice 45 with its d_cosim library, Icarus Verilog,
the SKY130 kit under `$PDK_ROOT`) and `signoff`, the project's sign-off command. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is listed in
`signoff/pending`.

The first command installs the Python packages and runs the transistor loop at the typical
corner with N = 18.25. It prints the band, control voltage and DTC gain it chose, the lock
figures of the last 20 reference cycles, and the power at 1.00 GHz, and it writes
`doc/lock_transient.png`. It takes about an hour on one corner:

    make loop

The second runs the test suite that CI runs:

    make test

CI (`.ci/run`) runs the test suite and then `signoff run signoff/txclk.toml`, and prints
`signoff/pending`.

## Results

All figures below come from schematic simulation (no layout is extracted yet) in the CI run of
`signoff run signoff/txclk.toml` on the commit that carries this README. No figure comes from the
loop model, which is not built yet.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| vco.lowest_ghz (0.47 V, band 0) | ≤ 0.80 GHz | 0.585 | 0.441 | 0.780 |
| vco.highest_ghz (1.23 V, band 15) | ≥ 1.00 GHz | 1.312 | 1.036 | 1.650 |
| vco.overlap_pct | ≥ 10 % | 56.2 | 51.8 | 59.2 |
| vco.band_step_pct (plan: ≤ 6 %) | | 5.38 | 5.59 | 5.10 |
| vco.kappa_low_per_v / kappa_high_per_v, band 7 | | 0.154 / 0.133 | 0.150 / 0.124 | 0.157 / 0.136 |
| pushing.pushing_pct | ≤ 0.1 % | 0.055 | 0.059 | 0.047 |
| dtc.range_ns | ≥ 1.25 ns | 2.590 | 3.832 | 1.597 |
| dtc.inl_ps (end-point line) | | 3.53 | 4.15 | 3.68 |
| dtc.lsb_ps (plan: ≤ 6 ps at ss) | | 2.53 | 3.75 | 1.56 |
| loop.phase_error_ps, last 20 cycles, N = 18.25 | ≤ 100 ps | 18.1 | open | open |
| loop.frequency_error_ppm, last 20 cycles | ≤ 200 ppm | 40.9 | open | open |
| loop.power_mw, N = 20, 0.997 GHz | ≤ 22 mW | 4.37 | not run | not run |

At tt the loop bench chose band 8 with vctrl preset at 0.818 V (κ 0.143 /V) for N = 18.25, and
band 10 at 0.833 V for N = 20. The DTC curve gave an offset of 1.285 ns and 2.518 ps a code, so
G = 1741. The mean phase error over the last 20 cycles was -2.8 ps and vctrl ended at 0.809 V.
`doc/lock_transient.png`, drawn by `model/plot_lock.py` from that CI run's lock waveform, shows
the per-cycle error t(div) - t(ref_dly) and vctrl over the 1.6 µs run.

The pushing figure is taken after a straight-line drift is removed: the band plates that are
switched off float and settle for several microseconds after start, which moves the frequency
by about 0.1 % over the bench's window. Without that correction the figure at ss was 0.110 %.
The loop at ss and ff stops in its tuning step: for one band the deck's operating point lands on
a false solution with vref_reg near 0.15 V and the regulator off, so the ring does not run and
the bench fails. The lock rows at those corners stay open.

## Blocks

Each block is a hand-written SPICE subcircuit in `circuits/`, one a file. `circuits/pll_core.spice`
only wires them and is not a cell of its own. The accumulator is `rtl/accumulator.sv`; in the
transistor loop it runs in Icarus through ngspice's d_cosim, and its outputs reach the core through
kit buffers.

| Cell | Ports |
|---|---|
| bias | vdd vss enable fast_start icp iring ireg icmp vref_reg |
| regulator | vdd vss enable vref ireg vreg |
| ring_vco | vreg vdd vss gnd_filter vctrl band0 band1 band2 band3 iring vco |
| charge_pump | vdd vss up up_b dn dn_b preset icp icmp vctrl vctrl_low vctrl_high |
| loop_filter | vctrl gnd_filter |
| pfd | vdd vss ref_dly div up up_b dn dn_b |
| dtc | vdd vss ref code0 … code9 ref_dly |
| bang_bang | vdd vss ref_dly div trim0 … trim5 early |
| prescaler | vdd vss vco mc pout |
| swallow_counter | vdd vss pout vco s0 s1 s2 mc div |
| output_buffer | vdd vss vco clk_out |

The divider and the accumulator share one timing rule. The s register written at div's rising
edge j sets division cycle j + 2, because the swallow counter loads s at its terminal count. The
DTC code for reference edge j + 2 comes from the same accumulator update and is loaded on div's
falling edge, which in lock falls while the DTC's inner node rests low.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| vco | deck, bias + regulator + ring | lowest_ghz, highest_ghz, overlap_pct between 0.47 and 1.23 V |
| pushing | deck, bias + regulator + ring | pushing_pct for 20 mV peak-to-peak at 10 MHz on vdd |
| dtc | deck | range_ns, inl_ps, largest_step_ps, lsb_ps, d0_ns |
| loop | command, `model/txclk_loop.py loop` | band, vctrl preset, DTC gain, phase_error_ps, frequency_error_ppm, power_mw |

The loop bench measures the ring's tuning and the DTC curve at its own corner, starts the whole
core in lock at N = 18.25 with the reference 300 ps early, runs 1.6 µs, and judges the last 20
reference cycles. A second run of ten reference cycles at N = 20 gives the power.

## Simulation time

The loop deck holds about 700 transistors, the accumulator in Icarus, and 13 bridge outputs
driven through kit buffers. An adc_bridge alone doubles ngspice's Newton iterations a time step,
and `bypass=1` halves them again. At tt a 300 ns run of the closed loop took 10 minutes on one
thread (73 time points a nanosecond, about 27 ms a point), so run 1 of 1.6 µs projects to about
50 minutes a corner, and the bench as a whole to about an hour with its tuning and DTC runs.
That is longer than the 30 minutes a corner after which the specification lets a settling run
with a behavioural ring and dividers, plus ten reference cycles on transistors, take the place
of the whole run. That two-run form is not built yet and is listed in `signoff/pending`. The
three corners run side by side, so CI takes about an hour on 8 cores.

## Documents

- `doc/design_review.rst`: the cases found in the plan, their fixes and what covers them.
- `doc/failures/`: short notes on design failures met, each with its cause and fix.
