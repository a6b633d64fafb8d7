# DTC layout: each column's own wiring weighed on the small bits

The DTC's bank is drawn as columns of up to 32 unit capacitors. Bits 5 to 9 are whole columns,
and bits 0 to 4 are one shorter column each, so every unit carries one pitch of its plate line
and the plate's wiring inside the array grows with the bit. Each column also has wiring of its
own outside the array: the plate line's way out through the bottom row of dummies, its drop to
the devices and the bar across their drains.

## Failure

In the first drawn bank this wiring coupled about 1.2 fF to the ramp and 0.8 fF to nets that
hold still during the ramp, once for each column. Wiring to the ramp adds to a bit's weight and
wiring to a still net takes from it, so each column weighed about 0.4 fF more than its units.
The small bits have one column for 1 to 16 units and the large ones one for every 32, so the
small bits came out heavier per unit, which is the fault that bent the bit weights before the
bench repairs. `layout/plate_caps.py` read these step errors at the carries from the extracted
layout (Magic, capacitance only, through `signoff extract signoff/dtc.toml dtc`), in units of one
capacitor with its wiring (10.56 fF):

| Carry into bit | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|
| Without the vss plates | -0.063 | -0.092 | -0.160 | -0.154 | -0.143 | -0.140 | -0.146 |
| With them | -0.005 | -0.006 | -0.045 | -0.039 | -0.028 | -0.027 | -0.033 |

The first row comes from the same layout with the vss plates left out of `layout/dtc.tcl`.

Two neighbours also moved single columns. A bit 6 column beside a fixed-load column, whose top
plates are on vss, read 0.37 fF light, and the first column with devices read 0.37 fF light
because no ramp strip ran down beside it.

## Fix

- A vss plate on metal3 lies under each column's plate line between the array and the bank.
  It adds about 0.3 fF of still coupling to every column alike, so a column's own wiring now
  adds about as much to its weight as it takes away.
- The fixed load sits in the two outermost columns.
- A fixed column keeps its ramp strip and ramp bar down to the bank, so the column beside it
  has the same neighbour as every other.

If you change anything in a column's wiring outside the array, run `make plate-caps` and keep
the worst carry error within about 0.05 LSB before you simulate.
