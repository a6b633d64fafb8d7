Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and
working concrete cases through it. A second set of cases (S1 to S6) came later from a reading of
the plan and the specification, with nothing simulated, a third (L1 to L27) from a review of
the first transistor loop, and a fourth (M1 to M12, and M17) from a review of the model, logic and corners. Each row gives the failing case, how bad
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
     - model bench bandwidth_mhz and peaking_db at N = 16, 18.25 and 20 at every corner;
       ``tests/test_pll_model.py`` (3000 A/(V·s) gives 1.69 MHz).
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
     - Logic bench, whose sampler model resolves later as the error shrinks.
   * - R4
     - For fractions within about 0.01 of an integer, 1 − H is negative at the spur frequency and
       plain sign-sign LMS drives the gain to an end.
     - serious
     - Filtered-x LMS through a fixed-point model of 1 − H(z).
     - Logic bench at fractions 0.005, 0.5 and 0.995 and at loop gain ×0.78 and ×1.38;
       ``tests/test_pll_model.py``.
   * - R5
     - A binary band search at 0.85 V can end on a band that needs vctrl outside the window.
     - serious
     - 16 bands with steps of at most 6 %, the neighbour band counted, end bands judged at the
       window edges, and a lock timeout that tries the neighbour once.
     - The vco bench (band step and overlap); logic bench cold starts at N = 16, 18.25 and 20,
       and a sweep of N from 16.00 to 20.00 in steps of 0.25 over each corner fit's band table.
   * - R6
     - A lock detector with ±1 in 32 cycles declares lock on a loop pinned 0.5 to 2.4 % off.
     - serious
     - Lock needs the count within ±1 over 128 cycles, balanced sampler decisions and vctrl
       inside window comparators at 0.45 and 1.25 V.
     - Logic bench: rings pinned 0.5 and 1.2 % short of the target never lock.
   * - R7
     - Noise of the ring's bias branch and of vreg alone exceeds the jitter budget.
     - serious
     - RC filters on the ring's current reference and the regulator reference, shorted by
       fast_start during start-up.
     - model bench jitter_ps by source; the planted fault ``filter_short``.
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
     - Logic bench: 2×10⁵ cycles with sampler noise raise no lock_lost.
   * - S2
     - Lock waits for balanced sampler decisions, which need a trimmed DTC gain and sampler
       offset, but trimming starts only at lock.
     - serious
     - Both LMS loops are to start once the count and vctrl conditions hold, with the sampler
       condition applied after they converge.
     - Logic bench cold starts.
   * - S3
     - fast_start ends after 100 reference cycles, before the bias filters settle, so the band
       is chosen on a drifting ring.
     - serious
     - The bias drives each filter from a low impedance and boosts it while fast_start is
       high, so in schematic runs vref_reg and iring are within 1 % 0.8 to 1.9 µs after enable
       at every corner and crossing. The regulator is slower and reaches 1 % only 4.4 µs after
       enable at ss, so fast_start and the band search must wait for it.
     - bias and regulator benches at every corner; the sequencer holds fast_start 7.68 µs.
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
       rises, while the DTC's ramp rests with its discharge stopped. The dtc bench changes the
       code every cycle.
     - The accumulator test (code timing) and the dtc bench.
   * - S6
     - Tuning measured out to 0.40 and 1.30 V counts control voltages at which the comparators
       refuse lock.
     - serious
     - The vco bench measures only inside the comparators' trips at the corner's own supply
       (0.248 and 0.694 of vdd), less 20 mV of offset.
     - The vco bench.
   * - L1
     - The first tt lock run was not the 300 ps step it claimed: the reference led by only
       26 ps after edge 0, the first DTC edge was late, the pump injected about 300 fC extra at
       the first two edges, and the ring started about 1000 ppm fast.
     - serious
     - The loop bench preloads the accumulator as in lock, aligns edge 0 and moves every later
       edge 300 ps early, starts the DTC's off plates at the ramp's level (the late first edge),
       and corrects the ring's frequency once before edge 0. Transistor runs start from the
       core's operating point without the ring and a running tuning deck's last point, kit
       cells' inner nodes included, so the detector's flops start clear. The start charge came
       from the tuning deck's bias loads, which held icp at 0.294 V against the pump's own
       0.614 V at tt: that deck now loads the bias with the pump's reference diodes, and the
       first pulse's excess fell from 89, 343 and 22 fC to −6.3, −6.1 and −9.7 fC at tt, ss and ff
       (loop bench, schematic, signoff sim on commit 10abe60).
       The swallow counter is reseated when the first divider edge comes before 15 ns, and the
       model's ring starts at the transistors' start frequency and follows vctrl through the
       ring's measured lag.
     - The loop bench prints the built step at edges 0 to 3, the start charge and the start
       frequency error; model_phase_step and model_frequency_step at every corner.
   * - L2
     - After a 200 ns disable the regulator's start-up window stayed high, so vreg reached only
       1.296 V by the end of fast_start.
     - serious
     - An NMOS on enable_b empties the window capacitor on disable, and the trim integrator's
       pre-charge replica is sized for the ring's real load.
     - Regulator bench: start and re-enable error at the end of fast_start at tt, ss and ff.
   * - L3
     - The pump's preset and trips scale with vdd, but the vco bench read its rows at fixed
       0.47 and 1.23 V.
     - serious
     - The vco and pushing benches read at the comparators' vdd fractions less 20 mV; the band
       search judges end bands by a trial lock inside the window at the supply at hand.
     - vco bench (trips printed); logic bench cases at N = 20 with the ss set and N = 16 with
       the ff set. Reading at trips measured in the deck is listed as ``vco_window_trips``.
   * - L4
     - At 1.71 V the V-to-I's native device left saturation near the top of the window, and
       pushing was measured only at mid-window.
     - moderate
     - A wider sense mirror gives the native drain room; the pushing bench reports the worse
       of both window ends.
     - pushing bench at every corner.
   * - L5
     - Single-finger devices over 100 µm stop the kit's binned library.
     - moderate
     - Every device over 100 µm has fingers of at most 100 µm. Since the DTC was drawn, its
       plate devices are one finger of at most 24 µm under each column of the array.
     - The DTC's LVS in ``signoff/dtc.toml``; a run with the binned library is not built yet,
       listed in ``signoff/pending``.
   * - L6
     - The pump's parking buffer could not hold a parked source, so the charge on +5 ns was
       63 % of Icp·Δt.
     - moderate
     - Two sources the size of the main ones return the parked source's current to the buffer;
       the replica loop follows vctrl through a 100 ns low-pass.
     - charge_pump bench: charge from ±2 ps to ±10 ns at tt, ss and ff, symmetric within 2.4 %
       at tt.
   * - L7
     - The detector and pump's gain near zero error is about 12 % above the nominal Icp.
     - moderate
     - The model takes the gain near zero error from its own pump run.
     - model bench bandwidth and peaking rows; charge_pump bench gain_near_zero_ua.
   * - L8
     - Ripple reaches the output through the DTC as well as the ring.
     - moderate
     - The ripple-jitter model carries the ripple through the ring, the DTC, the pump and the
       output buffer. The ring's sense mirror is cascoded and its supply filtered, and the DTC's
       sharpener runs from a filtered follower supply, which cut the ring's share from 43 to
       3.75 MHz/V at tt and the DTC's from 2.9 to 0.67 ps/mV at ss.
     - model.ripple_jitter_ps at every corner; ``doc/failures/ripple-jitter.md`` and
       ``doc/failures/ring_vco-supply-ripple.md`` record the attempts.
   * - L9
     - ``m=`` leaves the kit's mismatch at one unit's sigma.
     - minor
     - The pump's matched sources and the DTC's bank are repeated instances.
     - spur_mismatch; the pump match run is not built yet, listed in ``signoff/pending``.
   * - L10
     - Phase-error tests compared picoseconds with a 1e-8 absolute tolerance.
     - serious
     - Every known-answer test compares in the signal's units with a stated tolerance.
     - ``tests/test_measure.py`` and ``tests/test_loop_bench.py``, with tests that catch the
       loop bench's gain ×2, a wrong first-code formula, a doubled target and swapped up/dn.
   * - L11
     - Overlap, band step, κ, INL, largest step and drift removal were computed in deck
       control blocks with no known answer.
     - moderate
     - Python post scripts with known-answer tests.
     - ``tests/test_tuning_post.py``, ``tests/test_pump_post.py``, ``tests/test_supply_post.py``.
   * - L12
     - Figures in the README and ``signoff/pending`` came from no named run.
     - moderate
     - A bench for each figure; ``doc/results.md`` is written by ``doc/results.py`` from the
       CI run's values with its commit.
     - ``doc/results.md``; the README's block table names its runs.
   * - L13
     - Eight of eleven cells had no bench.
     - moderate
     - Benches for bias, regulator, charge_pump, pfd and bang_bang.
     - ``make blocks``. prescaler, swallow_counter and output_buffer still have none.
   * - L14
     - The ring and DTC benches loaded them with capacitors in place of the next stages.
     - minor
     - The prescaler cell, a kit flop as serializer and the sampler now load them.
     - vco, pushing and dtc benches.
   * - L15
     - The README had no top-level pin or register table.
     - minor
     - Both tables added.
     - README.
   * - L16
     - ``make loop CORNER=ss`` overwrote the tt plot and labelled it tt.
     - minor
     - The plot is named and titled by corner.
     - Makefile.
   * - L17
     - Comparing the model with a behavioural-ring run, as a share of the response's peak,
       could not catch a ×1.5 loop gain.
     - serious
     - The model is compared with ten all-transistor cycles as the rms difference over edges
       1 to 10 over the transistors' own rms.
     - pytest: ×1.5 and ×0.67 loop gain read about 26 to 28 %; the loop bench's step and
       N-step runs at every corner print model_phase_step and model_frequency_step.
   * - L18
     - The CPU plan used an old cost per time step.
     - serious
     - Budgets rebased on the measured rate.
     - The CI run's wall and CPU time in ``doc/results.md``; over budget, listed in
       ``signoff/pending``.
   * - L19
     - A plain 9.7 ns div_clk hides the real high time before the falling-edge code register.
     - serious
     - The code loads straight from a rising-edge register.
     - The flow's timing rows, not built yet.
   * - L20
     - At an integer N, G drifted with no restoring force.
     - serious
     - A zero sign makes no update and G holds inside a deadband of the filtered regressor.
     - Logic bench: N = 20.0 with ±20 ps sampler offset, G unchanged over 10⁵ cycles.
   * - L21
     - The gain needed spreads ×0.6 to ×1.8 of one preset.
     - moderate
     - A geared gain loop, with the offset loop slowed while gears are left.
     - Logic bench cases from the tt preset with the ss and ff sets, and at ×0.5 and ×1.8.
   * - L22
     - A no-corner logic bench cannot use each corner's fit.
     - moderate
     - Committed parameter sets that bound the corners; the model bench runs cold start with
       its own corner's fit.
     - logic_bench; model.lock_time_us and model.lms_time_us.
   * - L23
     - A short DTC satisfied the lock rule, and the timeout ended before G reached an end.
     - serious
     - Lock needs no calibration failure and G settled; the timeout outlasts G's walk.
     - Logic bench: a DTC short of one period ends in cal_fail "gain end", never lock.
   * - L24
     - The schematic figures of the layout comparison lose their wire loads.
     - minor
     - The comparison takes the last schematic run before the layout.
     - The README's table of schematic and extracted DTC figures, whose schematic column
       comes from the clean-clone run on 7d9e2c5, with the wire-load estimates.
   * - L25
     - An off DTC plate floated, and its delay moved about 9 ps with its history.
     - serious
     - A transmission-gate keeper, scaled with the bit, holds each off plate at the ramp's
       level.
     - dtc bench: history_shift_lsb at tt, ss and ff (0.031, 0.073 and 0.007 LSB against 0.5).
   * - L26
     - The trimmed spur rises fast with gain error.
     - moderate
     - LMS step and deadband sized for a steady G error under 1 %. The sampler's trim is
       dithered by one code while the loops run, and G settled is judged over eight windows,
       so the gain loop settles on the measured fits, whose error in lock spreads less than a
       trim step.
     - Logic bench: G error after lock under 1 % in every case, with cases on the measured
       fits; the spur bench prints g_error_pct at every corner.
   * - L27
     - The ring's feed current alone gave about 15.7 ps of jitter.
     - serious
     - Degenerated reference diode, feed, fold and bias sink.
     - model.jitter_ps by source at every corner; ``doc/failures/jitter-feed.md`` records
       each attempt.
   * - M1
     - A fraction a few codes from an integer never locked with the LMS loops on, because lock
       waited for G settled and G moves only on a few cycles of each accumulator wrap.
     - serious
     - No wait for G within 64/65536 of an integer, calibrated set once G settles in lock; a
       timeout with the count and window met locks the loop; a geared move is capped at four
       codes.
     - Logic bench: ``near_integer_*`` at fractions 8 and 65528, μ = 6 and 11, and a short DTC at
       fraction 8; ``make logic-long``: fractions 1 and 65535 and a short DTC at fraction 1.
   * - M2
     - A ratio written during calibration reached the divider while the band stayed the old
       ratio's.
     - serious
     - A ratio change after the settings step and before lock restarts the sequencer there.
     - Logic bench: ``ratio_write_choose_tt`` and ``ratio_write_acquire_tt``;
       ``frequency_jump_tt`` in lock.
   * - M3
     - The settings step had no timeout, so a dead divider left the sequencer waiting for good.
     - serious
     - cal_fail with cause "no divider" after 256 cycles in that step.
     - Logic bench: ``div_dead_tt``.
   * - M4
     - An end of G or trim in lock reloaded the preset into a running loop without lock_lost.
     - moderate
     - G and trim held, lock_lost set, a relock under auto_relock; an end before G has settled
       in that lock, or a second end, is cal_fail.
     - Logic bench: ``gain_end_in_lock_tt``.
   * - M5
     - bias_enable, fast_start and preset were decoded from the state register and could glitch.
     - moderate
     - A flop for each, set from the next state.
     - ``tests/test_logic_rtl.py`` reads the synthesised netlist.
   * - M6
     - lms_enable did not stop the loops after acquire, start kept the cause, enable = 0 kept
       cal_fail and calibrated, a timeout on band 0 retried band 0, balanced stayed stale.
     - minor
     - Each mended as stated; the settling figure in the start-up comment corrected.
     - Logic bench: ``mode_changes_tt``, ``timeout_band_0_ff``, ``register_writes``.
   * - M7
     - The whole CI costs about twice what the machines allow once the layout and flow come.
     - serious
     - Each bench to measure only what its figures read.
     - The clean-clone ``.ci/run`` beside d1964e9's on one machine, and ``signoff sim`` of each
       bench at tt, ss and ff before and after, in the README's time table; ci_cpu_half in
       ``signoff/pending`` keeps the halving, which is not met (0.81).
   * - M8
     - The all-transistor step runs started before the ring had settled (vreg and the off band
       plates, more than the sense supply), so the ss phase step missed.
     - serious
     - A settled start with its drift measured and bounded (50 ppm per 100 ns).
     - Loop bench: ``loop.start_drift_ppm_per_100ns`` at every start, model_phase_step and
       model_frequency_step at tt, ss and ff.
   * - M9
     - The gain loop's margin against the sampler's own offset was unknown.
     - moderate
     - The offset measured under fixed-seed mismatch; the gain loop already converges at ±3σ of
       each corner, so its rules stay.
     - sampler_offset_sigma (10 samples at tt, in CI); ``make sampler-offset`` (30 samples at tt,
       ss and ff); logic bench ``offset_3sigma_*``.
   * - M10
     - The ring's range ends have thin margins on estimated wire loads.
     - moderate
     - State the loads' basis and widen the range to hold at doubled loads.
     - vco bench at ``--at ring_wire_scale=2`` at ss and ff, recorded in
       ``doc/failures/ring-range-wire-loads.md``; tuning_low, tuning_high and band_overlap.
   * - M11
     - Checked: an independent jitter estimate agreed with the model bench.
     - information
     - None needed.
     - model.jitter_ps; jitter_stretch.
   * - M12
     - The DTC's bit weights were no longer binary (DNL up to +0.63 LSB).
     - moderate
     - Scale each bit's keeper and switch parasitics with the bit.
     - dtc bench's ``dnl_lsb`` and ``largest_step_ps``; the project's row dtc_dnl in both
       configurations, on the extracted layout; the README's comparison of schematic and
       extracted figures.
   * - M17
     - DNL had no bound, the layout would bring back a fixed wire capacitance on the small
       bits, and ``dtc_msb_open`` would reach no simulation once the DTC runs from its layout.
     - moderate
     - Row dtc_dnl ≤ 0.25 LSB in both configurations; each column's plate wiring grows with
       its units and each column's own wiring outside the array is evened out
       (``doc/failures/dtc-layout-column-wiring.md``); the circuit fault ``ring_sink_bypass``
       in the bias replaces ``dtc_msb_open``.
     - dtc_dnl on the extracted layout at tt, ss and ff; ``make plate-caps``; the faults
       ``ring_sink_bypass`` (bias_ring_noise) and ``dtc_plate_via`` (LVS).
