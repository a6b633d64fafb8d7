# DTC off plates that remembered their history

A switched-off bit left its plate floating, held only by the capacitor to the ramp, the
switch's junction and its leakage. The plate's level, and with it the off-bit load on the
ramp, then depended on how long the bit had been off and from which state. The design
review (case L25) found a sweep that started with bits off about 9 ps from one that started
with them on. In the
loop a bit can stay off for more than a millisecond at small fractional offsets, far longer
than any bench ran.

Each bit now has a keeper from its plate to the ramp, gated by the inverted code. It began
as a minimum NMOS and is now a transmission gate scaled with the bit (0.42 µm each side for
every unit capacitor, 215 µm for the MSB), because the ramp no longer rests at ground (see the note on the ramp's rest
level). While the bit is off, the keeper holds the plate at the ramp's level over the whole
swing, so the capacitor holds no charge of its own and leakage cannot build up. The plate
then carries only its own small capacitance along with the ramp.

The dtc bench starts from an operating point with every bit off, which is the state an
unbounded off-time at rest leads to, and runs code 511 (MSB off) for six cycles before it
turns the MSB on. `history_shift_lsb` compares the sixth of those cycles with code 511 one
cycle after code 512. With the transmission gate the MSB plate sits at the ramp's level from
the first cycle on, so a longer off-time changes nothing.

The figures below come from the dtc bench on the schematic with the transmission-gate
keepers.

| Corner | Plate at the first cycle | Plate at the sixth cycle | One cycle after 512 | history_shift_lsb |
|---|---|---|---|---|
| tt | 0.0 mV | 0.0 mV | 0.0 mV | 0.031 |
| ss | -0.1 mV | -0.1 mV | -0.1 mV | 0.073 |
| ff | 0.0 mV | 0.0 mV | 0.0 mV | 0.007 |

Plate levels are read against the ramp just before the reference edge. If you resize the
switches or the keeper, check that the plate still sits at the ramp's level and that the
shift stays below 0.5 LSB at ss.
