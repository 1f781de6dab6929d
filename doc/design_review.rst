Design review
=============

The plan was reviewed before design work started, from the requirements and the plan alone,
and then a second time by reading the plan and the requirements again. No circuit was
simulated in either review. Each fault below was shown by a concrete case, and the plan carries
its fix.

The last column of every table names what covers the fault today: a bench figure with the
signoff row that holds it, a pytest case, a logic bench case, a fault, or a make target whose
run is recorded. A figure named without a row is printed by its bench and held by no row. Where
nothing covers a fault today, the cell says "Not covered" and why. Cells marked "Planned" name
the coverage that comes with a repair still to land, which you should confirm once it has run.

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
     - Latency: ``tests/test_rtl.py`` ``test_latency_is_one_cycle``,
       ``test_wake_edge_keeps_presets`` and ``test_cosim_smoke``, and the ``logic``
       bench's ``cold_start_fastest_400``, which checks the latency in lock.
       Bandwidth: the ``model`` bench's ``bw_min_mhz`` and ``bw_max_mhz``
       (``bandwidth_min`` and ``bandwidth_max`` rows) over 300, 350 and 400 MHz at
       every corner, and ``tests/test_model_linear.py``
       ``test_design_targets_give_five_megahertz``.
   * - DR2
     - The replica lacked fb's fan-out. fb's last stage drives 16 latch clocks,
       which adds 16 to 40 ps to fb and parks the loop that far off.
     - Misses phase offset
     - ref enters the line through a driver identical to fb's, loaded by 16
       dummy latch clock inputs. fb is buffered inside the TDC so the retime
       flops never load the replica.
     - The ``tdc_offset`` bench's ``offset_ps`` (the project's own ``tdc_offset``
       row, at most 8 ps) at every corner and at the four crossings (``make
       crossings`` at commit d5d5fb3, recorded on the Crossings page), the
       ``tdc_input_wire`` fault on that row, and the ``loop`` bench's
       ``phase_offset_ps`` (``phase_offset`` row) at every corner.
   * - DR3
     - A mid-tread decode puts equal edges on a bin edge, so a noiseless loop
       parks anywhere in a 10 to 14 ps bin and wanders against the model.
     - Misses phase offset and model agreement
     - Mid-rise decode, error = 2·ones − 15 half steps, no zero code. The model
       carries the TDC as a quantiser.
     - ``tests/test_decode.py`` (every code, bubbles, both saturations, the
       falling-edge pattern), ``tests/test_rtl.py`` ``test_decode_every_code`` and
       ``test_decode_bubbles``, and ``tests/test_model_tdc.py``
       ``test_mid_rise_boundary_sits_at_the_offset``. The ``loop`` bench's
       ``phase_offset_ps`` and ``model_error_pct`` (``phase_offset`` and
       ``model_agreement`` rows) and the ``model`` bench's bandwidth rows run the
       quantised loop. Not covered: a jitter figure of the quantised loop, because
       the jitter rows take the TDC's share as white noise of step²/12
       (``jitter_tdc_ps``).
   * - DR4
     - The whole transistor loop with kit flip-flops as retime flops costs 70 to
       115 CPU-minutes at tt, near the CI limit.
     - Run can time out
     - TSPC retime flops, a wake-gear settling run from preset codes with a
       40 ps error, lock count 16 and a run that ends by the settling rule, at
       most 80 cycles. Every run is costed before it starts.
     - The ``loop`` bench's ``cpu_minutes`` at tt and the bench costs that
       ``.ci/run`` prints (``tests/test_ci_report.py``). The bench is over its
       aim (``loop_cost`` in ``signoff/pending``). Not covered: the check of the
       2 ps maximum step against 1 ps, which has not been run
       (``loop_step_check``).
   * - DR5
     - Gain normalisation by a one-way ±16 LSB walk saturates the TDC after nine
       cycles at ff_cold, so the fitted slope is 5.5 times low.
     - Blocks relock, misses bandwidth
     - Triangle walk inside ±6 half steps, fit of unsaturated codes only,
       at least 32 valid samples, a saturated sample flags a calibration error.
     - ``tests/test_logic_gain_norm.py`` (``test_known_slope``,
       ``test_at_least_32_pairs``, ``test_saturated_sample_fails``,
       ``test_random_walks_against_the_model``). The ``logic`` bench's four
       ``cold_start`` cases hold kp and ki to the model's slope at the slowest and
       fastest parameter sets at 300 and 400 MHz, and ``calibration_fine_dead``
       and ``calibration_tdc_stuck`` must flag (``logic_bench`` and
       ``logic_calibration_fail`` rows). The ``model`` bench's
       ``norm_error_p95_pct`` over 1000 cold starts a reference (8% budget).
       ``tests/test_model_loop.py`` ``test_normalisation_ends_on_a_reversal`` is a
       listed miss.
   * - DR6
     - A 4× acquisition gear on default gains limit-cycles at ff_cold.
     - Blocks cold lock
     - Acquire in a 2× gear until normalisation is done. The 4× gear runs only
       in the wake schedule, on normalised gains. Default gains are set for
       the fastest corner. With the one cycle of latency of DR1, the cold
       acquisition now runs the default gains in the 4× gear (α of 0.31 at
       ff_cold and 300 MHz, 0.5 dB of linear peaking), because in the 2× gear
       ss_hot left cold lock without margin. A relock after a loss of lock
       stays in the 2× gear on normalised gains.
     - Gears: ``tests/test_rtl.py`` ``test_gear_shifts_gains`` and
       ``tests/test_logic_loop_core.py`` ``test_gears_against_the_model``, and
       the gear of each acquisition in ``tests/test_model_loop.py``
       ``test_cold_acquisition_at_4x_and_relock_at_2x`` and
       ``tests/test_logic_sequencer.py`` ``test_loss_of_lock_reacquires``. Cold
       lock: the ``model`` bench's ``cold_lock_us`` (``cold_lock`` row) at every
       corner, acquiring in the 4× gear, and the ``logic`` bench's
       ``cold_start_fastest_300`` and ``cold_start_fastest_400``. Acquisition on
       default gains scaled 0.5 to 1.9 is in the ``model`` bench's log only.
   * - DR7
     - The restart delay moves by tens of picoseconds over corners, and an
       XSPICE bridge with its default 1 ns delay on en or rst hides it.
     - Costs margin on relock
     - The restart error is measured at each corner and both reference ends. en
       and rst come from a kit flip-flop clocked by the bench's reference.
     - The ``cycles`` bench's ``restart_error_300_ps`` and
       ``restart_error_400_ps`` at every corner (``restart_error`` row on the
       larger), with en and rst from kit flip-flops
       (``tests/test_bench_helpers.py``
       ``test_reference_source_releases_then_wakes``). The ``model`` bench measures
       its own aligned restart at both ends and runs ``relock_us`` and
       ``relock_error_ps`` (``relock_time`` and ``relock_error`` rows) from it.
   * - R2-1
     - Near half a cycle of error the cycle counter and the TDC's saturated sign
       are sampled at different instants. With 150 ps of skew between them the
       loop is held at the boundary and never locks.
     - Blocks acquisition
     - The decode keeps the last saturation direction until an unsaturated
       rising-edge code appears. The cycle counter takes its wraps from the
       decode's own side flag, so both come from the same sampled reference
       level.
     - ``tests/test_decode.py`` ``test_falling_edge_follows_last_saturation``,
       ``tests/test_rtl.py`` ``test_saturation_side_is_kept``,
       ``tests/test_logic_loop_core.py`` ``test_wraps_both_ways`` and
       ``test_falling_edge_leaves_the_side_unknown``, the ``logic`` bench's
       ``phase_sweep_skew_late`` and ``phase_sweep_skew_early``, and the
       ``logic_cycle_direction`` fault (``logic_bench`` row).
   * - R2-2
     - In lock the mid-rise decode dithers on the 7/8 boundary, so with 2 ps of
       jitter its slope is 0.4·step/σ, up to 2.8 times the slope that gain
       normalisation fits. Loop bandwidth then exceeds 6.25 MHz at ss_hot.
     - Misses bandwidth
     - No fixed weight of the ±1 codes holds the rows on the model, because the
       relay gain follows the step, which spans 1.87 times over corners. The ±1
       codes carry a fixed proportional kick (KICK / kp), trimmed in lock by the
       gain tracking (LR1), and a first-order sigma-delta dithers the fine code.
     - The ``model`` bench's ``bw_min_mhz``, ``bw_max_mhz`` and ``peaking_db``
       (``bandwidth_min``, ``bandwidth_max`` and ``peaking`` rows) at every
       corner, ``tests/test_model_logic.py`` ``test_unit_weight_holds_the_kick``
       and ``test_weight_touches_only_the_unit_codes``, and
       ``tests/test_logic_loop_core.py`` ``test_weight_of_one_codes``.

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
     - The ``cycles`` bench's ``restart_error_ps`` at every corner and both
       reference ends (the project's own ``restart_error`` row, at most 80 ps), and
       ``tests/test_restart.py`` ``test_restart_error_known_answer_both_signs``.
   * - FL2
     - The loop's 9.57 ps static offset was an unsettled integrator. The preset
       fine code from the DCO bench was 8.5 LSB short of the in-loop value.
     - Misses model agreement
     - The loop bench presets its codes from the fb period measured on the same
       deck, runs until the 16-cycle mean of the fine code moves by under 1 LSB,
       and averages the offset only after that.
     - The ``loop`` bench's ``phase_offset_ps`` and ``model_error_pct``
       (``phase_offset`` and ``model_agreement`` rows) at every corner, and
       ``tests/test_restart.py`` ``test_settled_stop_known_answer`` and
       ``test_settling_figures_known_answer``.
   * - FL3
     - The ±30 ps sign stimulus was smaller than the restart residual at some
       corners, so the late and early runs started on the same side.
     - Misses the sign row
     - Stated steps of ±100 ps, larger than the 80 ps restart window.
     - The ``cycles`` bench's ``sign_ok`` (``lock_cycles_sign`` row) at every
       corner, and ``tests/test_restart.py`` ``test_sign_needs_both_directions``.
   * - FL4
     - Runs were costed at the 2 ps maximum step while the loop's accepted step
       averages 0.43 ps, and the code search took 22 runs.
     - CI misses its aim
     - Runs are costed from measured CPU time per simulated nanosecond. The code
       search takes three runs. The all-transistor settling run is in CI at tt
       alone, and ss_hot and ff_cold run the fitted oscillator and divider around
       the transistor TDC, with the ``cycles`` bench as their transistor evidence.
     - Every bench prints ``cpu_minutes``, and ``.ci/run`` prints them with its
       wall time (``tests/test_ci_report.py``). The aim is still missed
       (``ci_time`` in ``signoff/pending``).
   * - FL5
     - A single 64-cycle 4x wake gear left 40% of a 0.3% frequency error in the
       integrator and settled after 0.35 to 0.41 µs.
     - Costs relock margin
     - The wake gear steps 4x, 2x and normal, for 128 and 96 filter updates by
       default, chosen on the model.
     - The ``model`` bench's ``relock_us`` and ``relock_error_ps``
       (``relock_time`` and ``relock_error`` rows) at every corner, both reference
       ends and both signs, the ``logic`` bench's ``wake_fast_0p3pct`` and
       ``wake_slow_0p3pct``, and ``tests/test_logic_sequencer.py``
       ``test_wake_gears_once_per_wake``.
   * - FL6
     - The TDC step is 13.67 ps at ss_hot against 14 ps, and doubled wire loads
       slow the line by about 27%.
     - Misses the step row after layout
     - The line has 5-fin stages, with its replica, first drivers, dummy loads
       and a 20-fin setup load resized with it, and 3-fin input gates, because
       2-fin gates ahead of the 5-fin driver left the closed loop without an
       operating point at ff_cold. The smaller span at ff_cold is measured by
       the model bench and carried into its relock runs.
     - The ``tdc`` bench's ``step_ps`` (``tdc_step`` row) at every corner, the
       ``tdc`` bench at every corner with doubled wire loads (``make wires`` at
       commit a94eaef, recorded in the datasheet's section Estimated layout), and the
       ``model`` bench's relock rows.

Review of the landed loop
-------------------------

The loop was reviewed again once the logic, the model, the corners, the resized TDC and the
jitter estimate had landed, by reading the netlists, logic, model and benches and by working
the logic at its mode changes with the model and the logic bench. Each fault was rerun or
recomputed before it was written down. The changes that answer LR1 to LR7 were then worked
again with the model and the CI run's records, which gave CP1 to CP5.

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
     - The ``model`` bench's ``bw_min_mhz``, ``bw_max_mhz``, ``peaking_db`` and
       ``jitter_ps`` at every corner, ``tests/test_model_jitter.py``
       ``test_divider_jitter_reaches_the_tdc_input_whole``,
       ``tests/test_model_tracking.py``, ``python3 -m model.tracking_check``, and
       the ``logic`` bench's five ``gain_track`` cases.
   * - LR2
     - ``model_error_pct`` averaged over 50 cycles, about 40 of them settled, so a
       model at half or twice the loop gain scored 17.5% and 17.8% at tt.
     - The agreement figure is not supported
     - The RMS difference is taken over a window fixed by rule before the run, from
       the step to the first cycle after which the loop's error stays within one TDC
       step, at least ten cycles, as a share of the first error.
     - ``tests/test_model_agreement.py``
       ``test_half_and_twice_the_gain_fail_and_the_own_gain_passes`` and
       ``test_window_ends_where_the_loop_stays_within_one_step``, and the ``loop``
       bench's ``model_error_pct`` (``model_agreement`` row) at every corner.
   * - LR3
     - A ``GAINS`` or ``KICK`` write that lands 0 to 6 reference cycles before band
       search's one-cycle done pulse holds the settings' ready flag low while the
       pulse is high. The sequencer never sees it, and SEARCH waits for ever with no
       flag.
     - Blocks lock
     - Every one-cycle event that the sequencer waits on is latched until taken.
       Each wait on the loop's own events has a timeout, set by ``TIMEOUT``, that
       sets ``STATUS[3]`` and restarts the sequence.
     - The ``logic`` bench's ``kick_write_handshakes`` (a write in each cycle around
       every handshake) and ``acquisition_timeout`` (codes that are never quiet, and a
       ring that never runs), ``tests/test_logic_sequencer.py``
       ``test_kick_write_around_search_done`` and
       ``test_acquisition_timeout_restarts``, and the ``logic_search_done_pulse``
       fault (``logic_bench`` row).
   * - LR4
     - After a wake the sequencer reaches LOCK with the wake mode still its command,
       so a configuration write in LOCK sends it again and the 4x and 2x gears return
       for up to 290 updates while ``locked`` reads 1.
     - Costs margin
     - The wake gears are armed at the first fb edge of a wake and disarmed when its
       schedule ends.
     - The ``logic`` bench's ``write_after_wake`` and
       ``tests/test_logic_sequencer.py`` ``test_wake_gears_once_per_wake``.
   * - LR5
     - The DAC's unit source runs in weak inversion, and under mismatch (10 seeds,
       12 mV on a minimum device scaled by area) the mid-scale carry stepped -14.5 to
       +11.1 LSB. No bench ran the DAC with mismatch.
     - Hidden
     - A ``dac`` bench over 10 seeds, and the model's rows on every seed's weights. The
       bits' unit sources are 320 nm long on a reference of their own, each bit steers
       its current into a dump while off, and the bias branch has 60 mV of source
       degeneration. The worst DNL fell from 14.0 to 2.0 LSB at tt.
     - The ``dac`` bench's rows ``dac_dnl`` (at most 4 LSB, the DNL that the model's
       rows were shown to tolerate), ``dac_superposition``, ``dac_seeds``,
       ``dac_sigma``, ``dac_window_low`` and ``dac_window_high`` at every corner, and
       the ``model`` bench's rows on the worst of the nominal weights and ten seeds,
       in the clean-clone CI run of commit 5a82cda.
   * - LR6
     - The settling run was closed only at 400 MHz.
     - Unproven at one reference end
     - The settling run at 300 MHz at each corner is a make target outside CI.
     - ``make loop-corners``, recorded in the datasheet's section Closed loop at 300 MHz
       from commit 4c2682c. Those runs came before the fine DAC was mended, and
       the mended DAC has not been run at 300 MHz in the closed loop.
   * - LR7
     - CI took 3887 to 5314 s against its 30-minute aim.
     - CI misses its aim
     - Benches measure only what their rows need, side by side, and faults aim at
       short benches.
     - ``.ci/run`` prints every bench's CPU and wall minutes. The aim is still missed
       (``ci_time`` in ``signoff/pending``, with the attempts in the design notes).
   * - CP1
     - At ff_cold the restart residual cancelled most of the -40 ps step, so the
       settling window shrank to ten cycles and half and twice the gain passed.
     - The agreement row stops seeing the loop gain
     - The stated step takes the sign against the measured restart residual, so the
       two add (+40 ps at ff_cold, a first error of about -61 ps).
     - ``tests/test_restart.py``
       ``test_stated_step_adds_to_the_residual_in_both_orders`` and
       ``tests/test_model_agreement.py``
       ``test_half_and_twice_the_gain_fail_and_the_own_gain_passes``. On the ff_cold
       corner file kept with the tests the noiseless loop parks near the top of the
       +1 bin, so half the gain still scores about 18%, a listed miss.
   * - CP2
     - A model bench that ran the whole model on every DAC seed would cost about
       15 CPU-minutes a corner, six times over with the DAC fault.
     - CI misses its budget
     - The model bench draws its own seeds by operating points and runs only
       bandwidth, peaking, jitter and relock on each. The loop bench measures only
       what its comparison needs.
     - ``.ci/run``'s CPU minutes, and the ``model`` bench's seed step (its log gives the
       CPU seconds of the ten seeds, about 5 CPU-minutes a corner against the 4 aimed
       at, ``model_cost`` in ``signoff/pending``).
   * - CP3
     - A DAC mended with measured weights absorbs today's DAC fault.
     - The fault is lost
     - The DAC fault is re-planted where a mend absorbs it. The mend is in the unit
       cell and measures no weight in the logic, so it absorbs nothing, and the fault
       (the top bit drawn with 256 units) is kept on the new netlist.
     - The ``dac_msb_weight`` fault (``relock_error`` row) at every corner in the
       clean-clone CI run of commit 5a82cda.
   * - CP4
     - A timeout on every waiting state times out STANDBY's hold for the wake request
       and LOCK. A standby longer than the timeout then drops the retained codes, and
       the next wake becomes a cold start against the 1 µs relock row.
     - Blocks relock
     - Only the waits on the loop's own events are timed. STANDBY's hold for the wake
       request and LOCK have no timeout.
     - The ``logic`` bench's ``standby_past_timeout``, and
       ``tests/test_logic_sequencer.py`` ``test_wake_gears_once_per_wake`` (a
       standby past the timeout with no timeout recorded).
   * - CP5
     - An estimator from the share of ±3 codes reads the centre bins' DNL as noise
       and sets the gain 1.13 to 1.15 times high.
     - Costs bandwidth margin
     - The in-lock calibration correlates a known dither with the TDC error, which
       measures the relay's slope directly, and it is judged on measured and
       narrowed thresholds as well as uniform ones.
     - ``python3 -m model.tracking_check`` (0.94 to 1.05 of the target gain over
       offset, a narrowed centre bin and measured thresholds at 2 to 4.5 ps), and
       ``tests/test_model_tracking.py``
       ``test_settled_tracking_holds_the_gain_at_a_narrow_centre_bin``.

Review of the calibrated loop
-----------------------------

The loop was reviewed again once the in-lock gain tracking, the sequencer's repairs and the
mended DAC had landed, against the records of the clean-clone CI run of commit 5a82cda. The
DAC netlist, the gain tracking logic, the lock transient and the phase-noise plot were read,
and three checks that no bench makes were run on the design as it stands:

* the fine DAC at operating points on ten seeds that the ``dac`` bench never draws, with the
  same area-scaled 12 mV rule, and the model's rows on their weights (schematic, then model)
* the model's relock, cold-start and bandwidth rows with the rms error at the TDC input in
  place of 2 ps of reference jitter, over 50 noise draws (model)
* 200 register writes at random cycles over a cold start, a standby, a wake and a
  recalibration at 300 and 400 MHz in the logic bench, which left no hang and no unknown
  output and locked again after each

Models at half and twice the loop gain were also compared with the CI run's three settling
runs, and each scored 23 to 33% and failed the agreement row. These runs are not kept in the
repository. The changes that answer MR1 to MR5 were then worked again with the model and the
CI run's records, which gave CC1 to CC4. The last column names what covers each row in the
clean-clone CI run of commit e3ce1da, or says what is still planned.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR1
     - On the ten unseen DAC seeds the worst jitter at tt was 4.87 ps against 5 ps
       (3.62 ps on the bench's own seeds), ``bw_max_mhz`` at ff_cold 6.18 against
       6.25, and the worst DNL 3.51 LSB against 4. The 4.87 ps seed has a DNL of
       only 2.34 LSB, but its mid-scale step is 3.34 LSB and 300 MHz locks at code
       507, so the ±1 LSB tracking dither and the in-lock wander cross the carry.
       The dither alone gives 4.39 ps. The carry's step spreads by about
       σu·√1023 LSB, 1.6 LSB for the landed unit's 5%.
     - The jitter row nearly fails on unseen mismatch, and the DNL row does not
       guard it
     - The unit's matching holds the carry's σ to 0.5 LSB (σu about 1.5%) at the
       worst corner, checked on 20 seeds with the major carries' steps printed,
       without moving the restart error (CC1). The tracking dither's share falls
       under 0.6 ps at nominal, and ``jitter_stretch`` (4 ps) holds on every seed.
     - The ``dac`` bench's ``dac_midscale_sigma_lsb`` over 20 seeds (the
       ``dac_midscale_sigma`` row of the project's own configuration, at most
       0.5 LSB) with the worst seed's major carries, and the ``model`` bench's
       ``jitter_ps`` on the nominal DAC and every seed against the ``jitter`` and
       ``jitter_stretch`` rows. The dither's share under 0.6 ps is not covered,
       because the tracking's dither is not resized yet.
   * - MR2
     - The relock and cold-start runs take 2 ps of reference jitter, while the
       bandwidth runs take the 4.3 to 4.7 ps at the TDC input. With that error,
       ``relock_error_ps`` reached 21.4 to 23.5 ps worst over 50 noise draws and
       the 11 weight sets, and at ss_hot 1 draw in 50 failed once a 2 ps reference
       was added. The row takes the largest of about 6800 samples, so it sits near
       4σ and grows with the run's length, and it counts the TDC's path noise,
       which corrupts only the reading, as phase error. The cold starts' fit error
       at the 95th percentile rose from 5.5 to 11.6% against a budget of 8%.
     - No relock margin on real noise, and the bandwidth extremes are judged on
       too narrow a spread of gains
     - The model keeps the noise that moves fb against ref apart from the noise
       that only the TDC reads. Both drive the loop, and the relock row judges fb
       against ref. The reference's own jitter is stated. Relock, cold starts and
       normalisation run on the real noise, so the bandwidth extremes include the
       noisier fit.
     - The ``model`` bench's ``relock_error_ps`` (``relock_error`` row) and
       bandwidth rows on the real noise, and ``tests/test_model_noise.py``
       (CC4). The cold starts' fit error stays open (``normalisation_noise`` in
       ``signoff/pending``).
   * - MR3
     - ``band_overlap`` counts only the adjacent pairs in which both bands reach
       4.8 to 6.4 GHz. A band wholly below 4.8 GHz next to one whose bottom is
       above 4.8 GHz leaves a gap at the window's edge that fails no row, because
       ``dco_bottom`` and ``dco_top`` judge only the extreme bands.
     - A gap at the window's edge passes
     - Every adjacent pair of which either band reaches the window is counted,
       and a gap gives a negative overlap.
     - ``tests/test_measure_dco.py`` (``test_gap_at_window_edge`` at each edge and
       ``test_gap_at_window_edge_beside_good_pairs``, both band orders), and the
       ``dco`` bench's ``overlap_min_pct`` (``band_overlap`` row).
   * - MR4
     - The DAC fault (the top bit drawn with 256 units) fails ``relock_error``, so
       it reruns the ``model`` bench at every corner, 18 to 20 CPU-minutes each,
       most of the 1497 s of faults.
     - CI misses its aim
     - None in the fault. The specification requires one circuit fault to move a
       row of the model, and the DAC fault is the only one that does (CC3). It
       stays on ``relock_error``, and CI's time stays listed (``ci_time`` in
       ``signoff/pending``).
     - The ``dac_msb_weight`` fault at every corner, and ``.ci/run``'s wall time
       of the faults (672 s for the five side by side in the clean-clone CI run of
       commit e3ce1da, the faulted model bench 11 to 13 CPU-minutes a corner).
   * - MR5
     - The review table named parts as still to be built that were built (the
       bandwidth rows of DR1, the model's quantiser of DR3, gain normalisation and
       the logic bench of DR5, the cold lock of DR6, the relock of DR7), so it did
       not tell what covers them.
     - The review table is not true
     - Every row names the run or test that covers it today, or says that nothing
       does, and the rows of this review are added.
     - This table.
   * - CC1
     - A unit four times the area at a longer length puts about ten times the
       channel charge into vring at wake. In standby sum and dump float to vdd and
       every bit source sits in triode, and about a third of its channel charge
       leaves at wake. The landed bits give about -5 ps of the -71 ps restart
       error at ff_cold and 300 MHz, and a 1280 nm unit (inversion coefficient
       about 4 times higher) gives about -49 ps, so the restart error reaches about
       -115 ps at ff_cold and -85 ps at tt against 80 (estimate). The late run of
       the ±100 ps sign check then starts early (about -17 ps), and ``sign_ok``
       fails. The same charge kicks the bits' gate by about 2.3 mV, 0.2 to 0.3% of
       frequency for about 0.4 µs. At ff_cold 12 mV moves the unit by 30% against
       22% at tt, so four times the area gives 0.65 LSB there.
     - Misses ``restart_error`` and ``lock_cycles_sign``
     - The bit sources are back in saturation before en rises at wake (for
       example the dump path opens at rst's release, half a reference period
       earlier, or stays on through standby within the standby budget), so only
       the steering switches move at the wake edge. The unit is sized for 0.5 LSB
       at the worst corner, and the ``cycles`` bench at tt and ff_cold at 300 MHz
       and the wake drift are rerun before its size is fixed.
     - The ``cycles`` bench's ``restart_error_ps`` and ``sign_ok``
       (``restart_error`` and ``lock_cycles_sign`` rows) at every corner, and the
       ``model`` bench's wake drift run (``wake_drift_first_pct``), which the
       relock rows carry.
   * - CC2
     - After a cold start the tracking loads min(64, KICK/kp), 35 to 29 at ss_hot
       and 300 MHz (kp 57 to 69), where it settles at 72 to 54, so the loop locks
       at 0.49 to 0.54 of its in-lock gain, about 2.8 MHz and 2.2 dB (model). The
       tracking settles with τ = w·2^F/(α·D), about 61,000 cycles (204 µs) at
       ss_hot, so the bandwidth is back inside its row only about 118 µs after
       lock is declared. A quarter-LSB dither makes τ four times longer and the
       weight's steady wander twice as large. The model's bandwidth runs preset
       the settled weight, so neither the start nor the wander shows.
     - Misses ``bandwidth_min`` and ``peaking`` after normalisation, hidden by the
       preset
     - The tracking starts from a measured weight (for example the share of ±3
       codes over about 250 locked cycles, within about 7% at ss_hot, whose DNL
       bias of 13 to 15% the bandwidth window tolerates), and the correlation
       trims it from there. The model judges bandwidth and peaking at the start
       weight and with the tracking free from it at the register settings, its
       steady wander included. The dither's size, shift and duty are chosen only
       after that.
     - Planned: the ``model`` bench's bandwidth and peaking at the start weight and
       with the tracking free. Not covered today, because neither run is built
       yet.
   * - CC3
     - Moving the DAC fault to the ``dac`` bench's DNL row would leave no circuit
       fault on a row of the model, which the specification requires (the band
       bit fault fails ``band_overlap`` and the wire fault ``tdc_offset``).
     - Misses the specification's fault requirement
     - The DAC fault stays on ``relock_error``.
     - The ``dac_msb_weight`` fault, which must fail ``relock_error``.
   * - CC4
     - A pytest in which TDC path noise alone leaves fb's true error unchanged has
       the wrong answer. The path noise drives the loop, and fb follows it through
       H by about 0.23 of it at 300 MHz and 0.20 at 400 MHz (3.19 ps per edge at
       ff_cold moves fb by 0.74 ps, model). A model that passes such a test has
       taken the path noise out of the loop, and the relay's gain is then 1.49
       times too high.
     - Costs margin
     - The known answer is fb's error moving by σ_path·√(∫\|H\|² df / (f_ref/2)),
       with the TDC reading carrying the path noise whole, so that a swap of the
       two fails by a factor of about 4. Relock stays judged on fb against ref.
     - ``tests/test_model_noise.py``
       (``test_path_noise_moves_fb_through_h_and_the_reading_whole``,
       ``test_reference_jitter_moves_fb_and_the_reading_alike``).
   * - CC5
     - Fast silicon at 125 °C puts the slowest code at 4.85 GHz (0.7 V) and 5.10 GHz
       (0.735 V).
     - Misses a binding row
     - The fixed bias branch copies its reference 144 times, not 160, and the fine DAC's
       full scale falls with it: 4.50 and 4.74 GHz. Larger band capacitors cost the ss_hot
       bandwidth row.
     - ``dco_bottom_fast_hot``.
