# DTC delay after a code change with the ramp resting above ground

Once the discharge stopped after ref_dly (see the DTC power note), the ramp rested at 0.26
to 0.53 V at tt, depending on the code, instead of at ground. The dtc bench then gave a
history shift of 0.583 LSB at tt: code 511 one cycle after code 512 ran 1.4 ps early
against the sixth cycle of code 511.

Two things remembered the previous cycle, and both came from the recharge starting at a
level that followed the code:

- The NMOS keeper let the off MSB plate go near the top of the recharge, where its lag
  behind the ramp depended on how fast the ramp was rising there. The plate ended 6 mV
  lower after a code change than in steady state.
- The ramp's rise couples into the sharpener's quiet supply through the first stage's PMOS.
  With a 7 µA sink the quiet node had not settled by the next edge and sat 0.8 mV higher
  after a code change.

Each keeper is now a transmission gate, so the off plate follows the ramp over the whole
swing and its level at the top no longer depends on the start. The quiet node's sink is
16 µA, and a 40 µm follower keeps the node near 0.25 V below vdd at that current. The dtc
bench gives 0.031 LSB at tt with both changes.

The keepers are scaled with the bit (215 µm each side for the MSB) so that a plate opened at the rest
level evens out with the ramp well before the recharge. Keep them scaled if you move the
code change later in the cycle.
