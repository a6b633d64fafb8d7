# Bias start-up at the corners and crossings

Three faults showed up in the supply-ramp start-up runs.

At the ff corner with 125 C and 1.71 V, the core lingered at about a quarter of its current for 5 µs, long after the start-up circuit had let go, and vref_reg was still 22 % low when fast_start fell. At that current the amplifier's tail, which is a copy of the core current, gives too little current to move its output. About 1 µA now reaches the tail through a 0.5 MΩ resistor from enable, so the amplifier stays awake whatever the core current.

With the first start-up circuit, which pulled the mirror gate straight to ground, and later with a strong follower on the driver gate, the core overshot and rang at ff. The follower that charges vref_reg can pull up hard but only sinks 10 µA, so each overshoot stayed on the 60 pF filter and vref_reg reached 0.85 V. The start-up follower now draws through 200 kΩ, and the amplifier compensation described in the offset note removed the ringing. The overshoot of vreg in the combined start-up fell from 117 mV to 17 mV or less.

At ss and at the ss corner with -40 C the ring current was still 4 to 8 % short of its final value when fast_start fell after 2 µs. The 2 µm switch that shorts the filter resistor had only 0.93 V of gate drive against a threshold raised by body effect, so it stayed nearly off. The switches are now 10 µm wide, and while fast_start is high another 100 µA and ten more diodes charge the filter at the same current density.

The same fault came back when the ring sink was given 2.5 kΩ of source degeneration to lower its noise. The filtered gate then sits near 0.9 V and the NMOS switch lost most of its drive again, so the ring current was 2 to 4 % short at release. The ring filter's short is now a transmission gate with a low-threshold PMOS, and the boost was raised from 50 to 100 µA. The ring current is now within 0.5 % at release at all five corners.

Run the supply-ramp start-up at all five corners after any change to the core, the amplifier or the legs. One corner passing tells you little about the others.
