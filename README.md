# madrigal-txclk

madrigal-txclk is a fractional-N clock synthesiser for the transmit serializer of a serial link.
It takes a 50 MHz reference and a 16-bit fraction and delivers 0.80 to 1.00 GHz to a serializer
flop. It is built on the SKY130 kit at 1.8 V ±5 %, from -40 to 125 °C. A first-order accumulator
sets the divider, and a digital-to-time converter (DTC) in the reference path delays each reference
edge by the accumulator's residue, so the phase detector and pump work near zero phase error. A
bang-bang sampler and an LMS loop are planned to trim the DTC gain. In this release the gain is
preset from the DTC's measured curve at each corner.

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
`doc/lock_transient.png`:

    make loop

The second runs the test suite that CI runs:

    make test

CI (`.ci/run`) runs the test suite and then `signoff run signoff/txclk.toml`, and prints
`signoff/pending`.

## Results

RESULTS_TABLE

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

CPU_TIMING

## Documents

- `doc/design_review.rst`: the cases found in the plan, their fixes and what covers them.
- `doc/failures/`: short notes on design failures met, each with its cause and fix.
