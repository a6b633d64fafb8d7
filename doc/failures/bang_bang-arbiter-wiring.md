# Arbiter wiring and trim load polarity

Two slips showed up on the first run of the sampler. The delay cell had an extra input buffer,
so each path inverted, and the arbiter NANDs had their feedback input and output swapped. The
sampler then answered "late" for a 100 ps lead. If you edit the arbiter, check that each NAND
takes its own path's edge and the other NAND's output, and that early follows a 100 ps lead
in both directions before you look at offsets.

The first trim bank switched small gate capacitors through series NMOS switches. An off switch
left its capacitor floating. The bank now uses gates whose channel terminals are driven to 0 V
(bit set) or vdd (bit clear), which removes the floating nodes.
