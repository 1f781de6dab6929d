Design review
=============

The plan was reviewed before design work started, by reviewers who had only the
requirements and the plan, and then a second time by reading the plan and the
requirements alone. No circuit was simulated in either review. Each fault below was
shown by a concrete case, and the plan carries its fix. The last column names the
test or run that covers the fault today, or says that the covering part is still to
be built. Parts still to be built are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Proportional gain set from 2π·5 MHz/f_ref with β = α²/4 sets the
       proportional crossover, not the -3 dB point. With zero to two cycles of
       latency the loop closes at 6.5 to 8.8 MHz, above the 6.25 MHz limit.
     - Misses bandwidth
     - α = 0.72·2π·5 MHz/f_ref, β = α²/4, exactly one cycle of latency (decode
       and filter share one register stage). Gains are register fields.
     - Latency: ``tests/test_rtl.py`` (one-cycle latency and wake-edge cases) and
       the co-simulation smoke run. Bandwidth rows: model bench, to be built.
   * - DR2
     - The replica lacked fb's fan-out. fb's last stage drives 16 latch clocks,
       which adds 16 to 40 ps to fb and parks the loop that far off.
     - Misses phase offset
     - ref enters the line through a driver identical to fb's, loaded by 16
       dummy latch clock inputs. fb is buffered inside the TDC so the retime
       flops never load the replica.
     - ``tdc_offset`` bench ``offset_ps`` at every corner and at the four
       crossings, held to 8 ps by the project's own ``tdc_offset`` row, and
       ``loop`` bench ``phase_offset_ps`` at every corner.
   * - DR3
     - A mid-tread decode puts equal edges on a bin edge, so a noiseless loop
       parks anywhere in a 10 to 14 ps bin and wanders against the model.
     - Misses phase offset and model agreement
     - Mid-rise decode, error = 2·ones − 15 half steps, no zero code.
     - ``tests/test_decode.py`` (every code, bubbles, both saturations, the
       falling-edge pattern) and ``tests/test_rtl.py``. Model jitter with the
       quantiser: to be built.
   * - DR4
     - The whole transistor loop with kit flip-flops as retime flops costs 70 to
       115 CPU-minutes at tt, near the CI limit.
     - Run can time out
     - TSPC retime flops, a wake-gear settling run from preset codes with a
       40 ps error, lock count 16 and a run that ends a fixed count of cycles
       later. Every run is costed before it starts.
     - ``loop`` bench at tt, which prints its cost estimate. The 1 ps step
       check outside CI has not been run yet.
   * - DR5
     - Gain normalisation by a one-way ±16 LSB walk saturates the TDC after nine
       cycles at ff_cold, so the fitted slope is 5.5 times low.
     - Blocks relock, misses bandwidth
     - Triangle walk inside ±6 half steps, fit of unsaturated codes only,
       at least 32 valid samples, a saturated sample flags a calibration error.
     - ``gain_norm`` and the logic bench: to be built.
   * - DR6
     - A 4× acquisition gear on default gains limit-cycles at ff_cold.
     - Blocks cold lock
     - Acquire in a 2× gear until normalisation is done. The 4× gear runs only
       for the 64 wake cycles, on normalised gains. Default gains are set for
       the fastest corner.
     - Gear shifts: ``tests/test_rtl.py``. Cold lock over corners: model bench,
       to be built.
   * - DR7
     - The restart delay moves by tens of picoseconds over corners, and an
       XSPICE bridge with its default 1 ns delay on en or rst hides it.
     - Costs margin on relock
     - The restart delay is measured at each corner and both reference ends. en
       and rst come from a kit flip-flop clocked by the bench's reference.
     - ``cycles`` bench ``restart_delay_300_ps`` and ``restart_delay_400_ps``.
       The model's relock case: to be built.
   * - R2-1
     - Near half a cycle of error the cycle counter and the TDC's saturated sign
       are sampled at different instants. With 150 ps of skew between them the
       loop is held at the boundary and never locks.
     - Blocks acquisition
     - The decode keeps the last saturation direction until an unsaturated
       rising-edge code appears. The cycle counter must take its count from the
       same sampled reference level, and the logic bench must sweep ±half a
       cycle with counter skew of both signs.
     - Decode half: ``tests/test_decode.py`` and ``tests/test_rtl.py``. The
       cycle counter takes its wraps from the decode's own side flag, so both
       come from the same sampled reference level: ``tests/test_logic_*.py``
       and the ``logic`` bench's phase sweep with skew of both signs.
   * - R2-2
     - In lock the mid-rise decode dithers on the 7/8 boundary, so with 2 ps of
       jitter its slope is 0.4·step/σ, up to 2.8 times the slope that gain
       normalisation fits. Loop bandwidth then exceeds 6.25 MHz at ss_hot.
     - Misses bandwidth
     - Measure bandwidth and peaking on the quantised model with the estimated
       jitter and a 1 to 2 ps phase tone, and give the ±1 codes a reduced
       weight where that is needed.
     - The model showed that no fixed weight holds the rows, because the relay
       gain follows the step, which spans 1.87 times over corners. The ±1 codes
       now carry a fixed proportional kick (KICK / kp), and a first-order
       sigma-delta dithers the fine code. ``model`` bench bandwidth and peaking
       rows at every corner.

Review of the first loop
------------------------

The first loop was reviewed after it locked at typical, by reading its netlists, benches
and lock transient against the figures it measured. No circuit was simulated in this
review. Each fault was checked against the measured figures before the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL1
     - div16 retimed its reset release on ck by two flops, so the first fb edge
       after wake came 316 to 418 ps after its reference edge, and the benches
       shifted their reference by that delay, which hid it.
     - Defeats the aligned restart
     - rst is released at the falling reference edge before the wake edge while
       the ring is stopped, and en rises at the wake edge, each from a flop on
       the reference. The divider has no release retiming. No bench shifts its
       reference.
     - ``cycles`` bench ``restart_error_ps`` at every corner and both reference
       ends, held to 80 ps by the project's own ``restart_error`` row.
   * - FL2
     - The loop's 9.57 ps static offset was an unsettled integrator. The preset
       fine code from the DCO bench was 8.5 LSB short of the in-loop value.
     - Misses model agreement
     - The loop bench presets its codes from the fb period measured on the same
       deck, runs until the 16-cycle mean of the fine code moves by under 1 LSB,
       and averages the offset only after that.
     - ``loop`` bench ``phase_offset_ps`` at every corner and
       ``model_error_pct``.
   * - FL3
     - The ±30 ps sign stimulus was smaller than the restart residual at some
       corners, so the late and early runs started on the same side.
     - Misses the sign row
     - Stated steps of ±100 ps, larger than the 80 ps restart window.
     - ``cycles`` bench ``sign_ok`` at every corner.
   * - FL4
     - Runs were costed at the 2 ps maximum step while the loop's accepted step
       averages 0.43 ps, and the code search took 22 runs.
     - CI misses its aim
     - Runs are costed from measured CPU time per simulated nanosecond. The code
       search takes three runs. All-transistor settling runs at ss_hot and
       ff_cold are make targets, and CI runs the fitted ones there.
     - Every bench prints ``cpu_minutes``, and ``.ci/run`` prints them with its
       wall time.
   * - FL5
     - A single 64-cycle 4x wake gear left 40% of a 0.3% frequency error in the
       integrator and settled after 0.35 to 0.41 µs.
     - Costs relock margin
     - The wake gear steps 4x, 2x and normal, for 128 and 96 filter updates by
       default, chosen on the model.
     - ``model`` bench ``relock_us`` and ``relock_error_ps`` at every corner,
       both reference ends and both signs.
   * - FL6
     - The TDC step is 13.67 ps at ss_hot against 14 ps, and doubled wire loads
       slow the line by about 27%.
     - Misses the step row after layout
     - The line has 5-fin stages, with its replica, first drivers, dummy loads
       and a 20-fin setup load resized with it, and 3-fin input gates, because
       2-fin gates ahead of the 5-fin driver left the closed loop without an
       operating point at ff_cold. The smaller span at ff_cold is measured by
       the model bench and carried into its relock runs.
     - ``tdc`` bench at ss_hot with ``--at cwire=0.3e-15`` (``make wires``),
       the ``tdc_step`` row at every corner, and the model bench's relock rows.

Review of the landed loop
-------------------------

The loop was reviewed again once the logic, the model, the corners, the resized TDC and the
jitter estimate had landed, by reading the netlists, logic, model and benches and by working
the logic at its mode changes with the model and the logic bench. Each fault was rerun or
recomputed before it was written down. The changes that answer LR1 to LR7 were then worked by
one more reviewer with the model and the CI run's records, whose faults are CP1 to CP5.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - The bandwidth runs drove the TDC with the output jitter (2.1 ps at ss_hot),
       not with the error at its input (about 3 ps, and about 5 ps once the TDC's
       own line and replica are counted). Near lock the ±1 codes are a relay whose
       gain falls as that error grows: at 3.0 ps the model gave 3.24 to 3.53 MHz
       and 2.14 dB at ss_hot.
     - Misses bandwidth_min and peaking
     - The bandwidth runs take the rms error at the TDC input, and the TDC path is a
       source of the jitter estimate. In lock the logic correlates a ±1 LSB fine-code
       dither with the decoded error and trims the weight of the ±1 codes, so the
       in-lock gain is the one normalisation aimed at. Bandwidth and peaking are
       judged at the lowest and highest gains of 1000 cold starts at 300, 350 and
       400 MHz, with the smallest tone that resolves.
     - ``model`` bench ``bw_min_mhz``, ``bw_max_mhz``, ``peaking_db`` and
       ``jitter_ps`` at every corner, ``tests/test_model_jitter.py`` (the error at
       the TDC input), ``tests/test_model_tracking.py``, ``python3 -m
       model.tracking_check``, and the ``logic`` bench ``gain_track_*`` cases.
   * - LR2
     - ``model_error_pct`` averaged over 50 cycles, about 40 of them settled, so a
       model at half or twice the loop gain scored 17.5% and 17.8% at tt.
     - The agreement figure is not supported
     - The RMS difference is taken over a window fixed by rule before the run, from
       the step to the first cycle after which the loop's error stays within one TDC
       step, at least ten cycles, as a share of the first error.
     - ``tests/test_model_agreement.py`` and the ``loop`` bench ``model_error_pct``
       at every corner.
   * - LR3
     - A ``GAINS`` or ``KICK`` write that lands 0 to 6 reference cycles before band
       search's one-cycle done pulse holds the settings' ready flag low while the
       pulse is high. The sequencer never sees it, and SEARCH waits for ever with no
       flag.
     - Blocks lock
     - Every one-cycle event that the sequencer waits on is latched until taken.
       Each wait on the loop's own events has a timeout, set by ``TIMEOUT``, that
       sets ``STATUS[3]`` and restarts the sequence.
     - ``logic`` bench ``kick_write_handshakes`` (a write in each cycle around every
       handshake) and ``acquisition_timeout`` (codes that are never quiet, and a ring
       that never runs), ``tests/test_logic_sequencer.py``, and the
       ``logic_search_done_pulse`` fault.
   * - LR4
     - After a wake the sequencer reaches LOCK with the wake mode still its command,
       so a configuration write in LOCK sends it again and the 4x and 2x gears return
       for up to 290 updates while ``locked`` reads 1.
     - Costs margin
     - The wake gears are armed at the first fb edge of a wake and disarmed when its
       schedule ends.
     - ``logic`` bench ``write_after_wake`` and ``tests/test_logic_sequencer.py``.
   * - LR5
     - The DAC's unit source runs in weak inversion, and under mismatch (10 seeds,
       12 mV on a minimum device scaled by area) the mid-scale carry stepped -14.5 to
       +11.1 LSB. No bench ran the DAC with mismatch.
     - Hidden
     - A ``dac`` bench over 10 seeds, and the model's rows on every seed's weights. The
       bits' unit sources are 320 nm long on a reference of their own, each bit steers
       its current into a dump while off, and the bias branch has 60 mV of source
       degeneration. The worst DNL fell from 14.0 to 2.0 LSB at tt.
     - ``dac`` bench rows ``dac_dnl`` (at most 4 LSB, the DNL that the model's rows
       were shown to tolerate), ``dac_superposition``, ``dac_seeds``, ``dac_sigma``,
       ``dac_window_low`` and ``dac_window_high`` at every corner, and the ``model``
       bench's rows on the worst of the nominal weights and ten seeds, in the
       clean-clone CI run of commit 5a82cda.
   * - LR6
     - The settling run was closed only at 400 MHz.
     - Unproven at one reference end
     - The settling run at 300 MHz at each corner is a make target outside CI.
     - ``make loop-corners``, recorded in the datasheet.
   * - LR7
     - CI took 3887 to 5314 s against its 30-minute aim.
     - CI misses its aim
     - Benches measure only what their rows need, side by side, and faults aim at
       short benches.
     - ``.ci/run`` prints every bench's CPU and wall minutes. The aim is still missed
       (``signoff/pending``, ``ci_time``, with the attempts in the design notes).
   * - CP1
     - At ff_cold the restart residual cancelled most of the -40 ps step, so the
       settling window shrank to ten cycles and half and twice the gain passed.
     - The agreement row stops seeing the loop gain
     - The stated step takes the sign against the measured restart residual, so the
       two add (+40 ps at ff_cold, a first error of about -61 ps).
     - ``tests/test_restart.py`` and ``tests/test_model_agreement.py``. On the ff_cold
       corner file kept with the tests the noiseless loop parks near the top of the
       +1 bin, so half the gain still scores about 18%: a listed miss.
   * - CP2
     - A model bench that ran the whole model on every DAC seed would cost about
       15 CPU-minutes a corner, six times over with the DAC fault.
     - CI misses its budget
     - The model bench draws its own seeds by operating points and runs only
       bandwidth, peaking, jitter and relock on each. The loop bench measures only
       what its comparison needs.
     - ``.ci/run``'s CPU minutes, and the ``model`` bench's seed step (its log gives the
       CPU seconds of the ten seeds, about 5 CPU-minutes a corner against the 4 aimed
       at, ``signoff/pending``, ``model_cost``).
   * - CP3
     - A DAC mended with measured weights absorbs today's DAC fault.
     - The fault is lost
     - The DAC fault is re-planted where a mend absorbs it. The mend is in the unit
       cell and measures no weight in the logic, so it absorbs nothing, and the fault
       (the top bit drawn with 256 units) is kept on the new netlist.
     - The ``dac_msb_weight`` fault at every corner in the clean-clone CI run of commit
       5a82cda.
   * - CP4
     - A timeout on every waiting state times out STANDBY's hold for the wake request
       and LOCK. A standby longer than the timeout then drops the retained codes, and
       the next wake becomes a cold start against the 1 µs relock row.
     - Blocks relock
     - Only the waits on the loop's own events are timed. STANDBY's hold for the wake
       request and LOCK have no timeout.
     - ``logic`` bench ``standby_past_timeout``.
   * - CP5
     - An estimator from the share of ±3 codes reads the centre bins' DNL as noise
       and sets the gain 1.13 to 1.15 times high.
     - Costs bandwidth margin
     - The in-lock calibration correlates a known dither with the TDC error, which
       measures the relay's slope directly, and it is judged on measured and
       narrowed thresholds as well as uniform ones.
     - ``python3 -m model.tracking_check`` (0.94 to 1.05 of the target gain over
       offset, a narrowed centre bin and measured thresholds at 2 to 4.5 ps).
