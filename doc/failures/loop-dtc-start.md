# Loop: DTC plates at the start of a run

The loop decks start from an operating point in which the reference rests low. The DTC's
ramp then sits at vdd and the plates of its switched-off bits sit at 0 V, so each off
capacitor starts with the full supply across it. In a running DTC the keepers short every
off capacitor while the ramp rests low, and the plate follows the ramp up, so the capacitor
holds almost no charge. On the first reference edge the charged off capacitors load the ramp
as if they were switched on. In the settling run at ss, ref_dly edge 0 came 1.3 ns late and the
first error read -1316 ps where the aligned start called for 0.

The loop decks now start every off plate at the ramp's level. In the same run, edge 0 then
read +9.7 ps.

If you change the DTC's keeper or its bank, look at the first reference edge of a deck that
starts from an operating point, not only at the later ones.
