# DTC layout: one plate net per column

Each column of the drawn bank has its plate line, its switch and its two keepers, and nothing
joins the plates of one bit's columns. They move together, because every column of a bit has
the same gate, code_b and ramp, so the circuit works as if they were one net.

## Failure

The schematic had one plate net per bit, so the first LVS of the bank, through
`signoff extract`, found one plate net per column in the layout where the schematic had one per
bit, and no two columns of a bit in parallel:

> cap_mim_m3_1: 37 in the layout, 11 in the schematic (parallel ones as one); nfet_01v8: 72 in
> the layout, 20 in the schematic (parallel ones as one); pfet_01v8: 36 in the layout, 10 in
> the schematic (parallel ones as one)

Joining a bit's columns would take a bus across the bank whose length follows the spread of
the bit's columns, not its units, which is the fixed plate wiring the bank is drawn to avoid.

## Fix

The schematic now draws the bank as the layout does. `dtc_column` is one column's switch and
keepers, sized per unit, with its own plate, and `dtc_driver` is a bit's input inverter and
driver. Bits 5 to 9 are 1 to 16 columns of 32 units, and bits 0 to 4 one column each. The
plates are named plate<bit>_<column> in both views, and the benches that read a plate name
column 0. No plate device is wider than 24 µm, so none takes `nf`.
