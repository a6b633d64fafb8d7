# Model: step response slower than the transistors' at tt

In the clean-clone run on a21fdac the loop bench read phase_step_error_pct = 25.76 % at tt
(loop bench, schematic). The transistor loop pulled in faster than the model: its error at
edges 1 to 10 read 293, 267, 212, 161, 114, 74, 30, 3, −18 and −32 ps, and the model's stayed
above zero until edge 10. Scaling the model's pump gain by 1.2 brought it under 20 %, but that
hid three separate causes. They were found on the run's saved node voltages, and two of them
lie in the transistor run rather than in the model.

## The pump's bias at the start of a transistor run

The step runs start from a state in which the bias and regulator are held at the levels of the
tuning deck. That deck loads the bias's icp and icmp outputs with one 2 µm by 1 µm PMOS diode
each, where the pump has two 8 µm by 1 µm reference diodes on icp and one on icmp. So the run
starts with icp at 0.294 V against the 0.614 V that the pump's own operating point gives (tt),
and the pump's operating point is solved around that. The slow nodes that follow icp then start
far from their running levels:

| Node | Start of the step run | Pump's own operating point |
|---|---|---|
| icp, source_gate | 0.294 V | 0.614 V |
| ngate, sink_gate | 1.140 V | 0.781 V |
| nbias | 1.125 V | 0.781 V |

source_gate and sink_gate settle through 50 kΩ and 3 pF (150 ns), so the buffer source and sink
carry the wrong current for several reference cycles. In the pump deck below, started from that
state, the buffer node ran 600 mV above vctrl just before edge 0, and 163, 54, 29 and 20 mV
before edges 1 to 4. At every switch event the parked drains then shared charge into vctrl. The
pump put 89.5 fC into the filter at edge 0, at 1.6 ps of error, and 63, 38, 22, 14 and 12 fC
more than its curve at edges 1 to 5. In the N-step run, whose large errors come 140 to 200 ns
after the start, the excess at 250 to 310 ps was only 9 to 15 fC.

The pump alone reproduces this. The model bench's detector, pump and filter deck (as it stood
at a21fdac, run by hand), started from the step run's state of those blocks and fed the run's
ten errors, delivered 87.8, 194.1, 157.9, 120.6, 89.1 and 61.0 fC at edges 0 to 5, against
89.5, 199.6, 161.6, 119.7, 86.8 and 62.8 fC in the loop. Started from its own operating point,
the same deck gave 138.1, 123.7, 96.1, 73.2 and 50.0 fC for errors of 300, 270, 210, 160 and
110 ps, as the pump curve does. The curve is also straight well beyond the ±100 ps that the
model bench measures. The same deck read 136.1 fC at +300 ps and 182.6 fC at +400 ps, within
2.5 % of the straight extension of the 50 to 100 ps points.

## The ring's lag behind vctrl

The model's ring followed vctrl at once, but the transistor ring follows it through the V-to-I
and its supply feed. The ramp fit of the model bench measures that lag, but it did not reach
the model. In the step run at tt, the ring's mean frequency over each division cycle matches
the tuning table at a copy of vctrl lagged by 16 ns in all (4 ns of delay and a 12 ns pole, or
8 ns and 8 ns) to 51 ppm rms, against 418 ppm with no lag. Both figures are taken after
removing the table's constant offset from the whole core's ring (−700 ppm). The ramp fits gave
8 + 8 ns at tt, 6 + 7 ns at ff and 12 + 8 ns at ss, where 8 ns is the end of their delay grid.
The model now takes the lag as one pole whose time constant is the sum (`ring_lag_s`).

## The ring's start frequency

The model started at its own lock voltage, while the transistor ring ran 111 ppm fast after the
preset at tt. That moves each edge by 2.2 ps a cycle with the loop open.

## Result

The tt and ff step runs were repeated by hand from their saved decks with only the pump's nodes
changed, to its own operating point at the run's vctrl (schematic of a21fdac). These reruns are
no bench of the project, and the loop bench gives its own figures once its start is changed.
Each pulse then delivered its curve's charge within 4 fC, and the charge at edge 0 fell to −6.4
fC at tt, against the curve's −7.2 fC. The comparison read:

| Model | tt step | ff step |
|---|---|---|
| as before (no lag, start at the lock voltage) | 8.62 % | 9.43 % |
| with the lag (16 ns at tt, 13 ns at ff) | 9.01 % | 4.01 % |
| with the lag and the run's start frequency | 4.25 % | 5.54 % |
| the same at 1.5 times the pump gain | 23.16 % | 31.47 % |
| the same at 0.67 times the pump gain | 27.09 % | 18.46 % |

The tt N-step run, repeated in the same way, read 2.54 % with the model as before and 2.47 %
with the lag and the start frequency. The ss step run, repeated in the same way, shows the same
cause: its charge at edge 0 (275 ps of error) fell from 385.8 fC to 107.8 fC, against the
curve's 113.6 fC. Its comparison still reads 175 to 189 %, because the step it applied is not
the one the model is given (edge 0 came 839 ps off its aligned place).

On the saved records, whose pump started wrong, the lag alone makes the tt figure worse (29.10
%), because it slows the model further while the transistors' pump delivered more.

The transistor runs must start the pump from its own bias: either the tuning deck loads icp and
icmp as the pump does, or the core's operating point leaves icp and icmp free. Check the start
charge (start_charge_fc) after any change to the loop deck's start. It should read close to the
pump curve's charge at edge 0's error, a few femtocoulombs.

## Fix

The tuning deck now loads icp with the pump's two reference diodes and icmp with its one, and
leaves ireg to the regulator's own diode (it had an extra 2 µm by 1 µm diode there, which the
core does not have). The loop bench's comparison takes the ring's lag from a ramp of the chosen
band, starts the model's ring at the transistors' start frequency, and reads the start charge
with the measured filter capacitors. In `signoff sim` runs of the loop bench on commit 10abe60
(schematic), start_charge_fc read −6.3, −6.1 and −9.7 fC at tt, ss and ff, and the comparison
read:

| Corner | phase_step_error_pct | frequency_step_error_pct |
|---|---|---|
| tt | 4.961 | 3.405 |
| ss | 20.62 | 18.19 |
| ff | 1.931 | 1.583 |

The ss figures were read from that run's step records with the bench's own comparison. At ss
the transistors still pull in faster than the model over the last edges, which is not traced.
The same runs read power_mw 5.048 mW at 0.999955 GHz at tt, against 8.342 mW at 1.00236 GHz
before. The power run lasts two reference cycles, far shorter than the 150 ns in which the pump's
slow nodes had settled from the wrong bias, but each block's share of the drop was not measured.
