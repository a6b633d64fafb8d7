# DTC bench: the run ended before a slow DTC's last divider fall

The dtc bench places each divider pulse from the delay that its first short run measures
(d0 + code × slope) and reads the divider's fall after ref_dly in every cycle. Its sequence ran
to 1352 ns, which left the last cycle's divider fall about 0.6 ns inside the run for the ss
DTC of commit fbfa238 (d0 2.08 ns, 3.96 ns of range). Under the planted fault dtc_msb_open
the MSB capacitor loads the ramp at every code, d0 rises to 4.31 ns at ss, and the last fall
came after the end of the run. The bench then stopped with "no div fall at edge 67", so the
clean-clone run of commit 8764190 read no dtc_range value at ss and signoff did not count the
fault as caught, although the row failed at tt (0.90 ns) and ff (0.53 ns).

The run now ends with the sequence's last reference cycle, at 1361 ns, so any delay up to
about 17 ns keeps its divider fall inside it. The design's figures at ss are unchanged to the
last digit (range 3.9631 ns, DNL 0.156 LSB, `signoff sim` at ss). Under the fault the bench now
reads 1.527 ns at ss, which meets dtc_range, and 1621 LSB of DNL, which misses dtc_dnl, so the
fault fails dtc_range at tt and ff and dtc_dnl at every corner.
