# madrigal-txclk

madrigal-txclk is a fractional-N clock synthesiser for the transmit serializer of a serial link.
It takes a 50 MHz reference and a 16-bit fraction and delivers 0.80 to 1.00 GHz to a serializer
flop. It is built on the SKY130 kit at 1.8 V ±5 %, from -40 to 125 °C. A first-order accumulator
sets the divider, and a digital-to-time converter (DTC) in the reference path delays each reference
edge by the accumulator's residue, so the phase detector and pump work near zero phase error. A
bang-bang sampler gives the sign of what is left, and two LMS loops in the logic trim the DTC gain
and the sampler's offset with it.

```
 ref 50 MHz ─► dtc ─► ref_dly ─┬─► pfd ─► charge_pump ─► loop_filter ─► vctrl
     code[9:0] ▲               └─► bang_bang ─► early      │ vctrl_low/high
               │                    ▲  trim[5:0]           ▼
   txclk_logic ┤ s[2:0]      div ───┴──── swallow_counter ◄── prescaler ◄──┐
   (accumulator, LMS,        band[3:0] ─► ring_vco (V-to-I to gnd_filter,   │
    band search, sequencer,                3 starved stages, 16 bands) ─────┘
    lock, registers)     bias (filtered) ─► regulator ─► vreg    ring ─► output_buffer ─► serializer flop
```

## Results

Every row of the specification and of the project's own configuration, with its figure at tt, ss
and ff:

<!-- results table: written by doc/results.py, do not edit by hand -->
From the clean-clone run of `.ci/run` on commit 3c44e0b. A row whose figure is a mismatch
statistic gives it under the corner its samples ran at, and a row held at fewer corners
leaves the others empty. Open rows and their reasons are listed in `signoff/pending`.

| Row | What it holds | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| tuning_low | Lowest band reaches 0.80 GHz inside the control window | ≤ 0.8 GHz | 0.5716 | 0.4247 | 0.7718 | schematic |
| tuning_high | Highest band reaches 1.00 GHz inside the control window | ≥ 1 GHz | 1.401 | 1.082 | 1.785 | schematic |
| band_overlap | Overlap of adjacent bands, share of the narrower band's span | ≥ 10 % | 47.71 | 33.09 | 57.79 | schematic |
| pushing | Ring frequency pushing, peak-to-peak, 20 mVpp 10 MHz ripple on vdd | ≤ 0.1 % | 0.0143 | 0.0232 | 0.0114 | schematic |
| dtc_range | DTC range, at least one output period at 0.80 GHz | ≥ 1.25 ns | 2.416 | 3.75 | 1.589 | schematic, dtc extracted |
| jitter | Integrated random jitter, 10 kHz to 25 MHz, 912.5 MHz (model estimate) | ≤ 15 ps | 11.56 | 13.41 | 10.25 | model (schematic blocks, dtc extracted) |
| jitter_stretch | Integrated random jitter, stretch (model estimate) | ≤ 12 ps, stretch | 11.56 | 13.41 | 10.25 | model (schematic blocks, dtc extracted) |
| ripple_jitter | Deterministic jitter from 20 mVpp 10 MHz ripple, peak-to-peak (model) | ≤ 25 ps | 6.95 | 10.43 | 4.108 | model (schematic blocks, dtc extracted) |
| bandwidth | Closed-loop bandwidth at 16, 18.25 and 20 (model) | ≥ 1.5 and ≤ 3 MHz | 2.118 to 2.766 | 1.826 to 2.688 | 2.194 to 2.635 | model (schematic blocks, dtc extracted) |
| peaking | Closed-loop peaking at 16, 18.25 and 20 (model) | ≤ 2 dB | 1.246 to 1.406 | 1.181 to 1.297 | 1.488 to 1.64 | model (schematic blocks, dtc extracted) |
| spur | Worst in-band fractional spur after LMS trim (model) | ≤ -30 dBc | -45.25 | -44.35 | -41.81 | model (schematic blocks, dtc extracted) |
| spur_mismatch | Worst in-band fractional spur after LMS trim, with mismatch (model) | ≤ -30 dBc | -44.64 to -43.98 (5 samples) |  |  | model (schematic blocks, dtc extracted) |
| spur_stretch | Worst in-band fractional spur after LMS trim, stretch (model) | ≤ -35 dBc, stretch | -45.25 | -44.35 | -41.81 | model (schematic blocks, dtc extracted) |
| spur_untrimmed | Worst in-band fractional spur with the DTC gain at its untrimmed code (model) | printed, dBc, stretch | -14.19 | -3.254 | -5.365 | model (schematic blocks, dtc extracted) |
| lock_time | Cold-start lock time, reset to lock, band search included (model) | printed, us, stretch | 58.78 | 63.9 | 69.02 | model (schematic blocks, dtc extracted) |
| lms_time | LMS convergence time of the DTC gain, from lock (model) | printed, us, stretch | 2.52 | 9.16 | 13.62 | model (schematic blocks, dtc extracted) |
| lock_typical_phase | Locked: largest phase error over the last 20 reference cycles, typical | ≤ 100 ps | 45.62 |  |  | schematic, dtc extracted |
| lock_typical_frequency | Locked: output frequency error over the last 20 reference cycles, typical | ≤ 200 ppm | 9.394 |  |  | schematic, dtc extracted |
| lock_phase | Locked: largest phase error over the last 20 reference cycles | ≤ 100 ps | 45.62 | 71.34 | 26.39 | schematic, dtc extracted |
| lock_frequency | Locked: output frequency error over the last 20 reference cycles | ≤ 200 ppm | 9.394 | 9.226 | 8.463 | schematic, dtc extracted |
| power | Analog power at 1.00 GHz, transistors | ≤ 22 mW | 5.404 |  |  | schematic, dtc extracted |
| model_phase_step | Model against transistors, phase-step response | ≤ 20 % | 9.006 | 13.75 | 8.326 | schematic, dtc extracted |
| model_frequency_step | Model against transistors, frequency-step response | ≤ 20 % | 8.13 | 11.79 | 7.259 | schematic, dtc extracted |
| logic_bench | Logic bench failures, loops closed around the model | ≤ 0 | 0 |  |  | RTL |
| logic_reset | Outputs unknown after reset | ≤ 0 | 0 |  |  | RTL |
| logic_routing | Routing violations | ≤ 0 | no value |  |  | flow |
| logic_setup | Worst setup slack, slow and fast libraries, 5 % derate | ≥ 0 ns | no value |  |  | flow |
| logic_hold | Worst hold slack, slow and fast libraries, 5 % derate | ≥ 0 ns | no value |  |  | flow |
| logic_power | Logic power at 1.00 GHz, from the flow | printed, mW, stretch | no value |  |  | flow |
| sampler_offset_sigma | Sampler offset at trim code 32, sigma over fixed-seed mismatch samples, at most the 30-sample tt sigma that the logic bench's offset_3sigma cases cover | ≤ 5.6 ps | 4.662 (sigma of 10 samples) |  |  | schematic |
| dtc_dnl | Worst DTC DNL at the major carries and the steps next to both ends, in end-point LSB | ≤ 0.25 LSB | 0.136 | 0.13 | 0.189 | schematic, dtc extracted |
| bias_ring_noise | Bias output noise current into the ring's reference at 1 MHz, sized from the 15 ps jitter limit at ss | ≤ 3.2 pA/rtHz | 2.05 | 2.063 | 2.1 | schematic |
| dtc_range (dtc configuration) | DTC range on the extracted layout, at least one output period at 0.80 GHz | ≥ 1.25 ns | 2.416 | 3.751 | 1.589 | extracted layout |
| dtc_dnl (dtc configuration) | Worst DTC DNL at the major carries and the steps next to both ends, in end-point LSB, on the extracted layout | ≤ 0.25 LSB | 0.14 | 0.133 | 0.182 | extracted layout |
<!-- end of results table -->

## Getting started

You need the tools of this machine image (ngspice 45 with its d_cosim library, Icarus Verilog,
Verilator with a C++ compiler, Magic with the SKY130 kit under `$PDK_ROOT`, and KLayout's Python
module in `$PYTHON_EXE` for the layout picture) and `signoff`, the project's sign-off command. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which holds every row and part not met or not built yet.

| Command | What it does |
|---|---|
| `make layout` | writes `layout/dtc.mag` from `layout/dtc.tcl`, and a GDS of it in `build/layout` |
| `make test` | builds the layout, then the test suite that CI runs (pytest, about a minute) |
| `make signoff` | `signoff run` on `signoff/txclk.toml` and `signoff/dtc.toml` |
| `make results` | writes `doc/results.md` and the results table above from the last sign-off run |
| `make blocks` | the block benches that no locked row reads, at tt, ss and ff |
| `make logic` | the logic bench by hand |
| `make logic-long` | the logic cases too long for CI, recorded in `doc/logic_long.md` |
| `make sampler-offset` | the sampler's offset under 30 mismatch samples at tt, ss and ff, written to `doc/sampler_offset.md` |
| `make plate-caps` | the DTC's plate capacitances from its extracted layout and the carry errors they give |
| `make layout-picture` | redraws `doc/dtc_layout.png` |
| `make loop CORNER=tt` | the loop bench, then the whole 1.6 µs transistor run from its locked start |

CI (`.ci/run`) installs the Python packages, runs `make test` (which builds the layout), then `signoff run` on both
configurations, prints `signoff/pending`, and prints its wall time and the CPU time of
everything it ran.

## Top level

The IP is `pll_core` (`circuits/pll_core.spice`) with `txclk_logic` (`rtl/txclk_logic.sv`)
beside it. These are the pins that you connect:

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| ref | in | 50 MHz reference, also ref_clk of the logic (20 ns) |
| rst_n | in | asynchronous reset, active low; each clock domain releases it synchronously |
| reg_address[2:0] | in | register address |
| reg_write_data[31:0] | in | write data |
| reg_write | in | write strobe, one ref_clk cycle |
| reg_read_data[31:0] | out | the addressed register, combinational from the address |
| locked | out | loop locked |
| lock_lost | out | lock was lost (sticky) |
| cal_fail | out | calibration failed; the cause is in STATUS |
| clk_out | out | 0.80 to 1.00 GHz to the serializer flop |

Between `txclk_logic` and `pll_core` run enable, fast_start, preset, band[3:0], s[2:0],
code[9:0], trim[5:0], div (the logic's div_clk), early, vctrl_low and vctrl_high.

## Registers

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] start (pulse, reads 0), [2] auto_relock, [3] lms_enable, [4] band_override | 0, 0, 1, 1, 0 | R/W |
| 1 | DIVIDE | [4:0] n_int, 16 to 20; 20 only with a zero fraction | 18 | R/W |
| 2 | FRACTION | [15:0] frac; a nonzero value is refused while n_int = 20 | 16384 | R/W |
| 3 | BAND | [3:0] override band; [19:16] chosen band | 8 | R/W, R |
| 4 | DTC_GAIN | [11:0] preset G, 1 to 4094; [27:16] trimmed G | 1741 | R/W, R |
| 5 | LMS | [3:0] step shift μ, 0 to 11; [7:4] offset-loop step shift, 2 to 12; [21:16] trim (read only); [31:8] must be 0 on write | 6, 4 | R/W, R |
| 6 | STATUS | [0] locked, [1] lock_lost (write 1 to clear), [2] calibrated, [3] cal_fail, [6:4] cause (0 none, 1 gain end, 2 trim end, 3 band, 4 no lock, 5 no divider), [7] bad_write (write 1 to clear), [11:8] state | 0 | R, W1C |
| 7 | none | any write is refused and sets bad_write; reads 0 | | |

A write out of range is refused, sets STATUS.bad_write and keeps the old value. The state field
reads 0 idle, 1 start-up, 2 settings, 3 preset, 4 search, 5 choose, 6 close, 7 acquire, 8 locked,
9 lost and 10 failed.

## Start-up and calibration

After `start` the sequencer enables the bias and regulator and holds fast_start for 384
reference cycles (7.68 µs). The regulator bench shows vreg within 1 % 2.50 µs after a first
enable and 2.09 µs after a re-enable at ss, and the bias bench shows its outputs settled 2.18 µs
after enable at ss, so the hold covers both with margin. The sequencer then waits for the
divider domain to take the ratio. That domain leaves reset only on div_clk edges, so a ring or
prescaler that never starts ends here: after 256 reference cycles without an answer the
sequencer stops with cal_fail and cause "no divider", 642 reference cycles after the start
write in the logic bench (`div_dead_tt`). The sequencer then presets vctrl with the pump off and
searches the 16 bands, counting div_clk over 128 reference cycles a step. It counts the chosen
band's neighbour and keeps the nearer band, and it judges an end band by a trial lock inside the
comparators' window at the supply at hand. A DIVIDE or FRACTION written after the ratio has been
taken and before lock sends the sequencer back to that wait, so the band and G always belong to
the ratio in the registers. In lock a new ratio reaches the divider at once and the loop relocks
through loss of lock.

The sequencer then closes the loop with G at its preset (DTC_GAIN) and trim at 32. Both LMS
loops start once the divider count is within ±1 of its target with vctrl inside the comparators.
The gain loop is a filtered-x sign-sign LMS: the regressor passes through a fixed-point model of
1 − H(z) before its sign is taken, and a zero sign makes no update. It starts in gear 4, where
each move of G is 16 times the programmed step, so G reaches the whole corner spread (about 1070
at ss near N = 20 to 3200 at ff near N = 16) from the one preset. A geared move is never larger
than four codes, and a programmed step above that is used as it is, because a larger move
overshoots within one burst of moves next to an integer. The loop counts its own moves in
windows of 64. A window whose up and down moves differ by at most 16 drops one gear. From gear 0
on, once eight windows are in, each window sets "G settled" when the up and down moves of the
last eight windows (512 moves) differ by at most 24, and clears it otherwise. While either loop
runs, the trim sent to the sampler carries a triangular dither of one code from an LFSR, changed
on div's falling edge. In lock the error at the sampler spreads less than one trim step, so
without the dither the decisions would follow the trim code rather than G. The dither reaches
only the sampler, and the trim read back in LMS stays undithered. While a gear is left,
the offset loop waits 2^gear times as many net decisions for each trim step, because the sawtooth
of a large gain error makes early and late unequal. At an integer ratio G never moves.

The gain loop converges against the sampler's own offset. Under fixed-seed mismatch the
sampler's offset at trim 32 has a sigma of 5.60 ps at tt, 8.45 ps at ss and 3.78 ps at ff (30
samples a corner, `make sampler-offset`, schematic). With the offset at +3σ and −3σ on the
model bench's fits of each corner, at N = 16 + 1/1024, 18.25 and 19 + 1023/1024, every cold start
locks with G within 1 % of the best fit over the codes in use (logic bench, `offset_3sigma_*`).

Lock needs the count within ±1 over 128 cycles, vctrl inside the window, both LMS loops running
with balanced sampler decisions (32 to 96 early of 128, no run over 16) and G settled. G is not
waited for at an integer ratio, where it never moves, nor within 64/65536 of an integer (a
fraction below 64 or above 65472). There the spur lies below 49 kHz, far inside the loop, and the
filtered regressor leaves its deadband on only about 80 cycles of each accumulator wrap, so G can
take over a million cycles to settle (19.6 ms at a fraction of 1, `make logic-long`). The lock
timeout is 2^(22 − μ) reference cycles, at least 16384. When it runs out with the count and window
met, the loop is declared locked with both LMS loops still running. Every fraction from 1 to 65535
therefore locks once the band holds the count and window: next to an integer as soon as the
decisions balance, and elsewhere at the timeout at the latest, whatever μ is and whether or not G
settles. calibrated is set once G has settled in lock, so next to an integer it follows locked
(2.2 to 2.4 ms later at fractions 8 and 65528 at μ = 6 in the logic bench). When the count or
window fails at the timeout, the sequencer tries the neighbouring band once (band 1 from band 0,
band 14 from band 15), then stops with cause "no lock". Loss of lock has its own criterion: the
count off by more than 2 in two windows running, vctrl outside the window for 256 cycles, or 2048
equal decisions in a row.

The gain loop is made for the reset step μ = 6. Above μ = 8 its moves are too coarse next to an
integer: at μ = 11 and fractions 8 and 65528, lock holds but G wanders by up to 25 % and
calibrated stays clear (logic bench, `near_integer_*_mu11_tt`).

G or trim at an end before lock, before G has settled in the present lock, or a second time
since `start`, is a calibration failure with cause "gain end" or "trim end". A short DTC next to
an integer therefore locks first and then ends in cal_fail with locked cleared (logic bench,
`near_integer_short_dtc_*`). The first end after G has settled in lock is taken as a drift: G and
trim are held where they are, lock_lost is set, and the loop relocks under auto_relock from the
held values. DTC_GAIN and LMS read the held values in every case. The timeout is four times
G's fastest walk from end to end at gear 0. A short DTC at any other fraction therefore reaches
its end before lock, or, where G moves slowly, after a lock at the timeout and before G has
settled, and ends in cal_fail either way.

Clearing lms_enable in the acquire or locked state stops both loops with G and trim held, and
lock then needs only the count and window. enable = 0 clears locked, calibrated and cal_fail,
and `start` clears cal_fail and the cause. bias_enable, fast_start and preset are flops set from
the sequencer's next state, so no change of the state register can glitch them.

The logic bench's figures in this section come from the RTL with its loops closed around the
model, on the parameter sets regenerated from the benches of commit b15346f, in the logic bench
run on commit 53d9353 and `make logic-long` on 0b936ac; the RTL is that of commit eecaf7e.

## Divider and code timing

The s register written at div's rising edge j sets division cycle j + 2, because the swallow
counter loads s at its terminal count. The DTC code for reference edge j + 2 comes from the same
accumulator update and loads straight from a rising-edge register on div's falling edge. The
swallow counter holds div high for two vco periods, so in lock the code changes about 2 ns after
ref_dly rises, while the DTC's ramp rests near 0.4 V with its discharge stopped (dtc bench: div
falls 1.95 to 1.98 ns after ref_dly at tt, ss and ff).

## Blocks

Each block is a hand-written SPICE subcircuit in `circuits/`, one a file. `circuits/pll_core.spice`
only wires them and is not a cell of its own. Every figure comes from the kit's continuous
("combined") device models, which signoff uses. Every device wider than 100 µm now has
fingers of at most 100 µm, but no bench has yet been run with the kit's binned library
(`binned_library` in `signoff/pending`).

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

## DTC layout

The DTC is the one drawn block. `layout/dtc.tcl` places the kit's Magic device generators and
wires them into `layout/dtc.mag`, which `make layout` writes (about 3 s) and which is not
committed. Every bench that holds the DTC, in both configurations, simulates it from the
netlist that signoff extracts from its layout (capacitance only), and the other blocks from
their schematics.
`doc/dtc_layout.png` is drawn by `make layout-picture`.

![DTC layout](doc/dtc_layout.png)

The unit capacitors (2 by 2 µm MIM) form one array of 39 columns of 32, with a ring of dummies
whose top plates are tied to the ramp. The ramp is the array's bottom plate, one metal3 sheet,
and each column's top plates are joined by a plate line on metal4 that runs between two ramp
strips. Bits 5 to 9 fill whole columns, placed in mirror pairs about the centre column (bit 5),
so a linear gradient in either direction cancels in each of them. Bits 0 to 4 are one shorter
column each, next to the centre, with dummies above them. Their centroids lie up to 15 µm to
the side and 56 µm below the array's centre, so a gradient of 1 % per mm moves bit 4, the
largest of them, by less than 0.01 LSB. The fixed load fills the two outermost columns.

Under every column sit its own switch and keepers, sized per unit like the schematic's, so a
column's plate wiring and its devices both grow with its units. Each column has its own plate
net, and the schematic draws the bank the same way (`dtc_column`, one per column, and
`dtc_driver`, one per bit). The wiring that each column has outside the array (its way out
through the dummy row, its drop to the devices and the bar across their drains) is the same
for every column. A vss plate under each plate line makes that wiring add as much to a
column's weight as it takes away, because the small bits have far more columns per unit than
the large ones (`doc/failures/dtc-layout-column-wiring.md`). `make plate-caps` reads the
plate capacitances of the extracted layout and prints the step error that they give at each
carry.

The drivers, the reference buffer, the delay inverter, the quiet supply and the sharpener lie
below the bank, and each bit's driver lands on its own gate and code_b tracks. The sharpener's
first-stage output is drawn right beside it, because a long wire there made the delay follow the
ramp's slope and gave quiet a memory of the last code (`doc/failures/dtc-layout-sharpener-wiring.md`).
Drawing the block moved three of its devices. The delay NMOS went from 6.5 to 8 µm, because the
extracted ramp carries about 0.5 pF more than the schematic's 40 fF estimate, and the sink under
quiet from 95 to 47.5 kΩ. Neither is a wire-load estimate, so the schematic has them too.

The table compares the DTC's figures from its schematic and from its extracted layout. The
schematic column is the clean-clone run of `.ci/run` on commit 7d9e2c5, the last before the
layout, with the schematic's wire-load estimates and its 6.5 µm delay NMOS and 95 kΩ sink. The
extracted column is the clean-clone run on commit 3c44e0b: the dtc bench of `signoff/dtc.toml`
and the spur bench of `signoff/txclk.toml`, whose model is fitted to the extracted DTC.

| Figure | Limit | Schematic, tt / ss / ff | Extracted, tt / ss / ff |
|---|---|---|---|
| dtc.range_ns | ≥ 1.25 ns | 2.466 / 3.963 / 1.556 | 2.416 / 3.751 / 1.589 |
| dtc.lsb_ps | ≤ 6 ps at ss (budget) | 2.411 / 3.874 / 1.521 | 2.361 / 3.666 / 1.553 |
| dtc.dnl_lsb | ≤ 0.25 LSB | 0.120 / 0.156 / 0.190 | 0.140 / 0.133 / 0.182 |
| dtc.inl_ps, end point | ≤ 10 ps (budget) | 4.522 / 3.007 / 3.939 | 8.488 / 7.580 / 5.829 |
| dtc.largest_step_ps | | 2.70 / 4.48 / 1.81 | 2.64 / 4.00 / 1.82 |
| spur.spur_dbc, after trim | ≤ −30 dBc | −44.28 / −46.39 / −45.61 | −45.25 / −44.35 / −41.81 |

The extracted INL is about twice the schematic's and stays within the DTC's 10 ps budget. The
spur bench fits its model's DTC curve to its own deck of the extracted netlist, so the spur rows
include it.

`signoff run signoff/dtc.toml` judges the drawn block. In the clean-clone run of `.ci/run` on
commit 3c44e0b it ended SIGNOFF PASS:

| Check | Result |
|---|---|
| drc, the kit's KLayout deck and Magic's full rules | passed, 29 s |
| lvs, Magic's extraction against `circuits/dtc.spice` | passed, 26 s |
| pex, capacitance only | passed, 26 s |
| spec, dtc_range and dtc_dnl at tt, ss and ff on the extracted netlist | passed, 1030 s |
| faults, `dtc_plate_via` (a via2 in place of the plate drop's via3, caught by lvs) | passed, 85 s |
| Area (dtc.area_um2) | 71,628 µm², 268 by 267 µm |

## Benches

Deck benches are plain ngspice decks in `benches/`, each with a Python post script that does
the arithmetic and has known-answer tests in `tests/`. The command benches are scripts in
`model/` and `tests/logic/`.

| Bench | Kind | What it prints | In CI |
|---|---|---|---|
| vco | deck, bias + regulator + ring with prescaler, buffer and serializer flop | lowest_ghz, highest_ghz, overlap_pct, band_step_pct, κ at the window ends | yes |
| pushing | deck, the same | pushing_pct, the worse of both window ends, and the raw figure | yes |
| dtc | deck, DTC with sampler and detector loads, code changed every cycle | range_ns, dnl_lsb, inl_ps, largest_step_ps, lsb_ps, history_shift_lsb, power_mw | yes |
| bias_noise | deck, the bias enabled with iring held at 0.72 V, `.noise` | iring_noise_1mhz_pa | yes |
| bias | deck | settling from a supply ramp and from enable, output currents | no (`make blocks`) |
| regulator | deck, real bias and a ring load | start-up, re-enable after 200 ns, load step, psrr_10mhz_db, noise | no (`make blocks`) |
| charge_pump | deck, with the real pfd and filter | currents and match, trips, charge against error from ±2 ps to ±10 ns, gain near zero, noise | no (`make blocks`) |
| pfd | deck, with the real pump | reset pulse, up/dn overlap, dead zone | no (`make blocks`) |
| bang_bang | deck | offset against trim, resolution time against input difference | no (`make blocks`) |
| model | command, `model/txclk_model.py model` | bandwidth_mhz and peaking_db at N = 16, 18.25, 20 and both window ends, jitter_ps by source, ripple_jitter_ps, cold_start_locked, and lock_time_us and lms_time_us where the cold start locks | yes |
| spur | command, `model/txclk_model.py spur` | spur_dbc, untrimmed_spur_dbc, g_error_pct | yes, and under 5 mismatch samples |
| loop | command, `model/txclk_loop.py loop` | band, vctrl, G, each start's drift, the settling run's lock figures, the step and N-step runs with their comparison with the model, power at tt | yes |
| sampler_offset | deck, the bang_bang bench's harness at trim 32 alone | offset_ps | yes, under 10 mismatch samples |
| logic | command, `tests/logic/run_logic.py --simulator verilator` | failures, reset_unknowns | yes |

The logic bench compiles the RTL once in Verilator and runs its cases in two simulators, one
cocotb test a case with a reset between cases, so that each case runs as it would alone.
Verilator has no unknown values, so the reset case, which looks for unknown outputs after reset,
runs first and in Icarus. `--simulator icarus` runs every case in Icarus.

The bias_noise bench holds the project's row bias_ring_noise: the noise current that the bias
sends into the ring's reference at 1 MHz, at most 3.2 pA/√Hz. That limit keeps the jitter within
15 ps at ss with the other sources as the model bench gave them on d1964e9's schematic, and its
derivation stands beside the row in `signoff/txclk.toml`. The planted fault filter_short, which
shorts the ring current filter in the bias, is caught there (7.04, 5.23 and 9.33 pA/√Hz at tt,
ss and ff against 2.05, 2.06 and 2.10 on the design, `signoff sim` of a patched copy on commit
591efc9), so the fault no longer reruns the model bench at every corner.

The dtc bench's dnl_lsb is the worst step against the end-point LSB (range / 1023) over the
steps that the bench takes: every major carry 2^k − 1 → 2^k, the carries into bits 3 to 8 with
every higher bit set, and every step from 1 to 4 and from 1019 to 1023. The project's row dtc_dnl
holds it to at most 0.25 LSB in both configurations, so the extracted layout will be held to it
too. Against the model bench's whole 1024-code curve the worst step reads higher (0.263, 0.176
and 0.362 LSB at tt, ss and ff on commit fbfa238), because that deck's adjacent-code steps
scatter by up to 0.375 LSB at ff; its 511 → 512 step alone reads 0.133, 0.169 and 0.323 LSB.

signoff runs only the benches that a locked row reads, so the five block benches run by hand
(`make blocks`). Their figures below come from `signoff sim` of each bench at each corner on the
schematic: the regulator's from the run that built its bench (commit 5d66238), the bias's, the
detector's, the pump's and the sampler's from runs on their final cells (commits e1fc908,
62ece75 and 743fddf), with the other cells as at commit 3471d09.

| Figure | tt | ss | ff |
|---|---|---|---|
| regulator: vreg error at the end of fast_start, first start / re-enable | 0.082 / 0.083 % | 0.047 / 0.047 % | 0.070 / 0.071 % |
| regulator: settling to 1 % after enable, first start / re-enable | 1.70 / 1.14 µs | 2.50 / 2.09 µs | 1.06 / 1.00 µs |
| regulator: psrr_10mhz_db (budget ≥ 30) | 47.9 | 49.4 | 47.0 |
| regulator: worst noise, 0.5 to 10 MHz (budget ≤ 10 nV/√Hz) | 11.9 | 14.3 | 10.7 |
| bias: slowest output settled after enable | 1.63 µs | 2.19 µs | 1.20 µs |
| bias: icp / iring | 19.5 / 48.9 µA | 16.3 / 40.7 µA | 23.2 / 58.2 µA |
| bias: largest output dip when fast_start falls | 0.28 % | 0.40 % | 0.22 % |
| charge_pump: up / down current at the preset | 478.8 / 478.8 µA | 401.5 / 401.5 µA | 569.1 / 569.1 µA |
| charge_pump: worst up/down match over 0.40 to 1.30 V | −0.016 % | −0.036 % | −0.022 % |
| charge_pump: gain near zero (±2 to ±20 ps) / at ±100 to ±200 ps | 630.5 / 496.4 µA | 523.6 / 436.1 µA | 679.5 / 570.1 µA |
| pfd: up/dn overlap at zero error (budget 150 to 250 ps) | 186.9 ps | 237.9 ps | 155.1 ps |
| pfd: dead zone | 0 | 0 | 0 |
| bang_bang: offset at trim 32 / trim range | −0.05 / −56.0 to +62.9 ps | −0.05 / −69.9 to +81.9 ps | −0.05 / −45.1 to +49.6 ps |
| bang_bang: resolution time at 0.5 / 50 ps | 624 / 465 ps | 826 / 639 ps | 476 / 346 ps |
| sampler_offset: offset at trim 32 under mismatch, mean / sigma of 30 samples | −2.62 / 5.60 ps | −3.89 / 8.45 ps | −1.75 / 3.78 ps |

The sampler_offset figures come from `make sampler-offset` (`doc/sampler_offset.md`), which runs
the sampler_offset bench under fixed-seed mismatch. Sample N has the same seed at every corner,
so the three corners move together sample by sample. The sign-off row sampler_offset_sigma
holds the sigma of the first 10 samples at tt (4.66 ps) to at most 5.6 ps, the sigma that the
logic bench's offset cases are built on.

The detector's gain near zero error reads higher than at large errors, because the ±5 ps cycles
give about 1.5 times their input charge at tt. The charge_pump bench takes 8 to 11 minutes a
corner, most of it in its 1085 ns transient.

## Model

The loop model (`model/pll_model.py`) runs the loop one reference cycle at a time. The DTC delays
the reference edge, the detector and pump put the measured charge as a pulse into R, C1 and C2,
whose state is updated exactly, the ring runs its division cycle at the frequency that the band
table gives at its own control voltage, which follows the filter voltage through one pole (the
ring's lag behind vctrl, through the V-to-I and the ring's supply feed), and the sampler decides with its offset, trim and seeded
noise. The linear sampled (impulse-invariant) loop gives bandwidth, peaking, the noise transfers
and the ripple jitter. Both LMS loops run on the time-domain model with the logic's own rules,
and the fractional spur is read from the output phase over whole periods. At 3700 A/(V·s) the
model gives 2.10 MHz and 1.16 dB (`tests/test_pll_model.py`, test parameter set).

The model and spur benches fit the model at their own corner from block runs in
`model/blocks.py`: all 16 bands at 0.85 V, the bands that N = 16, 18.25 and 20 need swept over
the window, the detector and pump's charge curve and its gain near zero error, the comparators'
trips, the filter from an `.ac` run, the DTC curve with the code changing every cycle, and the
sampler's offset and trim step (a ±48 ps coarse sweep, then fine sweeps). The ring's lag is the
delay and pole that the fit of each swept band finds (a grid of 2 to 40 ns poles and 0 to 16 ns
delays), summed and averaged over the swept bands. The pump deck starts from an operating point
of the bias alone, held while the rest of the deck solves with the detector in reset, because
under mismatch the whole deck's own operating point can land with the bias off; the pump's
charge each cycle is integrated by the simulator into a probe capacitor. The decks share two
ngspice processes, the ring's first. The spur bench leaves out the supply steps and the ripple,
which only the ripple figures read, and sweeps only the band that N = 18.25 needs.
A mismatch sample (signoff's SIGNOFF_SEED of 1 or more) sweeps only the trimmed spur, the one
figure its row reads, but still measures every block itself, because mismatch moves the spur
through the loop as well: with the corner's own ring, pump, filter and window around each
sample's DTC and sampler, the five samples' spurs moved by −2.24 to +1.62 dB. The ring's
response to the 10 MHz ripple is read 45 ns after the staircase reaches band 8, while the ring
still settles, so the ripple jitter carries that settling as well and reads high.
`model/noise.py` estimates each noise source at the corner, reusing the block runs for the
ring's frequency, κ, the filter and the DTC's ramp: the
ring's devices from 30 charge kicks (impulse sensitivity, 100 time steps a period) and one `.noise`
run at each of 24 points of the cycle,
the ring's feed current, vreg, the pump, the DTC and the filter resistor. Random jitter and phase
noise are estimates from simulated sensitivities and device noise, and say so.
`doc/phase_noise.png`, drawn by `model/plot_phase_noise.py`, shows phase noise by source from
the noise estimate at tt on the schematic of commit ffb0669, before the ring's final sense
mirror.

The spur sweep covers 18 fractions at N_int 16 to 19 by the rule in `pll_model.spur_fractions`:
for m = 6 to 10, k/2^m with k = 1 and with the largest odd k that keeps the spur below 2 MHz,
and the mirror 1 − k/2^m of each. The fractions are chosen by that rule, never by the result.

## Transistor loop

The loop bench starts every deck from one full operating point with `uic`, because under
signoff's `ngbehavior=hsa` the operating point of some band decks lands on a false solution
with the bias off. It tunes only the chosen band. Its tuning decks load the bias as the core
does (the pump's reference diodes on icp and icmp, and nothing beside the regulator on ireg),
because the transistor runs start from their bias levels, and read each point from a
straight-line fit of every ring edge after 35 ns. The whole core's own operating point does
not converge (source stepping meets a singular matrix in the pump), so a transistor run starts
from the operating point of the core without its ring and prescaler, which converges in a few
seconds, and takes the ring, prescaler, output buffer and serializer flop from the last point of
a running tuning deck at the chosen band and vctrl. Both states are read from ngspice's raw
files, the kit cells' inner nodes included, so the detector's flops start clear. Transistor
runs use `trtol=7` and a 25 ps step limit, which moved the three-cycle step run's per-edge
error by under 3 ps (1 % of the step) and halved its time; the settling run keeps `trtol=1`,
because at 7 its first edge moved by 27 ps and, over the whole 1.6 µs at tt, its lock figures
moved by 6.5 ps and 2.6 ppm. The lock figures come from the specification's
two-run form at every corner. The settling run lasts 1.6 µs with the ring as an XSPICE `d_osc`
fitted to the corner's tuning curve of the chosen band and the divider and accumulator in
d_cosim, while every other block is on transistors, and the 300 ps step at edge 1. The power run is two reference cycles at N = 20 with every
block on transistors, at tt.

The step run and the N-step run, ten reference cycles each with every block on transistors,
start in lock from one shared start, apply the 300 ps phase step and then the N step from 18.25
to 18.3125 at edge 1, check the division counts and the sign of the correction (read on C1, the
loop's integral), and are compared with the model edge by edge over edges 1 to 10. When the
first divider edge after the start comes before 15 ns, the swallow counter is reseated from the
first hold run just after that edge, so that edge 0 is not taken while the DTC's plates still
settle from the start's code change. For the comparison the bench runs the pump and filter decks
and a ramp of the chosen band (for the ring's lag), and takes the band's curve from its own
tuning points and the DTC's offset and LSB from its own DTC deck, with no INL; the sampler's
offset and the comparators' trips move no edge in ten cycles. The model's ring starts at the
transistors' start frequency, and the model is given the charge that the transistors' pump put
into the filter at edge 0 beyond its pump curve. The settling run's comparison takes no ring
lag, because its ring is behavioural. The step runs, the settling run and the block decks share
three ngspice processes.
Every transistor run starts from a settled ring. The running deck runs 200 ns from the ring's
kick, so that vreg has answered the ring's current. Each off band plate is then raised until its
lowest swing sits at −0.11 V, where the plates that settle first sit, and the sense supply is
set to the final level of a fit to its own settling. The deck then runs 110 ns more at the
transistor decks' 25 ps step, and the bench fits the free-running ring's drift over the last
100 ns (a Hann-weighted quadratic in edge count) and prints it as `start_drift_ppm_per_100ns`.
A start that drifts more than 50 ppm per 100 ns is refused. Over the ten cycles of a step run
that bound moves an edge by at most 10 ps, a thirtieth of the phase step, and the frequency by
at most 100 ppm, a thirty-fourth of the N step. Before this, the ss step runs started while
vreg and the off plates still moved and the ring sped up by about 650 ppm through the run, so
the ss phase step missed (`doc/failures/loop-step-start-drift.md`).
A start is accepted within 150 ppm of its target frequency, and the power run's start is
corrected once from a tuning run at the corrected vctrl. `make loop` runs the bench and then
the whole 1.6 µs transistor run at tt.

## Results in detail

`doc/results.md` holds every row at tt, ss and ff from a clean-clone run of `.ci/run`, written by
`doc/results.py` together with the table at the top of this page. Rows still open are listed,
with their reasons and best figures, in `signoff/pending`. The table below gives more of the
benches' own figures from the clean-clone run of `.ci/run` on commit 3c44e0b, with the DTC
extracted from its layout and every other block from its schematic (and the model fitted to
those blocks).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| model.jitter_ps (estimate) | ≤ 15 ps | 11.56 | 13.41 | 10.25 |
| model.jitter_feed_ps / jitter_ring_ps | | 10.22 / 5.372 | 11.83 / 6.243 | 8.876 / 5.080 |
| model.ripple_jitter_ps | ≤ 25 ps | 6.95 | 10.43 | 4.108 |
| model.lock_time_us / lms_time_us, cold start at N = 18.25 | printed | 58.78 / 2.52 | 63.9 / 9.16 | 69.02 / 13.62 |
| spur.spur_dbc, after trim | ≤ −30 dBc | −45.25 | −44.35 | −41.81 |
| spur.untrimmed_spur_dbc | printed | −14.19 | −3.254 | −5.365 |
| spur.g_error_pct | | −0.3756 | −0.3476 | −0.3423 |
| dtc.range_ns / lsb_ps, extracted | ≥ 1.25 ns | 2.416 / 2.361 | 3.750 / 3.666 | 1.589 / 1.553 |
| dtc.dnl_lsb / inl_ps / largest_step_ps, extracted | ≤ 0.25 LSB | 0.140 / 8.488 / 2.64 | 0.133 / 7.580 / 4.00 | 0.182 / 5.829 / 1.82 |
| pushing.pushing_pct, after drift removal / raw | ≤ 0.1 % | 0.0143 / 0.0369 | 0.0232 / 0.1053 | 0.0114 / 0.0160 |
| loop: band, κ, G | | 8, 0.1378 /V, 1858 | 13, 0.1157 /V, 1196 | 2, 0.1503 /V, 2828 |
| loop.start_drift_ppm_per_100ns, step runs' start | ≤ 50 | −2.32 | −4.58 | −4.38 |
| loop.phase_error_ps, settling run, last 20 cycles | ≤ 100 ps | 45.62 | 71.34 | 26.39 |
| loop.mean_phase_error_ps, the same cycles | printed | 40.80 | 65.68 | 24.62 |
| loop.frequency_error_ppm, settling run | ≤ 200 ppm | 9.394 | 9.226 | 8.463 |
| loop.phase_step_error_pct | ≤ 20 % | 9.006 | 13.75 | 8.326 |
| loop.frequency_step_error_pct | ≤ 20 % | 8.130 | 11.79 | 7.259 |
| loop.start_charge_fc, beyond the pump curve at edge 0 | printed | −24.64 | −29.98 | −21.48 |
| loop.power_mw, N = 20 at 1.00 GHz | ≤ 22 mW | 5.404 | | |

The dtc rows here are the dtc bench of `signoff/dtc.toml`; the same bench in `signoff/txclk.toml`
reads within 0.01 LSB and 0.03 ps of them. Under the five mismatch samples at tt the trimmed spur reads
−44.23, −43.98, −44.29, −44.64 and −44.39 dBc.

With the DTC extracted, the loop locks with a mean offset between ref_dly and div that it did not
have on the schematic (6.6 ps at tt), and the model's step errors grew from 1.1 to 3.4 % to 7.3
to 13.8 %. Every row still holds, the phase error with less margin, and the cause is not traced
yet (`lock_phase_offset` in `signoff/pending`). The extracted ref_dly carries 30 fF of wiring
where the schematic estimated 2 fF, and 6.3 fF of it couples to sharp and 4.4 fF to late_b,
which switch against it.

### Before and after the bench repairs

The four repairs of this revision each moved figures. The "before" figures come from the
clean-clone run of commit eecaf7e, the DTC's DNL from this revision's dtc post script on that
commit's dtc runs. Each "alone" figure comes from `signoff sim` of the repair's own commit with
the other blocks as on eecaf7e, and "now" from the clean-clone run on 7d9e2c5.

| Figure | Corner | Before | The repair alone | Now |
|---|---|---|---|---|
| loop.phase_step_error_pct (settled start) | tt / ss / ff | 4.961 / 20.62 / 1.931 | 1.606 / 3.854 / 1.780 (2ce900b) | 1.431 / 3.354 / 3.323 |
| loop.frequency_step_error_pct | tt / ss / ff | 3.405 / 18.19 / 1.583 | 1.502 / 3.054 / 1.467 (2ce900b) | 1.117 / 2.512 / 2.527 |
| dtc.dnl_lsb (binary bits) | tt / ss / ff | 0.666 / 0.476 / 0.892 | 0.120 / 0.156 / 0.190 (fbfa238) | 0.120 / 0.156 / 0.190 |
| dtc.inl_ps, end-point | tt / ss / ff | 5.236 / 2.189 / 6.357 | 4.522 / 3.007 / 3.939 (fbfa238) | 4.522 / 3.007 / 3.939 |
| dtc.largest_step_ps | tt / ss / ff | 3.78 / 5.27 / 2.78 | 2.70 / 4.48 / 1.81 (fbfa238) | 2.70 / 4.48 / 1.81 |
| dtc.range_ns | tt / ss / ff | 2.321 / 3.653 / 1.503 | 2.466 / 3.963 / 1.556 (fbfa238) | 2.466 / 3.963 / 1.556 |
| spur.spur_dbc | tt / ss / ff | −50.86 / −48.6 / −41.87 | −49.03 / −49.0 / −45.58 (fbfa238) | −44.28 / −46.39 / −45.61 |
| spur.untrimmed_spur_dbc | tt / ss / ff | −12.58 / −3.96 / −4.813 | −14.93 / −2.043 / −5.119 (fbfa238) | −14.91 / −2.088 / −5.116 |
| spur_mismatch, worst of 5 at tt | tt | −46.0 | −45.55 (fbfa238) | −44.58 |
| vco.highest_ghz (wider range) | tt / ss / ff | 1.316 / 1.014 / 1.683 | 1.401 / 1.082 / 1.785 (05c2aa0) | 1.401 / 1.082 / 1.785 |
| vco.lowest_ghz | tt / ss / ff | 0.5796 / 0.4316 / 0.7789 | 0.5716 / 0.4247 / 0.7718 (05c2aa0) | 0.5716 / 0.4247 / 0.7718 |
| vco.overlap_pct | tt / ss / ff | 54.73 / 45.94 / 59.70 | 47.71 / 33.09 / 57.79 (05c2aa0) | 47.71 / 33.09 / 57.79 |
| model.jitter_ps | tt / ss / ff | 11.45 / 13.51 / 10.29 | 11.56 / 13.41 / 10.25 (db33b59) | 11.56 / 13.41 / 10.25 |
| model.ripple_jitter_ps | tt / ss / ff | 3.444 / 9.333 / 3.104 | 6.505 / 10.09 / 3.647 (db33b59) | 6.558 / 10.13 / 3.693 |
| pushing.pushing_pct | tt / ss / ff | 0.0181 / 0.0278 / 0.0101 | 0.0143 / 0.0232 / 0.0114 (05c2aa0) | 0.0143 / 0.0232 / 0.0114 |
| loop.phase_error_ps | tt / ss / ff | 12.59 / 15.25 / 11.24 | 11.17 / 15.29 / 10.76 (settled start on eecaf7e's circuits) | 10.04 / 14.70 / 10.99 |
| loop.frequency_error_ppm | tt / ss / ff | 10.54 / 12.79 / 12.44 | 13.82 / 4.72 / 9.90 (settled start on eecaf7e's circuits) | 11.83 / 8.535 / 13.18 |
| loop.power_mw | tt | 5.048 | | 4.974 |

The spur at tt moved most. With the binary DTC alone it read −49.03 dBc and with the wider ring
alone −47.28 dBc (db33b59); together they read −44.28 dBc, still 14 dB inside the row and 9 dB
inside the stretch row. The ripple jitter at tt nearly doubled with the new ring; it also carries
the ring's settling after a band change, which `signoff/pending` lists as ripple_pushing_fit.

### The ring's range at doubled wire loads

Each of the ring's six wire loads is an estimate of a metal1 route: the kit's Magic extraction
rules give 25.78 aF/µm² of area and 40.57 aF/µm of fringe on each edge, so 85 aF/µm at 0.14 µm
and 107 aF/µm at 1 µm, over 24 µm for each ring node, 94 µm for ring_supply at 1 µm wide, 59 µm
for iring and 35 µm for vco. The vco bench doubles all six with `--at ring_wire_scale=2`. Before
the range was widened, the ring read 0.9532 GHz highest at ss (missed) at doubled loads. The
figures below are from `signoff sim` of the vco bench on 05c2aa0 (`doc/failures/ring-range-wire-loads.md`).

| Loads | Figure | tt | ss | ff |
|---|---|---|---|---|
| nominal | lowest_ghz / highest_ghz | 0.5716 / 1.4006 | 0.4247 / 1.0818 | 0.7718 / 1.7847 |
| nominal | overlap_pct / band_step_pct | 47.71 / 5.800 | 33.09 / 5.980 | 57.79 / 5.517 |
| doubled | lowest_ghz / highest_ghz | 0.5457 / 1.3065 | 0.4079 / 1.0145 | 0.7321 / 1.6588 |
| doubled | overlap_pct / band_step_pct | 50.23 / 5.669 | 36.30 / 5.869 | 58.78 / 5.405 |

At nominal loads the ends now hold with 8.2 % margin at the ss top and 3.5 % at the ff bottom,
and at doubled loads with 1.45 % and 8.5 %. A drawn ring still has to be checked on this bench
from its own extracted netlist, because an extracted ring commonly runs at 0.45 to 0.8 of its
bare schematic.

## Simulation time

signoff runs the benches side by side. Alone on this session's 8-core machine, the clean-clone
run of `.ci/run` on commit 7d9e2c5 took 424 s (7.1 minutes) and 43.3 CPU minutes (42.6 user, 0.7
system): 28 s of tests, 322 s of specification rows and 73 s of planted faults, with the DTC's
configuration beside them. That is inside the 45 minutes and 200 core-minutes that CI aims at,
and on a 2-core machine the same CPU would take about 22 minutes.

The session that drew the DTC had a much slower machine. There the clean-clone run on commit
3c44e0b, with the DTC extracted, took 6411 s (107 minutes) and 523 CPU minutes, and the one on
88cf8ea, with the same circuits and layout, 5332 s (89 minutes) and 516 CPU minutes. The two
ran side by side for 56 minutes, and they printed the same figures to the last digit. Either
is close to CI's 120-minute limit (`ci_time` in `signoff/pending`). The section below gives what
the layout itself costs.

This machine is a virtual one whose speed drifts by up to a quarter within an hour (the same
dtc bench took 35 and 43 CPU s at tt an hour apart), so before and after were measured side by
side. Started together, the clean-clone runs of d1964e9 and 7d9e2c5 spent 67.9 and 55.3
CPU minutes (0.81 of it), each slower than alone because the two shared the machine. The table gives each bench's CPU seconds (user and system) from
`signoff sim signoff/txclk.toml BENCH --corner C -j 1`, each bench run on both trees at the same
time, two such pairs at once, with LOOP_SIMULATIONS=2.

| Bench | Runs in CI | d1964e9, tt / ss / ff | 7d9e2c5, tt / ss / ff |
|---|---|---|---|
| loop | 3 | 312 / 247 / 260 | 313 / 243 / 265 |
| model | 3, and 3 more under filter_short before | 113 / 103 / 121 | 107 / 99 / 117 |
| spur | 3 | 84 / 80 / 96 | 75 / 72 / 89 |
| spur at tt with its five mismatch samples, in one run | 1 | 543 | 477 |
| vco | 3 | 33 / 35 / 36 | 32 / 34 / 36 |
| pushing | 3 | 45 / 45 / 55 | 45 / 42 / 52 |
| dtc | 9: both configurations and dtc_msb_open | 39 / 39 / 39 | 37 / 38 / 42 |
| logic | 2: the rows and logic_sign | 178 | 98 |
| bias_noise | 6: the row and filter_short | not built | 1.2 / 1.5 / 1.4 |
| sampler_offset, ten mismatch samples at tt | 1 | not built | 35 |

The cuts moved no figure of the model, spur, loop or logic benches (each compared to the last
digit before and after the cut on the same circuits). Two of the sampler_offset bench's ten
samples moved by one step of its bisection, so sampler_offset_sigma went from 4.661 to 4.662 ps.
The logic bench's short_dtc_ff case now reports its own result, which a case-name clash had
overwritten (`doc/failures/logic-bench-case-filter.md`). The figures that moved in this revision
moved with the design changes above, not with the cuts.

The CPU did not fall to half. The loop bench's transistor runs, which the specification sets,
and the block decks that the model, spur and loop benches and each spur sample must run again
for themselves set a floor above it. `doc/failures/ci-cpu-halving.md` records the three attempts,
and `signoff/pending` keeps the halving as ci_cpu_half.

Two budgets are set aside for what follows: the DTC layout's checks and the extracted DTC in
every bench may add at most 20 CPU minutes, and the logic's OpenROAD flow at most 20, so the
whole run stays near 83 CPU minutes, about 42 minutes of wall time on a 2-core machine.

### What the DTC layout costs

The machine of the session that drew the DTC is much slower: the dtc bench on the schematic of
commit 381105b took 210 CPU s at tt alone on it, against 37 s in the table above. The table
gives each bench's CPU seconds at tt, from `signoff sim signoff/txclk.toml BENCH --corner tt -j 1`
on commit 381105b (schematic DTC) and on the layout of this revision (extracted DTC), the two
run side by side. The extracted figures for the model, spur and loop benches come from the
layout before its sharpener was redrawn, which has the same devices and nearly the same wiring.

| Bench, tt | Runs in CI | Schematic DTC | Extracted DTC |
|---|---|---|---|
| dtc | 6: both configurations | 281 | 538 |
| model | 3 | 1135 | 1315 |
| spur | 3, and its five mismatch samples at tt | 761 | 961 |
| loop | 3 | 3442 | 3943 |

The layout's own checks add about 80 s of wall time (drc 29 s, lvs 26 s and pex 26 s in the
clean-clone run on 3c44e0b) and the planted layout fault 85 s. The extracted DTC costs more
because every column has its own switch and keepers (108 plate devices where the schematic had
30 device lines), and because the 308 dummy capacitors and about 600 wire capacitors come
along. Counting each bench's difference at tt for every corner it runs at, the layout adds
about 89 CPU minutes to a run of `.ci/run` on this machine. The clean-clone run on 3c44e0b took
6411 s and 523 CPU minutes, the last 56 minutes of it beside a second run, so the layout is
about a sixth of it. On the machine on which the 20 CPU-minute share was set, which ran the
dtc bench 5.7 to 7.6 times faster, the same work would take about 12 to 16 CPU minutes, but
that was not measured (`layout_cpu` in `signoff/pending`).

Earlier sessions' machines took 50 to 97 minutes of wall time for nearly the same benches (549
CPU minutes for commit cabd1dd on one of them), so only runs made side by side on one machine
can be compared.

## Documents

- `doc/design_review.rst`: the cases found in the plan and in the reviews of the first loop,
  their fixes and what covers them.
- `doc/failures/`: short notes on design failures met, each with its cause and fix.
- `doc/results.md`: the results table of the clean-clone run, written by `doc/results.py`.
