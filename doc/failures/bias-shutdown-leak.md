# Bias drew 90 µA with enable low

With enable low the bias still drew 90 µA from vdd, although every output was off. The shutdown PMOS lifts the mirror gate towards vdd, but the low-threshold input pair has its gates on the emitter nodes, which are at 0 V. The pair therefore conducted from the raised mirror gate into the amplifier's NMOS loads, and the loads pulled the mirror gate back down to 1.39 V. A pull-down on the load gate only moved the leak elsewhere, to 79 µA.

The amplifier loads now return to vss through a switch that opens with enable. With enable low the bias now draws 0.05 nA at tt and below 3 nA at 125 C.

When you add a shutdown switch, solve the operating point with enable low and read the supply current. A node forced to a rail can still feed a path that you did not cut.
