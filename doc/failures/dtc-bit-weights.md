# DTC bit weights not binary

The DTC's ten bits switch binary groups of one unit capacitor (a 2 by 2 µm MIM). An off
bit's plate is held at the ramp by a transmission-gate keeper, so the off bit still loads
the ramp with its plate's own capacitance: the switch's junction and overlap, the keeper's
junctions and channel, and the wire. A bit's weight is its capacitor less that off-state load, so the
weights stay binary only while every plate's load is the same share of its capacitor.

## Failure

The keepers were 0.42 µm on bits 0 to 4 and about 0.04 µm a unit on bits 5 to 9, and the
switch's drain perimeter was drawn for folded fingers, so the small bits carried far more
plate load per unit than the large ones. Each step then grew by a fraction of a picosecond
for every low bit that a carry cleared. In the dtc bench the step from 511 to 512 read
3.78 ps at tt against an LSB of 2.27 ps, and the worst DNL over the measured steps was
0.67 LSB at tt and 0.89 LSB at ff.

## Fix

Every device on a plate is now sized per unit and multiplied by the bit's units, junction
areas and perimeters included: 0.75 µm of switch and 0.42 µm on each side of the keeper for
each unit capacitor, with the wire load already 0.2 fF a unit. Bit k is then 2^k copies of
one unit cell. The MSB's keeper is 215 µm a side, in four fingers, like its switch.

Two more changes were needed, found on working-tree variants of this change (dtc and spur
benches, schematic):

- The falling ramp drags the switch and keeper gates through the devices' own capacitance.
  A gate whose driver is weak against its load follows a little, which makes its bit
  heavier. With the old drivers (about 100 µm of gate per µm of NMOS on the large bits, far
  less on the small ones) bits 6 to 9 came out 0.4 to 0.9 % heavier per unit than bits 1
  to 4, which left 0.43 LSB of DNL at tt. From bit 3 up, each driver and input inverter now
  drives 12 to 15 µm of gate per µm of NMOS. The MSB's input inverter (24 µm NMOS, 48 µm
  PMOS) loads its code pin with about 72 µm of gate, so the logic's code register needs a
  driver of reasonable strength there.
- The full-size keepers load the ramp more, on and off, so the LSB fell by 13 to 15 %. At
  ff the spur bench's calibration then ran G into its end at N = 16.98. The delay NMOS is
  now 6.5 µm in place of 8 µm. The keepers' own junctions also slow the ramp at code 0, so
  the fixed load was cut from 256 to 64 units. With 256 units the longest delay at ss was
  6.95 ns, and the code would have changed 0.8 ns before the reference falls.

## Results

Before is commit eecaf7e, after is the commit that adds this note. All dtc bench figures come
from the schematic, through `signoff sim signoff/txclk.toml dtc --corner C --samples 0 -j 1`.
The before DNL was computed with the new post script from the delays of the same runs.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| range_ns | 2.3208 | 2.4661 | 3.6532 | 3.9631 | 1.5029 | 1.5564 |
| lsb_ps | 2.2686 | 2.4106 | 3.5710 | 3.8740 | 1.4691 | 1.5214 |
| dnl_lsb | 0.666 | 0.120 | 0.476 | 0.156 | 0.892 | 0.190 |
| inl_ps (end point) | 5.236 | 4.522 | 2.189 | 3.007 | 6.357 | 3.939 |
| largest_step_ps | 3.780 | 2.700 | 5.270 | 4.480 | 2.780 | 1.810 |
| d0_ns | 1.3379 | 1.5241 | 1.9020 | 2.0784 | 0.9481 | 1.1309 |
| history_shift_lsb | 0.031 | 0.033 | 0.073 | 0.070 | 0.007 | 0.007 |
| power_mw | 0.9942 | 0.9013 | 1.0041 | 0.9009 | 0.9601 | 0.8838 |
| bench CPU (s, user + system) | 39.8 | 36.9 | 40.0 | 36.3 | 39.8 | 36.0 |

The spur bench (`signoff sim signoff/txclk.toml spur --corner C --samples 0 -j 1`) fits the
model to the schematic's block decks at each corner.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| spur_dbc | -50.86 | -49.03 | -48.6 | -49 | -41.87 | -45.58 |
| untrimmed_spur_dbc | -12.58 | -14.93 | -3.96 | -2.043 | -4.813 | -5.119 |
| g_error_pct | 0.2111 | -0.2175 | 0.3267 | 0.2536 | -0.3921 | -0.2841 |
| bench CPU (s, user + system) | 86.1 | 85.7 | 85.1 | 80.5 | 103.8 | 98.2 |

The model bench (`signoff sim signoff/txclk.toml model --corner C --samples 0 -j 1`) keeps
its bandwidth, peaking and total jitter to the printed digits at every corner. These figures
moved:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| jitter_dtc_ps | 0.05729 | 0.06585 | 0.08061 | 0.09085 | 0.04929 | 0.05765 |
| ripple_jitter_ps | 3.444 | 3.498 | 9.333 | 9.376 | 3.104 | 3.15 |
| lock_time_us | 63.9 | 69.02 | 63.9 | 63.9 | 76.7 | 71.58 |
| lms_time_us | 8.76 | 7.84 | 9.68 | 10.08 | 15.12 | 14.08 |
| bench CPU (s, user + system) | 118.8 | 106.9 | 105.6 | 104.9 | 131.4 | 133.6 |

The dtc bench's DNL covers the major carries from 2^k − 1 to 2^k, the carries into bits 3
to 8 with every higher bit set, and the steps next to both ends. The model bench's DTC deck
fits bit weights and a cubic bow to about 30 codes, which gives a curve for all 1024 codes.
Its worst DNL over every step (from the spur bench's deck, end-point LSB) is:

| Corner | Fit before | Fit after | Fit misfit after |
|---|---|---|---|
| tt | 0.921 (15 to 16) | 0.263 (511 to 512) | 0.61 ps |
| ss | 0.523 (559 to 560) | 0.176 (511 to 512) | 0.48 ps |
| ff | 0.910 (511 to 512) | 0.362 (511 to 512) | 0.47 ps |

The fit reads higher than the dtc bench. Its misfit is 0.12 to 0.31 LSB, and the deck's own
steps between adjacent codes scatter by as much (the step from 1021 to 1022 gives a DNL of
−0.375 LSB at ff, where the dtc bench reads 1.50 ps against a 1.52 ps LSB). The step from
511 to 512 measured in the same deck gives a DNL of 0.133, 0.169 and 0.323 LSB at tt, ss
and ff.

Under the five mismatch samples at tt (`--corner tt --samples 5`) the trimmed spur reads
−45.55, −46.91, −46.49, −48.69 and −47.68 dBc after the change, against −30 dBc. At ss with
1.71 V and −40 °C (`--at temp=-40`) the dtc bench gives a DNL of 0.464 LSB before and 0.094
LSB after, and an INL of 29.425 and 29.811 ps (see the note on the cold bow).

At ss the code now changes 8.31 ns after the reference edge at code 1023 (7.82 ns before),
1.69 ns before the reference falls. With the gates written out from the dtc bench at ss,
the switch and keeper gates of bits 0, 5 and 9 settle within 1 % of their rails by 1.43 ns
after the code changes, and the MSB's switch gate by 0.58 ns (2.14 ns before).

If you resize a bit, keep its plate devices per unit and its drivers at the same gate load
per µm, and run the dtc bench at ff, where the DNL is largest. The layout must keep the
plate wiring per unit as well.
