# DTC off plates that remembered their history

A switched-off bit left its plate floating, held only by the capacitor to the ramp, the
switch's junction and its leakage. The plate's level, and with it the off-bit load on the
ramp, then depended on how long the bit had been off and from which state. The design
review (case L25) found a sweep that started with bits off about 9 ps from one that started
with them on. In the
loop a bit can stay off for more than a millisecond at small fractional offsets, far longer
than any bench ran.

Each bit now has a minimum NMOS keeper from its plate to the ramp, gated by the inverted code.
While the bit is off and the ramp rests low, the keeper joins plate and ramp, so the capacitor
holds no charge of its own from cycle to cycle and leakage cannot build up. The keeper is off
near the top of the ramp and carries only the share of the swing that the plate's own
capacitance takes during the fall, so it does not load the ramp.

The dtc bench starts from an operating point with every bit off, which is the state an
unbounded off-time at rest leads to, and runs code 511 (MSB off) for six cycles before it
turns the MSB on. `history_shift_lsb` compares the sixth of those cycles with code 511 one
cycle after code 512. The MSB plate relaxes from its operating-point level with a time
constant of a few cycles, so a longer off-time only brings the two closer.

The figures below come from the dtc bench on the schematic with the keepers.

| Corner | Plate at the first cycle | Plate at the sixth cycle | One cycle after 512 | history_shift_lsb |
|---|---|---|---|---|
| ss | -396 mV | -172 mV | -129 mV | 0.190 |
| ff | -229 mV | -151 mV | -165 mV | 0.051 |

Plate levels are read against the ramp just before the reference edge. If you resize the
switches or the keeper, check that the sixth-cycle level is still moving toward the one-cycle
level and that the shift stays below 0.5 LSB at ss.
