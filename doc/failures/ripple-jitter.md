# Ripple jitter set by the DTC's supply sensitivity

The model's ripple jitter read 23.51, 25.04 and 13.45 ps at tt, ss and ff (model bench,
schematic) against the specification's 25 ps. At ss it logged the DTC at 2.9 ps/mV and
the ring at 49 MHz/V, so the DTC carried most of the miss. The model takes the DTC's share
from a 20 mV step on vdd in its own DTC deck, read at codes 0 and 1023 one to four cycles
after the step.

## Cause

The delay is the time the ramp takes to fall from vdd to the sharpener's threshold. Three
things move with vdd: the discharge current (the delay NMOS's gate is driven to vdd), the
ramp's start, and the threshold. To split them, the first design was run with each part on
its own supply and the step applied to one part at a time. At ss and code 1023 the shares
were:

| Part stepped | Delay change |
|---|---|
| reference buffer (gate drive of the discharge NMOS) | -5.72 ps/mV |
| delay inverter PMOS (ramp start) | +4.94 ps/mV |
| sharpener's first stage (threshold) | -2.06 ps/mV |
| everything else | -0.00 ps/mV |

The start and the current nearly cancel, because the ramp's swing and its current grow at
about the same relative rate. The threshold, which rose by about 0.4 of each step, was left
over. No inverter threshold can fix this by sizing alone, since the relative swing term
stays well below the current's at every threshold an inverter can reach.

## Attempts

Each attempt was measured with a scratch deck that repeats the model bench's DTC step
(same codes, loads, 100 Ohm reference drive, 20 mV step with a 2 ns edge, read after the
step). That deck is not kept in the repository, so these figures are a design record only.
Figures are in ps/mV at codes 0, 512 and 1023, on the schematic at ss unless stated.

| # | Change | Code 0 | Code 512 | Code 1023 |
|---|---|---|---|---|
| 0 | First design | -1.03 | -1.98 | -2.91 |
| 1 | Discharge NMOS made lvt, so its current follows vdd less | -0.79 | -1.45 | -2.08 |
| 2 | Sharpener PMOS 20 to 2 µm, threshold lower | -1.35 | -2.34 | -3.29 |
| 3 | As 2, with a regular-threshold NMOS | -1.35 | -2.32 | -3.21 |
| 4 | As 1, sharpener PMOS 60 µm, threshold higher | -0.85 | -1.59 | -2.32 |
| 5 | As 1, sharpener NMOS regular 4 µm, threshold higher | -0.86 | -1.56 | -2.26 |
| 6 | As 1, sharpener's first stage on a filtered supply from an lvt follower | -0.20 | -1.00 | -1.59 |
| 7 | As 6, sharpener NMOS regular 20 µm | -0.21 | -0.97 | -1.53 |
| 8 | As 6, sharpener NMOS lvt 6 µm | -0.27 | -0.91 | -1.42 |
| 9 | As 6, native follower | -0.34 | -0.77 | -1.16 |
| 10 | As 9, sharpener NMOS regular 20 µm | -0.30 | -0.65 | -0.97 |
| 11 | As 9, sharpener NMOS lvt 6 µm | -0.24 | -0.53 | -0.81 |
| 12 | As 9, sharpener NMOS regular 6 µm | -0.19 | -0.40 | -0.57 |
| 13 | As 12, with the power changes and a 10 µm sharpener NMOS (the design) | -0.33 | -0.52 | -0.70 |

Attempts 2 to 5 show that moving the threshold of a plain inverter does not help. Attempt
6 removed the threshold's share, but the lvt follower dropped the quiet supply to 1.12 V at
ss, which put the threshold low on the ramp, where the discharge NMOS leaves saturation and
its current follows vdd more. The native follower (attempt 9) and a weaker sharpener NMOS
(10 to 12) raised the threshold back toward 0.7 V, where the start's share balances the
current's.

Attempt 12 read -0.18, -0.29 and -0.37 ps/mV at tt and -0.10, -0.16 and -0.16 ps/mV at ff.
The design (attempt 13) read -0.22, -0.31 and -0.39 ps/mV at tt and -0.13, -0.16 and
-0.18 ps/mV at ff with a 6 µm sharpener NMOS. The 10 µm NMOS was then chosen to keep the
threshold 40 mV below 0.75 V at ss, see below, and was measured at ss only.

## Fix

The sharpener's first stage runs from a quiet supply: a native NMOS follower (40/0.9 µm)
whose gate is vdd through 1 MOhm and 1.8 pF. Its threshold then follows vdd only as slowly
as that filter, so a 10 MHz ripple reaches it about 100 times weaker (estimate from the time
constant), while a slow supply change still passes and is trimmed with the DTC gain. The
discharge NMOS is lvt. The ramp's start and its current still move with vdd, and they
nearly cancel.

The model's step is read 30 to 70 ns after it, so a filtered stage shows 2 to 4 % of its
slow share there, more than it would pass at 10 MHz. The figure is therefore on the safe
side at 10 MHz. Note that the fix is selective in frequency. With the whole deck started at
vdd + 20 mV, so that the filter has settled, the same scratch deck gives -1.07, -1.71 and
-2.32 ps/mV at codes 0, 512 and 1023 at ss, against -2.91 ps/mV at code 1023 before.
Ripple well below the filter's corner (about 90 kHz) therefore still moves the delay by
nearly as much as before, and inside the loop's bandwidth the loop passes that movement to
the output. The specification's row is set at 10 MHz only.

The quiet node has a 95 kOhm sink (about 16 µA). With 200 kOhm it recovered too slowly
after the recharge, and the delay after a code change differed from the steady delay by
0.7 ps (0.3 LSB at tt). The sharpener's DC threshold must stay below 0.75 V, where the
model's ramp noise deck holds the ramp with the discharge on. A scratch DC sweep gave
0.719, 0.708 and 0.703 V at tt, ss and ff with the 10 µm NMOS and 0.744 V at ss with 6 µm.

## Result

The model bench at ss on the schematic, with this DTC and the ring whose sense mirror no
longer passes vdd ripple, logged the DTC at 0.669 ps/mV and the ring at 17.51 MHz/V, and
printed ripple_jitter_ps = 10.43 against the specification's 25 ps. The model bench was not
run at tt or ff with this DTC. If you change the sharpener, the follower or the discharge
device, repeat the model bench at ss, where the ramp is longest.
