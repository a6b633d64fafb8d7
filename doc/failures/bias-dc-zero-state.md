# Whole-core operating point showed the bias at zero current

An operating point of the whole synthesiser core at tt, ss, ff and the cold ss crossing came out with vref_reg below 35 µV and vreg near 0.39 V. The deck used `.options bypass=1`, and ngspice reported that dynamic gmin stepping failed and true gmin stepping completed. The result is not a state of the circuit. At tt the bias's enable inverter output sat at 0.77 V with its input at vdd, its NMOS sank 186 µA that no device supplied (every gate current on that node is zero), and vdd delivered 258 mA. The same deck with `bypass=0` finds the bias at its working point at all five corners (vref_int 0.683 to 0.702 V, as in the bias alone).

The bias itself has no zero-current state. With the mirror gate forced from 0.3 V to vdd, the current that the loop returns changes sign only once, at the working point, at every corner and at both crossings. With the core off, the start-up pulls 22 to 47 µA out of the mirror gate. The start-up circuit was therefore left as it was.

If an operating point of a large deck puts the bias at zero, check the supply current and the enable inverter before you change the circuit, and rerun without device bypass. Note that gmin and source stepping also fail on the whole core without bypass, and the default transient operating point stops after 10 µs, before the 1 MΩ and 60 pF filter on vref_reg has settled, so read vref_int rather than vref_reg in that result.
