# DTC switches with nf fail at the fast corner

The first bank used multi-finger switches (`nf` = 2 to 128). At ff and -40 °C, ngspice
stopped with "u0 at current temperature is not positive" on the 6 µm switch. The kit picks
the model bin from the total width but evaluates the bin's size terms with the finger
width, so a 6 µm device with `nf=2` is computed as a 3 µm device from the 5 to 7 µm bin,
and the extrapolation fails at low temperature.

Give every device `nf=1` and describe the folded layout through `ad`, `as`, `pd` and `ps`
instead. If you change a width, run the dtc bench at ff once before anything else, since
only that corner shows the error.
