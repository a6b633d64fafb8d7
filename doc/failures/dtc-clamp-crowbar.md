# DTC clamp fought the recharge

When the ramp clamp grew to 96 µm, the DTC drew 0.85 mW at code 0 and tt, against 0.72 mW
before. Its gate was the AND of a delayed ref_dly and drive, so after the reference fell
it stayed on for two gate delays after drive had already turned the 72 µm PMOS on, and
the two devices shorted vdd to ground for that time.

The stack now takes ref in place of drive, which releases the clamp two stages earlier,
together with the start of the recharge. Power at code 0 fell to 0.63 mW at tt and the
curve did not change. If you move the clamp's inputs, measure the DTC supply current at
code 0, where this loss is the largest share.

The clamp has since been removed. The delay NMOS is now turned off after ref_dly rises,
through a NAND of drive and the inverted ref_dly, and the ramp rests where it stops.
