# Regulator output moved 0.2 V with load

The first regulator drove the pass mirror from one side of the input pair. vreg was 1.55 V at 1.5 mA and 1.35 V at 3 mA. The pair's current feeds a diode, so the fast path has little gain at DC, and a pair driven from one input gives only half its transconductance at a single drain.

Both halves of the pair now reach the drive node, the reference side through a PMOS mirror, so the fast path nets to zero at balance and has the full transconductance. A slow integrator, a second small amplifier with a 36 pF MOS capacitor, supplies the DC drive current through its own NMOS. vreg now stays within 1.39 to 1.40 V from 1.5 to 3 mA at tt, ss, ff and the ss corner at -40 C, and falls to 1.381 V at 3 mA at the ff corner with 125 C and 1.71 V.

Keep the integrator's crossover well below the loop's unity gain. The integrator only adds current, so the fast path must net to zero at balance or light loads cannot be served.
