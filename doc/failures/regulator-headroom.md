# Regulator input pair in triode at 125 C and 1.71 V

At the ff corner with 125 C and 1.71 V the loop's unity gain fell from 6 to 2 MHz, the output noise at 0.5 MHz rose to 34 nV/√Hz and a 1 mA step dropped vreg by 118 mV. The low-threshold input pair's sources sat at 0.87 V, while its NMOS loads, hot and long, held the drains at 0.80 V. With 70 mV across it the pair was in triode.

The loads and mirrors are now 128 µm wide and 1 µm long with 1.2 kΩ of source degeneration, so their gate-source voltage is 0.58 to 0.70 V. The pair keeps 0.28 V or more at tt, ss and ff, and 0.17 V at the hot ff crossing. A similar fault appeared in the slow integrator, whose loads were once made long and narrow to lower their noise. Their 1.05 V gate voltage left its input pair 0.1 V at ss and vreg rose to 1.48 V.

The crossing corner, not ss, is where the 1.71 V headroom runs out for low-threshold PMOS inputs. Check it after every change to the loads.
