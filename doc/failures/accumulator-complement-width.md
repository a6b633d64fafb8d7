# Complement widened inside the DTC product

The first version of the accumulator wrote the DTC product as `gain * ~phase` in one 28-bit
assignment. Verilog extends the operands to the 28-bit width of the result before it applies
the complement, so the twelve bits above the residue were set as well. Every code then carried
an extra (4096 − G)/4 steps modulo 1024, which is 181 steps at G = 3372. That offset uses up DTC
range and wraps at the top of the bank. Verilator's lint reported the widening as WIDTHEXPAND,
and a short Icarus check gave code 813 where 632 was expected.

You avoid it by taking the complement in its own 16-bit signal and multiplying that signal, as
`rtl/accumulator.sv` now does. The mutant `widened_complement` in `tests/test_accumulator.py`
puts the old line back, and the test requires it to fail.
