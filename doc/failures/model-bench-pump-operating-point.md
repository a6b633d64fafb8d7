# Pump deck from a false operating point under mismatch

In the clean-clone run on a21fdac, the spur bench's fourth mismatch sample at tt measured the
detector and pump at 155 µA near zero error and 87 µA at 100 ps, against 470 to 580 µA in the
other four samples. The gain loop then did not settle at three ratios near an integer N, so the
sample printed no spur_dbc and spur_mismatch has no figure for it.

The pump deck in `model/blocks.py` solved its own operating point before the transient. For
this sample, gmin stepping failed, and source stepping met a singular matrix in the pump
(`xcharge_pump.vctrl_slow`) before it completed. The point it found has the detector's dn flop
set and the bias in a false state, with vref_reg at 0.12 V and icp at 0.757 V against 0.612 V
in the other samples. The bias's reference filter is far slower than the 230 ns transient, so
the whole run measured a pump fed from that false bias point. Holding the detector's flops
reset alone (`.ic` on their reset) left the bias in the same false state.

The bias alone, with diode loads on its outputs, converges directly on this sample (vref_reg
0.696 V). The pump deck now runs that small deck first and holds the bias's inner nodes and
vref_reg at its operating point, with the detector's reset held low, while the whole deck
solves its own operating point. On sample 4 at tt, dynamic gmin stepping then completes with
icp at 0.616 V. The spur bench on that sample then read the pump at 571 µA near zero error and
511 µA at 100 ps, and printed spur_dbc -50.17 dBc, untrimmed_spur_dbc -12.42 dBc and
g_error_pct -0.247 (schematic of d5a8005 with this deck). At tt on the nominal models, the deck with this
start and a 15 ps step limit reads every point of the pump curve within 0.008 fC of the deck
that solved its own operating point.

Note that an `op` command ignores `.ic`. The preset is therefore read from the transient's
first operating point, which honours it.
