# DTC layout: the sharpener's wiring and the memory at ss

The sharpener's first stage (xn_sharp and xp_sharp) turns the ramp into an edge. Its output,
sharp_b, must stay a small node, and its PMOS runs from quiet, which a native follower holds
near 0.25 V below vdd through a 1.8 µs filter.

## Failure

The first drawn periphery routed every analog net, sharp_b among them, down to one metal2
channel under the 72 µm delay PMOS, about 150 µm of wire. On the extracted layout (dtc bench,
`signoff run signoff/dtc.toml`), sharp_b carried 16.5 fF to vss and 14.4 fF to quiet. The first
stage's delay then followed the ramp's slope, and the end-point INL rose from 4.52, 3.01 and
3.94 ps (schematic) to 12.80, 14.21 and 9.45 ps at tt, ss and ff. In the model bench at tt the
LMS then settled G 1.1 % from the curve's mean LSB, past the 1 % the cold start checks, so
lock_time and lms_time gave no value.

At ss the DNL was 0.537 LSB. The step from 63 to 64 read 7.02 ps when code 64 followed a cycle
at code 1023, and 4.47 ps when it followed code 63. When sharp_b rises at the decision it kicks
quiet upwards through their coupling. The follower cannot pull quiet down again, so the kick
decays only through the 95 kΩ sink, over about 76 ns, and what is left at the next decision
depends on when the last one came, which is the last code. The schematic already had this
memory through the PMOS's drain junction, 0.35 ps at ss.

## Attempts

Each row is the dtc bench on the extracted layout at tt, ss and ff (`signoff sim
signoff/dtc.toml dtc` or `signoff run signoff/dtc.toml`).

| Layout | DNL, LSB | INL, ps | Step 63 to 64 after 1023 and after 63 at ss, ps |
|---|---|---|---|
| sharp_b through the channel | 0.185, 0.537, 0.208 | 12.80, 14.21, 9.45 | 7.02, 4.47 |
| sharp_b drawn locally (9.9 fF, 5.4 of it to quiet) | 0.156, 0.346, 0.179 | 5.61, 7.14, 4.53 | 6.05, 4.34 |
| and the delay NMOS 8 µm in place of 6.5 µm | 0.181, 0.271, 0.196 | 6.12, 5.16, 4.40 | 4.65, 3.54 |
| and the quiet decoupling 20 by 30 µm in place of 20 by 20 µm | RESULT_DEC |

## Fix

- sharp_b now joins the first stage's drains to the second stage's gates beside them, on
  metal2, and stays out of the channel.
- The delay NMOS grew from 6.5 to 8 µm. The extracted ramp carries about 0.5 pF more than the
  schematic's estimate, and at 6.5 µm the longest delay at ss (7.8 ns) put the code change
  after the reference's fall.
- The quiet decoupling grew by half, which makes each kick a third smaller and slower.
