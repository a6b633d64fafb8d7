# Slow V-to-I node after a wider sense mirror

A 160/2 um sense mirror, chosen for the native's drain room at 1.71 V, put about 5 pF of gate
capacitance on the sense diode's node, which the diode drives with about 0.3 mS. The node's
time constant grew from about 5 ns to about 15 ns. The loop bench's tuning runs read the ring
35 ns after each step of vctrl, so the V-to-I current had not settled and the tuning curve was
off. In the whole core the ring then ran 8273 ppm fast at the preset and still 5113 ppm fast
after the one correction (loop bench, tt, schematic). The same pole, near 10 MHz, also sits in
the loop's tuning path and takes phase margin.

The sense pair is now 80/1.5 um, with 1.5 times the gate area of the first 40/2 um pair. An
80/1 um pair would settle as fast as the first one, but at 1 um the copy's channel-length
modulation compresses the V-to-I current at the top of the window.

When you resize a device on the V-to-I path, compare its node's time constant with the 35 ns
that the tuning runs allow and with the loop's bandwidth.
