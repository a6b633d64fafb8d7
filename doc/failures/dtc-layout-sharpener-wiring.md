# DTC layout: the sharpener's wiring and the memory at ss

The sharpener's first stage (xn_sharp and xp_sharp) turns the ramp into an edge. Its output,
sharp_b, must stay a small node, and its PMOS runs from quiet, which a native follower holds
near 0.25 V below vdd through a 1.8 µs filter.

## Failure

The first drawn periphery routed every analog net, sharp_b among them, down to one metal2
channel under the 72 µm delay PMOS, about 150 µm of wire. On the extracted layout (dtc bench,
`signoff run signoff/dtc.toml`), sharp_b carried 16.5 fF to vss and 14.4 fF to quiet. The first
stage's delay then followed the ramp's slope, and the end-point INL rose from 4.52, 3.01 and
3.94 ps (schematic) to 12.80, 14.21 and 9.45 ps at tt, ss and ff. The model bench's cold start
at tt (`signoff sim signoff/txclk.toml model --corner tt`) then found G 1.14 % from its target
of 1484 when lock was declared, past the 1 % that it checks, so lock_time and lms_time gave no
value.

At ss the DNL was 0.537 LSB. The step from 63 to 64 read 7.02 ps when code 64 followed a cycle
at code 1023, and 4.47 ps when it followed code 63, so the delay remembered the last code. The
schematic had the same memory, smaller: 0.35 ps at ss.

## Attempts

Each row is the dtc bench on the extracted layout at tt, ss and ff (`signoff sim
signoff/dtc.toml dtc` or `signoff run signoff/dtc.toml`).

| Layout | DNL, LSB | INL, ps | Step 63 to 64 after 1023 and after 63 at ss, ps |
|---|---|---|---|
| sharp_b through the channel | 0.185, 0.537, 0.208 | 12.80, 14.21, 9.45 | 7.02, 4.47 |
| sharp_b drawn locally (9.9 fF, 5.4 of it to quiet) | 0.156, 0.346, 0.179 | 5.61, 7.14, 4.53 | 6.05, 4.34 |
| and the delay NMOS 8 µm in place of 6.5 µm | 0.181, 0.271, 0.196 | 6.12, 5.16, 4.40 | 4.65, 3.54 |
| and the quiet decoupling 20 by 30 µm in place of 20 by 20 µm | 0.291, 0.672, 0.224 | 6.02, 3.35, 3.99 | 6.06, 2.98 |
| 8 µm delay NMOS, 20 by 20 µm decoupling and the sink 47.5 kΩ in place of 95 kΩ | 0.140, 0.133, 0.182 | 8.49, 7.58, 5.83 | 3.98, 3.78 |

The larger decoupling capacitor made the memory worse, which showed that it sits in how fast
the follower settles quiet after each decision, not in how far a decision kicks quiet. The
follower only pulls quiet up, so its bias, set by the sink resistor, sets that speed. With the
sink at 47.5 kΩ the schematic alone reads a DNL of 0.046 LSB at ss, with 3.35 and 3.28 ps for
the two steps from 63 to 64 (`signoff sim signoff/dtc.toml dtc --schematic --corner ss`).

## Fix

- sharp_b now joins the first stage's drains to the second stage's gates beside them, on
  metal2, and stays out of the channel.
- The delay NMOS grew from 6.5 to 8 µm. The extracted ramp carries about 0.5 pF more than the
  schematic's estimate, and at 6.5 µm the longest delay at ss (7.8 ns) put the code change
  after the reference's fall.
- The sink under quiet went from 95 to 47.5 kΩ, which doubles the follower's bias.
- The decoupling capacitor stays 20 by 20 µm.

The INL on the extracted layout stays above the schematic's, within the DTC's 10 ps budget.
