# Loop: operating point of the whole core

Every transistor run of the loop bench started from an operating point of the whole core
(about 5900 equations). That point does not converge by Newton's method. ngspice then tries
dynamic gmin stepping, true gmin stepping and source stepping, which all fail (source
stepping reports a singular matrix at `xcore.xcharge_pump.source_gate`), and it falls back
to its transient operating point. At tt on a loaded machine this took 9.4 minutes in a bench
run, and a copy of the same deck was stopped after 14 minutes without a result.

The runs also started badly. The operating point listing leaves out the kit cells' inner
nodes (`a_N_N#`), so under `uic` they started at 0 V. The detector's kit flops then came up
set as their reset released, dn rose about 0.4 ns into every run with no divider edge, and the
opening reference edge that answered it put about 1 pC into the filter before the step runs
began. The ring's frequency in the hold run was read from that disturbed vctrl (-13038 ppm
after the preset, -6757 ppm after the correction, tt, schematic).

The transistor runs now start from two smaller states:

| Part | Source |
|---|---|
| bias, regulator, DTC, detector, sampler, pump, filter, swallow counter | operating point of the core without its ring and prescaler (3.2 s, 182 iterations), with div held high and vco and pout held at the ring's levels |
| bias, regulator, ring, prescaler, output buffer and serializer flop | last point of the 60 ns tuning run at the loop's own band and preset |

Both states are read from ngspice raw files, which hold every node, the kit cells' inner
nodes among them, and `.ic` sets those inner nodes. In the same hold run at tt the detector
stays clear, vctrl holds its preset within 0.3 mV over 8 ns, and the ring's first periods are
1094.6 to 1097.1 ps against the target's 1095.9 ps.

The models' body nodes (`#body`, `#dbody`, `#sbody`) cannot take an `.ic` and still start at
0 V. They settle within the first picoseconds.
