Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and
working concrete cases through it. A second set of cases (S1 to S6) came later from a reading of
the plan and the specification, with nothing simulated. Each row gives the failing case, how bad
it is, what changed, and the test or run that covers it now. "Not built yet" means the covering
test belongs to a part that does not exist yet, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A continuous loop model with a half-period delay gave 2.1 MHz. The sampled loop gives
       1.68 to 1.85 MHz at the same gain, and the low end of the gain spread falls below 1.5 MHz.
     - serious
     - Loop gain centred at Icp·κ·f_ref = 3700 A/(V·s), spread held to ×0.78 to ×1.38, with
       budgets for κ, Icp·R and Icp.
     - Not built yet (model bench bandwidth and peaking rows).
   * - R2
     - The swallow counter takes s at its terminal count, so a code registered together with s
       serves the wrong division cycle, and 1 − r wraps to 0 at r = 0.
     - serious
     - s is computed one update ahead and the code one stage later, from the 16-bit complement
       of the residue.
     - Accumulator test at N = 18.25 and 18.02 (``tests/test_accumulator.py``); the transistor
       loop at tt.
   * - R3
     - The arbiter's resolution time grows as the error shrinks, so ``early`` reaches the logic a
       variable number of cycles late and can invert the LMS regressor.
     - serious
     - ``early`` is captured on the reference's falling edge with a fixed pipeline, and the
       residue is delayed to match.
     - Not built yet (logic bench with a slow arbiter model).
   * - R4
     - For fractions within about 0.01 of an integer, 1 − H is negative at the spur frequency and
       plain sign-sign LMS drives the gain to an end.
     - serious
     - Filtered-x LMS through a fixed-point model of 1 − H(z).
     - Not built yet (model and logic benches at fractions 0.005 to 0.995).
   * - R5
     - A binary band search at 0.85 V can end on a band that needs vctrl outside the window.
     - serious
     - 16 bands with steps of at most 6 %, the neighbour band counted, end bands judged at the
       window edges, and a lock timeout that tries the neighbour once.
     - The vco bench (band step and overlap); the band search is not built yet.
   * - R6
     - A lock detector with ±1 in 32 cycles declares lock on a loop pinned 0.5 to 2.4 % off.
     - serious
     - Lock needs the count within ±1 over 128 cycles, balanced sampler decisions and vctrl
       inside window comparators at 0.45 and 1.25 V.
     - Comparators are in the charge pump; the lock detector is not built yet.
   * - R7
     - Noise of the ring's bias branch and of vreg alone exceeds the jitter budget.
     - serious
     - RC filters on the ring's current reference and the regulator reference, shorted by
       fast_start during start-up.
     - Filters are in the bias cell; the jitter model and its planted fault are not built yet.
   * - R8
     - An N step to 18.50 still leaves about 100 ps in the last 20 cycles of a 3 µs run at ss.
     - moderate
     - Lock figures come from the phase-step run only, and the frequency step is 18.25 to
       18.3125.
     - The loop bench's run 1 (phase step).
   * - R9
     - The planned 3 µs runs and sweeps exceed CI's time on fewer cores.
     - serious
     - Run 1 lasts 1.6 µs, run 2 is compared over 1.2 µs, run 3 is ten reference cycles.
     - The loop bench, timed at tt; the projection is in the README.
   * - R10
     - A DTC gain preset from tt leaves hundreds of picoseconds of residual at ss and ff.
     - serious
     - The loop bench sets G at each corner from that corner's DTC curve, and prints it.
     - The loop bench (``dtc_gain``, ``dtc_lsb_ps``).
   * - R11
     - The DTC's range is smallest at ff, so a design held to 1.25 ns only at ss can fall short
       at ff.
     - serious
     - The DTC range is held at every corner, with 1.40 ns targeted at ff.
     - The dtc bench at tt, ss and ff.
   * - S1
     - In a healthy locked loop a run of more than 16 equal sampler decisions occurs every few
       milliseconds, so lock_lost and auto-relock would interrupt the clock.
     - serious
     - Loss of lock is to get its own, much longer criterion, sized for correlated decisions.
     - Not built yet (lock detector), listed in ``signoff/pending``.
   * - S2
     - Lock waits for balanced sampler decisions, which need a trimmed DTC gain and sampler
       offset, but trimming starts only at lock.
     - serious
     - Both LMS loops are to start once the count and vctrl conditions hold, with the sampler
       condition applied after they converge.
     - Not built yet (sequencer), listed in ``signoff/pending``.
   * - S3
     - fast_start ends after 100 reference cycles, before the bias filters settle, so the band
       is chosen on a drifting ring.
     - serious
     - The bias drives each filter from a low impedance and boosts it while fast_start is
       high, so in schematic runs vref_reg and iring are within 1 % 0.8 to 1.9 µs after enable
       at every corner and crossing. The regulator is slower and reaches 1 % only 4.4 µs after
       enable at ss, so fast_start and the band search must wait for it.
     - Bias start-up runs at every corner (schematic); the sequencer and a start-up bench of
       bias, regulator and ring are not built yet, listed in ``signoff/pending``.
   * - S4
     - A band chosen at -40 °C cannot hold lock when the die warms to 125 °C, because nothing
       budgets the ring's drift at a fixed band.
     - serious
     - A drift budget and a bench that holds one band from -40 to 125 °C.
     - Not built yet, listed in ``signoff/pending``.
   * - S5
     - A code register clocked on the reference's falling edge switches the DTC bank while the
       DTC node slews back high, and a static INL measurement hides the error.
     - serious
     - The code register is clocked on the falling edge of div. The swallow counter holds div
       high for two vco periods, so in lock the code changes 1.6 to 2.9 ns after ref_dly
       rises, while the DTC node rests low. The dtc bench changes the code every cycle.
     - The accumulator test (code timing) and the dtc bench.
   * - S6
     - Tuning measured out to 0.40 and 1.30 V counts control voltages at which the comparators
       refuse lock.
     - serious
     - The vco bench measures only between 0.47 and 1.23 V, the comparator trip points less
       20 mV of offset.
     - The vco bench.
