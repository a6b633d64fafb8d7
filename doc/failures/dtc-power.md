# DTC power over its budget

The DTC drew 1.36 mW at mid code at tt (dtc bench, schematic) against its 1 mW budget.
Almost all of it is the recharge of the ramp, which fell to ground every cycle, so each
cycle took C·vdd² from the supply with about 7 pF on the ramp at mid code (the fixed load
of 256 units, the MSB's 512 units and the plates' own capacitance).

## Attempts

All figures are from the dtc bench at tt on the schematic, run on the variant named.

| Variant | power_mw | inl_ps | history_shift_lsb |
|---|---|---|---|
| First design | 1.3608 | 3.514 | 0.051 |
| With the supply sensitivity fix (quiet sharpener supply, lvt discharge) | 1.3220 | 3.577 | 0.052 |
| As above, fixed load cut from 256 to 64 units | 1.0338 | 9.755 | 0.056 |
| Discharge stopped after ref_dly, clamp removed, NMOS keepers scaled with the bit | 0.9701 | 4.107 | 0.583 |
| As above, transmission-gate keepers | 0.9771 | 6.232 | 0.508 |
| As above, quiet sink 16 µA in place of 7 µA | 1.0089 | 9.460 | 0.130 |
| As above, follower 40 µm in place of 10 µm | 0.9770 | 5.606 | 0.036 |
| As above, sharpener NMOS 10 µm in place of 6 µm (the design) | 0.9942 | 5.236 | 0.031 |

Cutting the fixed load brought back the sharpener's bow, so the fixed load stays at 256
units. The power now comes from the ramp's swing instead. The delay NMOS is turned off a few
gates after ref_dly rises, so the ramp rests near 0.4 V, and the recharge starts from there.
The history that this brought in is described in the note on the ramp's rest level.

The design draws 0.9942, 1.0041 and 0.9601 mW at tt, ss and ff (dtc bench, schematic).
The budget is set at tt, where the margin is small (6 µW). Measure the power at mid code again whenever you add a
device that switches every cycle or load the quiet supply.

Since the bits were made binary (see the note on bit weights), the full-size keepers slow
the ramp at code 0 by themselves, so the fixed load is 64 units again, with the delay NMOS
at 6.5 µm. The DTC then draws 0.9013, 0.9009 and 0.8838 mW at tt, ss and ff (dtc bench,
schematic).
