# Logic: mode changes, ends in lock and a dead divider

The logic bench had no case for a fraction next to an integer with the LMS loops on, for a ratio
written during calibration, for a divider that never starts, for an end of G reached in lock, or
for the minor mode changes. Each case below was added to the logic bench first and run on the
logic of commit d1964e9, where it failed as listed, and the RTL was then mended. The bench runs
the RTL with its loops closed around the model, so every figure here is a model figure. The bench
decodes STATUS with the new cause field, so the cause that it names on d1964e9 is the old
code read in the new table (old code 0, gain end, reads "none").

| Case | On d1964e9 | Cause | Fix |
|---|---|---|---|
| `near_integer_8_mu6_tt`, `near_integer_65528_mu6_tt` | not locked after 20000 cycles | lock waited for G settled, which needs about 780 moves of G, and the filtered regressor leaves the deadband only about 80 cycles in each accumulator wrap | no wait for G within 64/65536 of an integer; calibrated follows once G settles in lock |
| `near_integer_8_mu11_tt`, `near_integer_65528_mu11_tt` | not locked after 20000 cycles | as above | as above, and a geared move capped at four codes, since with the first fix alone G moved 128 codes a move, ran down to 77 and lost lock 117 µs after it |
| `ratio_write_choose_tt`, `ratio_write_acquire_tt` | state never went back to settings; vctrl at 1.454 V and 1.800 V, G 7.4 % off | the divider took the new ratio at once while the band and G stayed those of the old one | a ratio change after the settings step and before lock sends the sequencer back to it |
| `div_dead_tt` | state read 2 (settings) for good, no cal_fail | the settings step waited for the divider domain's answer without a limit | cal_fail with the new cause "no divider" after 256 cycles in that step |
| `gain_end_in_lock_tt` | cal_fail at the first end, lock_lost clear, G and trim read back as 1741 and 32 | an end in lock went to the failed state, which reloaded the preset | the first end after G has settled holds G and trim, sets lock_lost and relocks; an end before G has settled in that lock, or a second end, is cal_fail with G and trim held |
| `mode_changes_tt` | G kept moving with lms_enable cleared in lock and in acquire, balanced stayed set, enable = 0 left calibrated and cal_fail set, start left the cause at "band" | the loops ran on lms_run alone, balanced was judged only at a window's end, and enable and start cleared only some flags | lms_enable cleared stops the loops with G and trim held, balanced clears as soon as the loops stop, enable = 0 clears locked, calibrated and cal_fail, start clears the cause |
| `timeout_band_0_ff` | the retry after a timeout on band 0 used band 0 again | the neighbour was clamped at the end band | an end band's neighbour is the one band beside it |
| `register_writes` | bad_write not seen | bad_write moved from bit 6 to bit 7 to make room for a 3-bit cause | the register table in the README |

`near_integer_short_dtc_8_ff` passed on d1964e9 as well (cal_fail with the old gain end code,
never calibrated, 1304 µs after start). It stays because the new lock rule lets a short DTC next to
an integer lock before G reaches its end, and the case shows that it still ends in cal_fail with
locked cleared.

bias_enable, fast_start and preset were decoded from the state register. In Yosys's synthesis
of d1964e9 they are driven by a NAND, an ANDNOT and an ORNOT gate, which can glitch when the
acquire to locked change flips four state bits. They are now flops set from the next state, and
`tests/test_logic_rtl.py` reads from the synthesised netlist that each is a flop's output.

With the new lock rule, each of the listed cases passes. At μ = 6, fractions 8 and 65528 lock
45.9 µs after the start write and are calibrated 2.57 and 2.25 ms later, with G within 0.14 %
of its target over the next 4096 cycles. At μ = 11 they lock as quickly and hold lock over
16384 cycles, but G never settles (up to 30 % off), which the README states as a limit of large
steps. The timeout now locks a loop whose count and window hold, because at μ = 9 to 11 and a
fraction of 1024/65536 G wandered by 2 to 15 % and the sequencer ended in cal_fail "no lock",
where the loop itself was locked (logic bench cold starts on the tt parameter set, this
revision before that change).
