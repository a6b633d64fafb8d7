# Parking buffer on long pulses

The pump steers each idle source onto a buffer node that follows vctrl, so the source
drains stay at the vctrl level. While one source was on, the other one drew its whole
current (about 480 µA) from that buffer, whose follower can supply 20 µA into 2 pF. The
buffer ran to a rail within a few nanoseconds. The parked drains then swung with it and
coupled into the mirror gates, and the replica loop that sets the down source slewed as
vctrl moved by up to 40 mV/ns during the pulse. In the charge sweep of the charge_pump
testbench at tt, with the earlier schematic, a +5 ns error gave 2311 fC and a −5 ns error
−2785 fC (19 % apart), and the zero-error cycle after ±10 ns carried +46 and −62 fC against
−5 fC.

Three changes mend it:

- A buffer source and a buffer sink, equal to the main sources, switch onto the buffer on
  their own copies of the up and down gates and return the parked source's current, so the
  buffer holds on pulses of any length. When idle they spill into each other on a node
  held at vctrl by a second follower.
- The spill node goes to a rail while only one of them is on it, so each takes its gate
  through its own 50 kΩ low-pass and its kick stays off the main mirror gates.
- The replica loop follows vctrl through a 100 ns low-pass (50 kΩ, 2 pF). Without it the
  down source carried 15 to 50 % more charge than the up source beyond ±5 ns.

In the same sweep at tt, ±5 ns now give +2320 and −2284 fC and ±10 ns +4625 and −4515 fC,
so the curve is symmetric within 2.4 % and proportional up to ±10 ns. The zero-error cycle
after ±10 ns carries −14 and +14 fC. The buffer source and sink add about 0.5 mA from vdd.

The first version drove the buffer source and sink switches from the main switch gates.
The doubled load slowed those edges and raised the gain near zero error from 589 to 657 µA,
so keep their gates separate if you rework the drive.
