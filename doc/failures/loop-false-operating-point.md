# Loop: false operating point with device bypass

The whole core's operating point does not converge in ngspice without help. Gmin stepping and
source stepping both fail, and with `bypass=1` ngspice reports a solution in which the bias
core carries no current, vref_reg sits near 0 V and vreg near 0.4 V. That solution is false:
current does not add up at the bias's enable inverter. The ring then runs slowly or not at
all and the divider gives no edge.

The loop bench now takes the bias and regulator node voltages from the operating point of
its own tuning deck (bias, regulator and ring alone, which converges), and starts the loop
decks from them with `.ic`. Bypass stays on for the transient, where it halves the run time.
If you build another deck of the whole core, start the supply cells the same way and check
vreg and the supply current before you trust the result.
