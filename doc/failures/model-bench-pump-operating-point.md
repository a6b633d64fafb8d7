# Pump deck from a false operating point under mismatch

In the clean-clone run on a21fdac, the spur bench's fourth mismatch sample at tt measured the
detector and pump at 155 µA near zero error and 87 µA at 100 ps, against 470 to 580 µA in the
other four samples. The gain loop then did not settle at three ratios near an integer N, so the
sample printed no spur_dbc and spur_mismatch has no figure for it.

The pump deck in `model/blocks.py` solves its own operating point before the transient. For
this sample, gmin stepping failed, and source stepping met a singular matrix at the pump's
source gate before it completed. The point it found has the detector's dn flop set, with its
inner nodes near mid-supply, and the bias output at 0.757 V against 0.612 V in the other
samples. The bias's reference filter is far slower than the 230 ns transient, so the whole run
measured a pump fed from that false bias point. The first cycle shows it as well: a 1.6 ns dn
pulse where every other sample has a 1.6 ns up pulse.

This is not mended yet. Start the pump deck from a known state, as the staircase deck now does
(`.ic` on the detector's flops and nodesets on the bias outputs), or check the bias output at the
operating point and fail the deck when it lies outside the other samples' range. Check the fix
on sample 4 of `signoff sim ... spur --samples 5` before you trust spur_mismatch.
