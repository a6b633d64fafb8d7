# Bias outputs dipped when fast_start fell

When fast_start fell, icp, ireg and icmp dipped by up to about 19 % and took about 0.3 µs to
recover. The ten boost sources that add 100 µA to the 50 µA leg during start-up shared their
gate with every mirror in the bias (pgate), and they were cut by a PMOS switch in their drain.
When that switch opened, the ten drains rose from about 1.2 V to vdd within 2 ns and the
devices left saturation. Their gate-drain charge lifted pgate by 35 mV at tt, so every PMOS
copy lost current, and the bandgap amplifier needed about 0.3 µs to pull pgate back. In a
probe of the bias testbench's enable run at tt, icp fell from 9.73 µA to 7.93 µA 9 ns after
the release.

The boost sources now take their gate from pgate through a minimum transmission gate that
opens with fast_start. One inverter later a small PMOS pulls their gate to vdd, which stops
the boost current. The drain switch is now held on, so the drains stay near ngate50 and the
boost current during start-up is what it was. Nothing on pgate swings at the release. In the
same probe pgate moves by less than 1 mV and icp by less than 0.2 %. A first version without
the drain device gave the boost sources 0.15 V more drain voltage, and the ring current at
the release came out 0.47 % above its final value at tt instead of 0.27 %.

The bias testbench gives these worst deviations of any output after the release, from the
final values. They include the slow settling of iring through its filter.

| Corner | Before | After |
|---|---|---|
| tt | 18.6 % | 0.28 % |
| ss | 18.0 % | 0.40 % |
| ff | 19.2 % | 0.22 % |

Note that ngate50 still rises for a few nanoseconds after the release, because the boost
diodes leave before the boost current stops. The ring filter's switch is opening at the same
time and the 60 pF holds iring_gate, so the ring current does not see it. If you change the
order of these switches, read iring_gate as well as the mirror gates across the release.
