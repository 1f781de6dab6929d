Loop model
==========

The model in ``model/`` is the sampled loop at the reference rate, one step for each rising
edge of fb. It carries the DCO with its fine-code quantisation, the TDC as a quantiser on the
reference waveform, the logic's datapath bit for bit, and a mirror of the sequencer from reset
to lock, standby and wake. The cocotb bench of the logic closes the RTL around its plant, and
the ``model`` bench takes its figures from it.

Plant
-----

The DCO frequency at band b and fine code n is

.. code-block:: text

   f(b, n) = (f0(b) + n' * K(b)) * (1 + ε),   K(b) = (f1023(b) - f0(b)) / 1023

where f0 and f1023 are the band's ends, n' is the code through the DAC's bit weights (ideal
binary unless the parameter file gives them) and ε is a stated frequency error. The fb period
that follows edge k is 16 / f(b, n_k), with n_k the code set at edge k.

The reference has rising edges at r_k = k/f_ref plus seeded white jitter and an optional
phase tone, and it is high for half a period after each rising edge. Tap i of the TDC holds
the reference level at t_fb - θ_i, where θ_i = offset + (i - 7)·step unless measured thresholds
are given. Equal edges therefore fall on the boundary between 7 and 8 ones when the offset is
zero. Because the code is taken from the waveform, all zeros, all ones and the falling-edge
pattern near half a period come out at their own skews, and a drift through a whole cycle
produces exactly the codes that the cycle counter sees.

After a wake the first fb edge comes at the enable edge plus 16 DCO periods plus the restart
error, so at the locked code the restart error is the first edge's error against the
following reference edge.

Noise enters the loop in three places, each as seeded white jitter per edge (``model.loop.Noise``):

===========  ====================================  ===================================
place        stands for                            what it moves
===========  ====================================  ===================================
reference    the reference's own jitter            fb against ref, and the TDC's reading
fb's edge    the ring and the DAC bias through     fb against ref, and the TDC's reading
             1 - H, and the divider's fb path
TDC reading  the TDC's own line, replica and       the TDC's reading alone
             drivers
===========  ====================================  ===================================

The TDC reads t_fb + n_fb + n_path against r_k, and the phase error that the loop rows judge is
t_fb + n_fb - r_k. All three drive the loop, so fb follows the TDC's path noise through H while
the reading carries it whole. At the 5 MHz targets the share is √(∫|H|²df / (f_ref/2)), about
0.2 at 400 MHz, so a 3 ps path moves fb against ref by about 0.6 ps
(``tests/test_model_noise.py`` checks both figures on a 2 ps line, where the quantised loop runs
nearly linear). The jitter on fb's edges does not accumulate, so it is a white stand-in for the
ring and the DAC, sized to their rms through 1 - H at the gains in use. Runs that share a noise
row share all three draws, and the draws for fb and the TDC path come from a generator of their
own for each edge, so a batch with more rows draws the same for its first ones.

The reference's own jitter is 2 ps rms per edge in every run (``analysis.REFERENCE_JITTER``). The
model prints it as ``reference_jitter_ps``, and the datasheet gives it as the most jitter that
the reference may carry.

The ring runs fast just after a wake and slows for tens of nanoseconds while the DAC's held
mirror gate recovers through its hold switches. The plant can take a drift table d(t), the
relative frequency error against time since wake. Every period after the first edge is then
divided by 1 + d at its middle, interpolated in the table and held before the first point and
after the last. The model bench's table ends at 2.78 µs, and its errors are against the DAC's
current before standby, so the last one is held rather than dropped to zero, which would step
the ring's frequency inside a relock run. The first edge keeps the measured restart error, which already holds
the drift's share. Without a table the plant is unchanged.

Logic
-----

The datapath in ``model/logic.py`` follows the RTL arithmetic exactly. With e the decoded
error, c the cycle count and g the gear:

.. code-block:: text

   e_total    = e + 32*c                       (half steps, -239 to +239)
   e_in       = 64*e_total, or ±w when e_total = ±1
   integrator = clamp(integrator + floor(e_in*g*ki / 64), 0, 2^22 - 1)
   output     = floor((integrator + e_in*g*kp) / 64)          (1/64 LSB)
   sum        = output + residue
   fine       = clamp(floor(sum / 64), 0, 1023)
   residue    = sum mod 64                     (6 bits, 0 after reset, div_rst and load)

The last three lines are a first-order error feedback modulator on the six fraction bits
below the code, so the fine code follows the filter output on average. The residue keeps
its low bits when the code clamps, and it is held with the integrator. The phase that it
adds is the running sum of code minus output, which stays inside one LSB-cycle, at most
(K/f)·T = 0.44 ps at 300 MHz and 0.37 ps at 400 MHz (about 0.13 ps rms). Without it the
code rounds, a ±1 error moves the proportional path by 0 or 1 LSB depending on the
integrator's fraction, and the quantised loop peaks by 3.4 to 7.3 dB.

Near lock the error dithers between -1 and +1, and the decode acts as a relay whose
small-signal gain is about 0.8/σ a half step, with σ the rms timing error at the TDC input in
half steps. Its gain therefore moves with the noise, which the normalisation walk can't see.
The weight w of the ±1 codes, in 64ths, scales that relay. Until the gain tracking has run it
is set from the proportional gain in use:

.. code-block:: text

   w = min(64, floor(KICK / kp))               (64 when kp = 0)

so a ±1 code moves the proportional path by about KICK/4096 LSB. w is recomputed whenever kp
is loaded, from GAINS at the start of acquisition and from the fit when normalisation ends.
Once the tracking has run, w comes from its accumulator (up to 127, see Gain tracking
below), and the filter takes a 7-bit weight.

The code sampled at fb edge k-1 is retimed on its falling edge and sets the fine code at edge
k, which sets the period that ends at edge k+1, so the loop has exactly one cycle of latency.
The first fb edge after reset, wake or the loop's closing keeps the presets and its code is not
used.

The cycle counter counts a wrap when the remembered side changes on a saturated code right
after a falling-edge code (all zeros after a late code is +1, all ones after an early code is
-1), saturating at ±7. A step across the linear range into the other saturation passes no
falling edge and counts nothing. The
model counts no wrap until a code that is not a falling edge has set the side after
``div_rst``. Without this rule a wake whose first code is all zeros (restart error beyond the
TDC's early end, about 60 ps at tt and 45 ps at ff_cold) counts a false cycle against the reset
side, which is late, and the loop runs away by a whole cycle.

The linear loop has the open-loop gain

.. code-block:: text

   A(z) = (α + β·z/(z-1)) / (z·(z-1)),   α = s·kp/64,  β = s·ki/4096

where s is the phase movement of one fine LSB in half steps a cycle,
s = K(b) / (16·f_ref²) / (step/2). ``model.linear`` gives A, the jitter transfer A/(1+A), its
poles and its -3 dB point. With α = 0.72·2π·5 MHz/f_ref and β = α²/4 it closes at 4.9 to
5.1 MHz with 1.32 to 1.35 dB of peaking.

Sequencer
---------

The mirror in ``model/loop.py`` runs these states for a batch of runs at once:

* Band search sets bits 5 to 0 of the band in turn with fine 512, waits 8 reference cycles and
  counts fb edges over 128. A count under 128 clears the bit. fb's phase runs continuously
  across band changes. The loop closes 4 reference cycles after the last window.
* Acquisition runs the filter at gear 4 on the default gains (GAINS) from fine 512 until
  LOCK_COUNT quiet cycles in a row (unsaturated, with e_total within ±3).
* Normalisation holds the integrator and the residue and walks the fine code 16 LSB below
  the integrator's code until e_total ≥ +6, then 16 LSB above until e_total ≤ -6, and so
  on. Walking the code down slows the DCO and makes fb late, so the error rises on that leg.
  The first sample of each leg is dropped. A leg is fitted from its first change of code to
  the sample that reverses it, so both ends of the fit fall just after a bin boundary.
  Differences are summed with the sign of the walk (+(e[k] - e[k-1]) walking down,
  -(e[k] - e[k-1]) walking up), so a code that the jitter flips back and forth adds
  nothing. The walk ends at the first reversal after NORM_SAMPLES pairs, so only whole legs
  are fitted. kp = round(ALPHA·pairs/(64·sum)) and ki = round(BETA·pairs/(64·sum)). A
  saturated sample, a leg over 128 cycles, a sum at or below zero or a gain outside 1 to
  255 keeps the default gains and flags a calibration error.
* Lock runs gear 1 and asserts ``locked`` after LOCK_COUNT quiet cycles. A change of the cycle
  count or 16 saturated cycles in a row returns to acquisition with the gains in use, at
  gear 2, and from there to lock without a new normalisation.
* Wake starts from the saved band, fine code and integrator at gear 4 for WAKE4_LEN filter
  updates, then gear 2 for WAKE2_LEN, then gear 1.

A state changes at the fb edge where its condition is met. The logic's synchronisers add a
few reference cycles to each change, which the model leaves out.

Gain tracking
-------------

The gain tracking holds the in-lock loop gain at the one that normalisation aims at,
kp·S = ALPHA/16, where S is the filter input (64ths of a half step) that a one-cycle change of
one fine LSB gives at the first decode that holds it. For the linear decode S is 64 times the
slope s of the linear loop above, and this is the fit's own target. Near lock S is the relay's, so the tracking measures it by correlating a
small known dither of the fine code with the decoded error.

In LOCK at gear 1, with ``TRACK.enable`` set and a dither D above 0, the logic adds D·s[n] to
the fine code after the filter, clamped to 0 to 1023. s[n] is ±1 from a 15-bit LFSR
(x^15 + x^14 + 1, Fibonacci, shifted left with bit 14 xor bit 13 as the new bit, +1 when the new
bit is 1), seeded with 1 at reset and advanced once in every cycle in which the tracking runs.
The dither is applied in a cycle when the lowest R of the LFSR's bits 10 to 8 are all ones
before it steps (``logic.dither_gate``), one cycle in 2^R, and only the decodes that follow an
applied dither update A. The integrator, the proportional path and the modulator never see the dither. The code applied
at fb edge n sets the period that ends at edge n+1, whose code is decoded at edge n+2, so that
decode y (the filter input at the weight in use) is the first that holds s[n]. A raised code
makes fb early and y low, so the gain is the negative correlation:

.. code-block:: text

   A ← clamp(A + ALPHA·D + 16·kp·y·s[n],  W_MIN·2^F,  (W_MAX + 1)·2^F - 1)
   w = A >> F

for every decode that is unsaturated (e_total within ±13, no cycle count) and that follows a cycle
in which the dither was applied. A settles where 16·kp·E[-y·s] = ALPHA·D. Its time constant is
2^(F+R)·w/(ALPHA·D) cycles, about 460,000 (1.1 ms at 400 MHz) at F 22, R 3, w 50 and ALPHA 3703.
The weight's wander does not depend on R, because every update is the same whatever the rate,
and the bandwidth runs find it at 5 to 10% rms at F 22 (below). At F 16 the weight moves by about one step a cycle and
settles about 5% low, so the short time constant suits tests only.

===============  ======  ==========================================================
field            reset   use
===============  ======  ==========================================================
TRACK.enable     1       1 runs the tracking in LOCK at gear 1
TRACK.measure    1       1 starts the tracking from a weight measured in lock
TRACK.dither     1       D, 0 to 3 LSB (0 adds no dither and freezes A)
TRACK.rate       3       R, the dither is applied in one cycle in 2^R
TRACK.shift      22      F, the accumulator's fraction bits, 0 to 24
TRACK_RANGE.min  8       W_MIN, 1 to 127
TRACK_RANGE.max  127     W_MAX, 1 to 127
TRACK_WEIGHT     (ro)    the weight in use
===============  ======  ==========================================================

F stops at 24, where (W_MAX + 1)·2^F - 1 just fits the signed 32-bit accumulator. After every
normalisation, whether it ends in a fit or a calibration error, the tracking measures its start
weight in LOCK, as the logic's Start measurement describes: with the weight min(64,
floor(KICK/kp)) in use and the dither running, it lets 192 cycles pass and counts the decodes of
3 or more among 256 usable ones, and at the last one A is loaded with the table's weight for the
count times 2^F (``logic.measured_weight``, ``model/start_weights.py``, generated with ``python3
-m model.start_table``). Leaving LOCK begins the measurement again. With ``TRACK.measure`` at 0, A
is loaded with min(64, floor(KICK/kp))·2^F at the first LOCK instead. From the first cycle in which the tracking runs until the
next normalisation or reset, the filter uses w = A >> F in every state. The tracking is frozen,
with no dither, in search, acquisition, normalisation, the wake gears, standby and wake.
Standby keeps A, the LFSR and the fact that the tracking has run, like the band and fine codes,
so a wake relocks on the tracked weight and the tracking resumes two decodes after LOCK. A loss
of lock keeps them too. Turning ``TRACK.enable`` off or D to 0 after the tracking has run holds
A and keeps its weight.

In the model the arithmetic is ``logic.lfsr_step``, ``logic.track_update`` (with
``logic.track_bounds``, ``logic.track_load`` and ``logic.track_weight``), and ``model/loop.py``
runs it with the Registers fields ``track_enable``, ``track_measure``, ``track_dither``,
``track_rate``, ``track_shift``, ``track_min`` and ``track_max``. ``Loop.kept()`` returns the state
that standby keeps, which a later ``Loop(..., tracking=...)`` in "wake" mode starts from. A
"lock" or "wake" start without it measures its start (or loads A) at its first LOCK cycles, as
after a normalisation, and ``Loop.start_weight`` gives each run's measured start.

The tracking's weight is unbiased by the TDC's offset, by the DNL of its centre bins and by the
loop's limit cycle, because the dither is independent of all three and the correlation reads
the relay's local slope, which is also what a small reference disturbance sees. ``python3 -m
model.tracking_check`` shows it. For each threshold set and σ it settles the tracking as the
bandwidth runs do (below), runs 40,000 cycles at F 22 in 32 runs, and reads the loop's
in-lock gain twice: from the tracking's own correlation, and from an independent white
±0.3 ps probe on the reference edges, G = -E[y(k+1)·p(k)]·h/p², as 16·kp·G·s/ALPHA with s the
slope (1 on target). The figures below are from that command at commit e11e28d, on the stored
corner files at 300 MHz and on the TDC thresholds that the ``model`` bench measured at tt
(``signoff sim signoff/nenuphar.toml model --corner tt --out RUN`` at commit 7bba624, the 5-fin
line), as ``python3 -m model.tracking_check RUN/spec/model/tt/model_tt.json``. The
offset case moves every threshold so that the boundary between 7 and 8 ones sits at +8 ps, the
tdc_offset row's limit. The narrow case makes the bin of 8 ones 0.186 of a step narrower, the
largest DNL measured at ss_hot over the TDC's mismatch seeds. The probe's standard error over
the runs is 0.009 to 0.022.

=================================  =======  ======  ======  ==========  ========
thresholds                         step ps  σ ps    weight  probe gain  tracking
=================================  =======  ======  ======  ==========  ========
tt, stored                         9.86     2.0     39.1    0.988       1.016
tt, stored                         9.86     3.0     52.4    1.014       1.004
tt, stored                         9.86     4.5     58.3    0.973       0.977
ss_hot, stored                     13.67    2.0     28.3    1.022       1.014
ss_hot, stored                     13.67    3.0     39.5    0.996       0.994
ss_hot, stored                     13.67    4.5     53.5    0.991       0.971
ff_cold, stored                    7.31     2.0     52.3    0.990       1.014
ff_cold, stored                    7.31     3.0     59.0    0.968       0.962
ff_cold, stored                    7.31     4.5     64.3    1.006       0.985
ss_hot, offset +8 ps               13.67    2.0     28.8    1.023       1.032
ss_hot, offset +8 ps               13.67    3.0     39.3    1.008       1.006
ss_hot, offset +8 ps               13.67    4.5     53.5    0.939       0.976
ss_hot, bin 0.186 step narrower    13.67    2.0     28.9    1.030       1.035
ss_hot, bin 0.186 step narrower    13.67    3.0     38.9    1.000       1.010
ss_hot, bin 0.186 step narrower    13.67    4.5     52.7    1.045       1.021
tt, measured taps                  7.49     2.0     52.6    1.011       1.020
tt, measured taps                  7.49     3.0     58.8    0.957       0.968
tt, measured taps                  7.49     4.5     62.0    0.988       0.980
=================================  =======  ======  ======  ==========  ========

Every case settles within 6% of the target, and the probe and the tracking agree within 4%.
At 2 ps against a 6.8 ps half step (ss_hot) the loop's own limit cycle sets most of the error
at the TDC input, and the weight settles near the 24 that KICK gives there. At 4.5 ps it
settles near 53, over twice that. The run took 70 CPU-s.

Parameters
----------

Each corner is a JSON file in ``tests/cases/`` (``model_tt.json``, ``model_ss_hot.json``,
``model_ff_cold.json``). Every figure has a value and the run that measured it.
``model.load(path)`` builds the corner from such a file, so the ``model`` bench can write one
from its own block runs.

=========================  ============================================================
figure                     meaning
=========================  ============================================================
``bands``                  64 pairs (f at fine 0, f at fine 1023) in Hz, optional
``f_min_hz``               band 63 at fine 0, used without ``bands``
``f_max_hz``               band 0 at fine 1023, used without ``bands``
``kdco_min_hz``            K_DCO at 4.8 GHz, used without ``bands``
``kdco_max_hz``            K_DCO at 6.4 GHz, used without ``bands``
``dac_weights``            10 relative bit weights, optional
``dac_seed_weights``       10 relative bit weights for each mismatch seed (keyed by the
                           seed's number), optional
``tdc_step_ps``            mean tap step
``tdc_span_ps``            16 steps, checked against the step
``tdc_offset_ps``          fb minus ref at the 7 to 8 boundary
``tdc_thresholds_ps``      16 measured thresholds, optional, in place of step and offset
``restart_error_NNN_ps``   first-edge errors to model at NNN MHz (one value or a list)
``dco_noise``              DCO phase noise L (dBc/Hz) of the ring stages and of the DAC
                           bias at 4.8 and 6.4 GHz, over ``offset_hz`` (estimate)
``path_jitter_s``          rms jitter per edge of the divider, output and TDC sample paths
                           (``divider``, ``buffer``, ``tdc``, estimate)
``wake_drift``             the ring's relative frequency error after a wake, ``time_ns``
                           and ``error`` lists, optional
=========================  ============================================================

Without a band table the loader makes one from the summary figures. The bank is linear in
capacitance, so the top of band b is f_max/(1 + u·b), K_DCO follows a power of the mid-scale
frequency through the two measured values, and u puts band 63 at fine 0 on f_min.

The files today hold the schematic figures of the ``dco`` and ``tdc`` benches. The restart
error is an estimate of ±60 ps for the aligned restart, which the ``cycles`` bench has not
measured yet. Their TDC figures are from the first line of 2-fin stages (a step of 9.86, 13.67
and 7.31 ps, against 7.49, 10.21 and 5.68 ps for the 5-fin line), and their divider jitter
(2.8 to 3.0 ps) is from an older divider, where the divider of the netlist gives about 2.1 to
2.2 ps by the same rule. The ``tdc`` entry of their path jitter was added by
``python3 tests/cases/add_tdc_path.py FILE...``, which takes the ring's white noise from the
file's own table at 100 MHz (where flicker is under 0.5% of it) and the sample path of
``analog/tdc.sp`` by the rule of the ``model`` bench, because the bench that wrote the files was
not rerun at every corner for it.

Plant for the logic bench
-------------------------

``model.Plant(corner, f_ref, cycles, jitter, tone, tone_frequency, frequency_error,
restart_error, step, step_after, seed)`` holds the reference edges of one run.
``reference_edge(k)`` gives rising edge k. ``start(time)`` is called where en rises (with
div_rst already released), ``stop()`` where en falls, and ``next_edge(band, fine)`` returns the
time of the next fb rising edge and the 16-bit code that the TDC presents for it (q_i in bit i),
given the codes in force since the previous edge.

Analyses
--------

==============================================  ==================================================
function                                        result
==============================================  ==================================================
``analysis.normalise(corner, registers)``       fitted kp and ki over 32 start phases a reference
``analysis.normalise_corners(corners, ...)``    the same for several corners in one batch
``analysis.bandwidth(corner, cases, jitter)``   bw_min_mhz, bw_max_mhz, peaking_db with tracking,
                                                at the start weight or free (``judge``)
``analysis.bandwidth_sets(sets, ...)``          the same for several corners in one batch
``analysis.largest_step(corner, f_ref, D)``     largest fine code step among the codes visited
                                                in lock
``analysis.extreme_gains(cold_starts)``         lowest and highest fitted kp a reference
``analysis.tdc_input_jitter(corner, gains)``    rms error at the TDC input by source
``analysis.gain_check(scenarios)``              in-lock gain read by the tracking and a probe
``analysis.measured_start(loop)``               every run's measured start weight after lock
``analysis.tracking_wander(loop, ...)``         standard deviation of the tracked weight's wander
``analysis.relock(corners, registers, gains)``  relock_us and relock_error_ps, worst of 8 cases
                                                over noise draws
``analysis.loop_noise(corner, f_ref, gains)``   the noise of the model's runs at a reference
``analysis.choose_wake_lengths(...)``           worst relock for each pair of wake lengths
``analysis.cold_lock(corner, registers)``       cold_lock_us and the 95th percentile fit error
``analysis.acquisition_sweep(...)``             acquisition with the default gains scaled
``wake_response(...)``                           phase error of each fb edge after a wake (s)
``settling_window(loop, tdc_step)``             cycles that model_error_pct compares
``model_error_pct(model, loop, tdc_step)``      RMS difference over the settling window (%)  
==============================================  ==================================================

Bandwidth and peaking are judged on the quantised loop as it is used, with the gain tracking
running, over the extreme gains that the cold starts fit. At each of 300, 350 and 400 MHz the
lowest fitted kp (with the lowest ki among its starts) and the highest (with the highest ki) are
run. The noise is the loop's own at each reference and the median normalised gains
(``analysis.loop_noise``, see Plant above and TDC input below). The model's own TDC and
fine-code quantisation and the tracking's dither are real, so they are left out of it. The
tone's size and the starting weight take the rms error at the TDC input that the three parts
give together.

Every run locks at its case's gains and measures its own start weight in its first 1024 cycles
(``analysis.START_WAIT``), as after a normalisation. Each case is then judged twice, and the
rows take the worse of the two:

* At the start weight. Every run of the case is held at the mean of its runs' measured starts
  moved by two of their standard deviations (``analysis.JUDGED_SPREAD``), through
  ``TRACK_RANGE``, with the dither running. The model prints ``bw_min_mhz_start``,
  ``bw_max_mhz_start`` and ``peaking_db_start``.
* With the tracking free. The accumulator is held at F 24 for 2000 and then 3000 cycles, with the
  dither at every cycle, and after each stage every run of the case takes the stage's mean weight
  divided by the tracking's reading over the stage, to which the gain is proportional near the
  settled weight. The weight is then moved by two standard deviations of its steady wander at
  the register's F, and the tracking runs free at the register settings through the settling
  and the measurement. The model prints ``bw_min_mhz_free``, ``bw_max_mhz_free`` and
  ``peaking_db_free``.

At each reference the case with the lowest kp is moved down and the one with the highest up,
so each gain extreme is judged further out. The wander's standard deviation comes from the last
stage's updates (``analysis.tracking_wander``): an update of A has the variance
(16·kp)²·E[y²], and A is pulled back by r·ALPHA·D/(w·2^F) of its distance an update, where r is
the share of the correlation that the ±1 codes give, because only they scale with the weight.
The stationary standard deviation of the weight is then 16·kp·√(E[y²]·w/(2·r·ALPHA·D·2^F)), 3.8 to
5.7 at F 22 on the CI files (5 to 10% of the settled weight). The settling is 512 cycles and the
measurement 16384. The log gives each case's measured starts, the weight judged and the wander,
and the tracking's reading over the measurement.

Nine tones from 0.7 to 11.2 MHz, each moved onto a whole number of periods of the window, are
each run in 8 pairs. The two runs of a pair share their reference jitter and the dither, and
the second carries the tone turned by π, so the jitter's own share of the lock-in cancels in
the pair's difference. In a trial at ss_hot, 300 MHz and 3 ps this cut the lock-in's floor at a
0.5 ps tone from about 0.04 to 0.012 ps. The transfer at a tone is the mean over the pairs of the ratio of fb's deviation to the tone,
and its standard error comes from their spread. The -3 dB point is the last crossing,
interpolated in log frequency, and the peaking is the largest point.

The tone is the smallest that the run resolves, by this rule. A case runs at σ/8 of its
reference jitter first. If the standard error is above 0.15 dB at any point above -6 dB, the
case is run again at σ/4 and then σ/2, and a case still unresolved at σ/2 fails the model. The
rule holds the bandwidth to about 3% and the peaking to about 0.15 dB. You can see how the
tone's size moves the figures at a corner's ideal gains with ``python3 -m model.tracking_check
--tones CORNER MHZ SIGMA_PS``. The table is from that command at commit e11e28d, on the
stored files at the reference jitter that the estimate gives there (``--tones ss_hot 300 5.13``
and ``--tones ff_cold 400 4.91``). Without the tracking the weight is KICK's. The reading is
the tracking's over the measurement, and the error is the worst standard error of a point.

========  =========  ========  =======  ======  ========  =======  ========  ========
corner    reference  tracking  tone ps  weight  reading   bw MHz   peak dB   error dB
========  =========  ========  =======  ======  ========  =======  ========  ========
ss_hot    300 MHz    on        0.64     60.3    1.024     5.20     1.42      0.196
ss_hot    300 MHz    on        1.28     58.8    0.996     5.08     1.36      0.127
ss_hot    300 MHz    on        2.56     60.1    1.005     5.16     1.32      0.082
ss_hot    300 MHz    off       0.64     24      \-        2.69     2.28      0.125
ss_hot    300 MHz    off       1.28     24      \-        2.69     2.24      0.127
ss_hot    300 MHz    off       2.56     24      \-        2.71     2.28      0.067
ff_cold   400 MHz    on        0.61     66.8    1.004     4.88     1.26      0.106
ff_cold   400 MHz    on        1.23     66.4    1.007     4.93     1.28      0.060
ff_cold   400 MHz    on        2.46     67.4    1.014     4.95     1.29      0.045
ff_cold   400 MHz    off       0.61     56      \-        4.64     1.29      0.080
ff_cold   400 MHz    off       1.23     56      \-        4.67     1.34      0.059
ff_cold   400 MHz    off       2.46     56      \-        4.67     1.36      0.039
========  =========  ========  =======  ======  ========  =======  ========  ========

At these errors of about 5 ps the tone moves the bandwidth by at most 0.12 MHz and the
peaking by 0.1 dB either way. At ss_hot the weight that KICK gives is under half the settled one,
and the loop then misses both rows.

Relock wakes from the settled codes with a frequency error of +0.3% and -0.3%, the restart
errors of the parameter file, at 300 and 400 MHz, for 3 µs, on the loop's own noise at the
median normalised gains and with the parameter file's wake drift where it has one. Each of the
8 cases runs in 16 noise draws (``analysis.RELOCK_DRAWS``). relock_us is the time after the wake
edge from which the error of fb against ref stays within ±25 ps, and relock_error_ps the largest
magnitude of that error from 1 µs on, each the worst over the draws. The TDC's reading, which
also carries its own path noise, is never judged. The log gives its largest error beside each
case.

Cold lock starts 1000 runs at each of 300, 350 and 400 MHz, each with the ring started at a random
phase of the first reference cycle and the DCO moved by a random offset within ±1.5% (about a
band step either way, so the target falls at every place inside a band). cold_lock_us is the
latest time from reset to ``locked``. The fit error is the fitted kp against the gain that the
targets call for at the band in use. The cold starts and the normalisations over start phases
run on the loop's own noise at the targets' gains, so the extreme gains that the bandwidth is
judged on include the noisier fit.

DAC mismatch
~~~~~~~~~~~~

When the parameter file holds ``dac_seed_weights``, the model runs the rows again on the bit
weights of every mismatch seed once the nominal runs are done. The cold starts are not repeated
for a seed, because they cost most of the model's time. For each seed:

* the gains are normalised over the nominal run's 32 start phases a reference, and the median
  fit gives the seed's typical gains;
* the jitter estimate and the error at the TDC input are taken at those gains, and the fine
  code's quantisation and the tracking dither take the largest step by magnitude between the
  codes that the fine code visits in lock (the locked code ±8 and the tracking dither) in place
  of 1 LSB;
* bandwidth and peaking are run at the nominal cold starts' extreme gains, each scaled by the
  seed's typical gain over the nominal one at its reference, with tones from σ/4, because most
  seeds' sweeps do not resolve σ/8 (on the stored tt file, the 19 cases that resolved at both
  moved by up to 0.20 MHz and 0.15 dB);
* relock runs at the seed's typical gains, with the nominal runs' noise draws and wake drift.

The seeds run in one batch for each of these steps, and every seed takes the stimulus that the
nominal weights take alone (start phases, tone phases, reference jitter), so the seeds differ
by their weights alone. Every printed figure but cold_lock_us, norm_error_p95_pct and the
acquisition failures is then the worst over the nominal weights and the seeds (the least for
bw_min_mhz). Each jitter part is taken on its own, so the parts need not come from one seed.
The log names the weights that gave each figure, prints a table of every set and the CPU time
of the seeds, and ``weight_sets`` gives the number of sets run. If any set's sweep resolves no
tone, the bandwidth figures are left out. A response that stays above -3 dB to the last tone,
or starts below it, gives that tone as a bound, which the log marks.

The locked code is the one that the mean LSB puts at the target, as for the nominal weights.
A seed's own weights can put the target a few codes away from it.

``wake_response(corner, f_ref, band, fine, integrator, kp, ki, frequency_error, restart_error,
step, cycles, registers, drift)`` takes the restart error as the first edge's measured error
against its reference edge, and ``step`` moves every reference edge after the wake edge, as the
``loop`` bench does, so the first error is the restart error minus the step. ``drift`` is the
optional drift table (times in seconds).

Loop bench
----------

The ``loop`` bench (``python3 bench/model.py --loop``) starts ``bench/loop.py`` as its own
process and measures the model's parameters while it runs. ``bench/loop.py`` searches the
band and fine code for 16 times the reference, wakes the transistor deck once with the loop
held to take the restart error and the ring's frequency, and then runs the settling run from
the corrected presets. At ss_hot and ff_cold a second held wake on the fitted deck sets the
behavioural divider's delay first. At tt the wake drift run (below) starts once the preset
run has given its code, beside the settling run.

The model's run of the same wake needs only the loop's band, the DAC weights, the TDC
thresholds and the restart error, so the bench measures only these:

===============================  ===========================================================
measurement                      runs
===============================  ===========================================================
ring start values                one transient of three fine codes in band 32
mid-scale fit                    one transient of six bands at fine 512
band ends                        fine 0 and fine 1023 of the five bands around the band that
                                 the fit puts nearest the target, one transient each
DAC bit weights                  operating points at the target's vring
TDC thresholds                   one tap-crossing transient and the zero-crossing search
                                 with the loop's drivers (eight short transients)
restart error                    the settling script's own held wake, all transistors
===============================  ===========================================================

No phase noise, other band ends or cold starts are run. If the code search picks a band
outside the five, the bench measures that band's ends after the settling run. The other
bands of the parameter file come from the mid-scale fit, as in the ``model`` bench, and the
model reads only the loop's band.

The settling run runs ngspice in pipe mode (``spice.Pause``). From cycle 48 on it pauses
0.3 reference periods after each reference edge and reads the logic's trace. It ends at the
first cycle at which the 16-cycle mean of the fine code has moved by under 1 LSB against
the 16 cycles before it, lock has been declared, and 16 cycles have followed both with lock
held (``restart.settled_stop``), so the offset is always averaged over at least 16 settled
cycles. When the rule is never met the run ends after 80 cycles and the loop is reported
unlocked. The records are cut at the rule's cycle, and the run fails if they don't give the
same cycle as the trace.

The reference moves by 40 ps at the wake edge, early where the held wake's first fb edge
came late and late where it came early (``restart.stated_step``), so that the step and the
restart residual add and the first error is large at every corner (about +46 ps at tt,
+89 ps at ss_hot and -61 ps at ff_cold from the cycles bench's residuals at 400 MHz).
``model_error_pct`` is the RMS difference of the model's and the loop's phase errors over
the settling window, as a share of the loop's first error. The window is fixed by rule
before the run: it runs from the step to the first cycle after which the loop's own error
stays within one TDC step, and it is never shorter than 10 cycles. The settled tail, which
any model matches, is left out, so a model at half or twice the loop gain scores above 20%
on the typical corner's response (``tests/test_model_agreement.py``, on the corner files kept
with the tests, with the model at its own gain and 1 ps of reference jitter standing for the
loop). On the ff_cold corner file the noiseless loop parks near the top of the +1 bin, the
window runs 40 to 49 cycles and half the gain scores about 18%. That case is kept as a listed
miss.

The transistor decks (the held wake and the typical settling run) use KLU, which ran a
12 ns wake at tt for 0.164 CPU-minutes a ns against 0.227 with the default solver, with the
same restart error and frequency. The fitted deck costs the same with both solvers and
keeps the default one. Every closed-loop run logs its simulated time, its CPU-minutes and
its CPU-minutes a nanosecond.

The reference is 400 MHz, as CI runs it. You can set another one from 300 to 400 MHz with
``--reference-mhz`` or ``LOOP_REFERENCE_MHZ``, for example::

    LOOP_REFERENCE_MHZ=300 signoff sim signoff/nenuphar.toml loop --corner tt --out build/loop_tt_300 -j 1

``make loop-corners`` runs the bench at ss_hot and ff_cold at 400 MHz and at all three corners
at 300 MHz, one run at a time, each into its own folder under ``build/loop_corners``.

Wake drift
----------

Both benches write a drift table into the parameter file as ``wake_drift`` (``time_ns`` and
``error`` lists), which the model reads into ``Corner.wake_drift``. The ``model`` bench's relock
rows take it, and the ``loop`` bench's comparison passes its own to ``wake_response``.

The ``model`` bench measures the drift over the whole relock run from the DAC's current. One
transient of ``dco_dac`` alone into vring held at the 6.4 GHz code's vring, at that code
(``closed_loop.dac_alone_deck``, the deck of the DAC's standby bias), starts awake from its
operating point, sleeps for 1 µs, wakes for 1 µs, sleeps again for 1 µs and wakes for 3 µs
(``wake_drift.current_run``). en's four edges are checked. The table takes the mean current over
40 windows spaced in log time from 5 ns after the last wake to the end of the run, against the
operating point's current, and turns it into frequency through the ring's d ln f / d ln I at
that code. That sensitivity comes from the same bench's runs: K_DCO of the band over the DAC's
current an LSB (codes 0 and 1023 of the nominal DAC sweep), times the DAC's current over
6.4 GHz. The table starts after the first fb edge, whose own error the restart runs measure,
and the model holds its first point before it. The bench prints ``ring_current_sensitivity``,
``wake_drift_first_pct`` and ``wake_drift_largest_pct``.

=====================================  ==========  ==========  ==========
figure (schematic)                     tt          ss_hot      ff_cold
=====================================  ==========  ==========  ==========
DAC current 5 ns after the wake        +0.013%     -0.025%     +0.073%
DAC current 0.9 µs after the wake      -0.005%     -0.029%     +0.011%
d ln f / d ln I                        0.739       0.695       0.778
drift at the table's first point       +0.010%     -0.017%     +0.057%
run (CPU-minutes)                      0.16        0.18        0.21
=====================================  ==========  ==========  ==========

Each current is against the operating point's. The figures are from ``signoff sim
signoff/nenuphar.toml model --corner CORNER`` at commit 827f2b7. The drift is under a tenth of a percent, against the 0.3% frequency error that relock
is judged with.

The ``loop`` bench measures the drift at its preset code in one transient of the DAC and
ring alone (``nenuphar/wake_drift.py``). The ring wakes from standby with the DAC bias held
as in the closed-loop deck, with the loop's ck load and div16 held in reset, and runs for
40 ns with a 2 ps step. The table has one point for every 16 ck periods, at the middle of
each window, against the mean frequency of the last 32 periods.

The loop's preset frequency comes from ck edge 12 to the end of its preset run, about
5.7 ns after wake, early in the drift. The same window in the drift run gives its error
against the end of the run, and the model's frequency at the preset code is taken that
much below the measured one before the table is applied. The comparison runs the model in
the gear of the loop deck's gear field, which shifts both gains as the loop filter does
(0, 1, 2 and 3 give 1, 2, 4 and 4 times).

If the comparison fails for any reason but a failed simulation, the bench logs the cause
and gives no ``model_error_pct``. The comparison lives in ``nenuphar/agreement.py``.
``bench/recompare.py`` repeats the drift run and the comparison on a finished loop run
folder, for example::

    python3 bench/recompare.py build/signoff/loop_tt/spec/loop/tt --out build/signoff/drift_tt

Register defaults
-----------------

The model's findings set these defaults, which the RTL must share:

============  =======  ===========================================================
field         value    reason
============  =======  ===========================================================
KICK          2048     the weight before the tracking runs, while the start is
                       measured
TRACK         1, 1,    tracking on from a measured start, with a ±1 LSB dither at
              1, 3,    one cycle in 8 (under 0.5 ps of output jitter at nominal)
              22       and a time constant of about 460,000 cycles, whose weight
                       wanders by 5 to 10% rms (see Start weight and dither rate)
TRACK_RANGE   8, 127   the settled weights run from 28 to 81 over the corners
NORM_SAMPLES  64       fit error within 8% at the 95th percentile at every corner
WAKE4_LEN     128      relock within 0.3 µs at every corner needs about 100 cycles
                       of the 4x gear, so that the integrator has taken up the
                       frequency error before the gain drops
WAKE2_LEN     96       least worst relock over the table below
GAINS         kp 27,   the fastest corner's gains, which a failed fit keeps in
              ki 33    LOCK; the cold acquisition runs them at 4x (see Cold
                       acquisition below)
============  =======  ===========================================================

Start weight and dither rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start table and the dither's rate were chosen on the model's runs of the CI parameter files
of commit e3ce1da, 20 DAC seeds each (``python3 -m model FILE --runs 1000 --jobs 3``). Each
figure is the worst over the nominal weights and the seeds. The first column is the tracking
started from KICK's weight and judged only at a preset settled weight, the second the start
measured with the Gaussian relay's table alone after 64 cycles and the dither at every cycle,
and the third the defaults above (table raised by 3.5%, 192 cycles before the count, dither at
one cycle in 8, F 22).

==========================  ===========================  ===========================  ===========================
figure                      KICK start, preset weight    relay table, every cycle     defaults
                            (tt / ss_hot / ff_cold)      (tt / ss_hot / ff_cold)      (tt / ss_hot / ff_cold)
==========================  ===========================  ===========================  ===========================
bw_min_mhz_start            \-                           3.807 / 3.710 / 3.850        3.885 / 3.795 / 3.831
bw_max_mhz_start            \-                           5.912 / 5.909 / 5.963        6.024 / 6.138 / 5.771
peaking_db_start            \-                           1.666 / 1.783 / 1.573        1.584 / 1.694 / 1.584
bw_min_mhz_free             4.236 / 4.135 / 4.302        4.135 / 4.008 / 4.086        4.153 / 3.994 / 4.082
bw_max_mhz_free             5.529 / 5.345 / 5.857        5.674 / 5.929 / 5.815        5.732 / 6.106 / 5.628
peaking_db_free             1.485 / 1.550 / 1.480        1.517 / 1.594 / 1.520        1.493 / 1.645 / 1.546
jitter_ps                   2.365 / 2.361 / 2.891        2.365 / 2.361 / 2.891        2.065 / 2.212 / 2.003
jitter_gain_dither_ps       1.234 / 0.881 / 2.229        1.234 / 0.881 / 2.229        0.436 / 0.312 / 0.788
gain dither at nominal      1.198 / 0.840 / 1.402        1.198 / 0.840 / 1.402        0.423 / 0.297 / 0.496
==========================  ===========================  ===========================  ===========================

The first column's bandwidth figures had no wander in them (they are in the free row only for
comparison). The relay table alone put the start about 6% under the target gain, the
normalisation's median kp error, and left ss_hot's start 1% under bw_min at a seed, hence the
table's 3.5%. The judged start lies two standard deviations of the runs' starts out, 0.0 to 0.8
of a step. The dither's share falls as 2^(-R/2) and the wander does not change with R, so
R = 3 brings the share under 0.6 ps at nominal at every corner with the bandwidth rows unmoved.
Lowering F with R to keep the time constant would have raised the wander's standard deviation
by 2^(R/2), about 2.8, and put the free judgement out of the rows. The relock and cold lock
figures did not move beyond their noise: relock_us 0.240 / 0.260 / 0.230 and relock_error_ps
16.9 / 17.6 / 16.4 against 16.9 / 18.0 / 16.9, and cold_lock_us 8.25 / 9.94 / 8.51 against
8.26 / 9.94 / 8.73. The measured starts averaged 66.0, 64.8 to 65.2 and 66.0 over the cases
(tt / ss_hot / ff_cold), with standard deviations of 0.6 or less, and the wander's standard
deviation was 3.9 to 4.7, 4.8 to 5.7 and 3.8 to 4.8. The two judgements raised the seeds' CPU
time from about 230 to about 370 CPU-s a corner over three processes.

Worst relock time (µs) over the three corners, both reference ends, both restart errors and
both frequency errors, with the lowest and the highest fitted gains, before the modulator
and the weight from KICK were added
(``python3 -m model.wake_table tests/cases/model_tt.json tests/cases/model_ss_hot.json
tests/cases/model_ff_cold.json``, model):

.. list-table::
   :header-rows: 1

   * - WAKE4_LEN
     - WAKE2_LEN 0
     - 32
     - 64
     - 96
     - 128
   * - 48
     - 0.423
     - 0.433
     - 0.420
     - 0.287
     - 0.305
   * - 64
     - 0.430
     - 0.445
     - 0.435
     - 0.300
     - 0.310
   * - 80
     - 0.455
     - 0.432
     - 0.310
     - 0.303
     - 0.318
   * - 96
     - 0.448
     - 0.410
     - 0.180
     - 0.175
     - 0.157
   * - 112
     - 0.440
     - 0.173
     - 0.168
     - 0.170
     - 0.183
   * - 128
     - 0.170
     - 0.160
     - 0.185
     - 0.143
     - 0.158

With a shorter 4x gear the proportional path still carries part of the frequency error when
the gear drops, and the error rises past 25 ps until the integrator takes it up.

Cold acquisition
~~~~~~~~~~~~~~~~

Cold lock is mostly acquisition at ss_hot, where the default gains are about a third of the
normalised ones. In the 2x gear the acquisition loop there ran at 0.65 of the in-lock target
(0.55 with doubled wire loads), under-damped, and its phase rang through the TDC's saturated
codes for up to 2000 cycles before the 64 quiet ones. cold_lock_us was 9.94 µs on the CI
parameter file of commit a87227b and 10.06 µs with doubled wire loads, and over nine seeds of
the cold starts (``analysis.cold_starts(..., seed=S)``) the slowest start at ss_hot took
10.44 µs.

GAINS is also the gain that a failed fit keeps in LOCK, which happens on about a fifth of the
cold starts at ff_cold, where the normalised kp is 26 to 27. Raising it for the acquisition
therefore raises that loop's gain by the same factor. The cold acquisition runs the unchanged
defaults in the 4x gear instead, about 1.3 times the in-lock target at ss_hot and 4 times at
ff_cold, and a relock after a loss of lock stays in the 2x gear on the normalised gains. The
table gives the cold starts of each setting tried, on the CI parameter files of commit a87227b
and the doubled-load file of the wire-load run at ss_hot (commit e3ce1da), with 1000 starts at
each of 300, 350 and 400 MHz and the model bench's seed. "4x to 512" runs the first 512
updates of the acquisition at 4x and the rest at 2x. The last column is the bandwidth of the
loop that locks on GAINS after a failed fit at ff_cold, at its measured start weight.

==========================  ===========================  =============================  ==============  =============
setting                     cold_lock_us (tt / ss_hot /  fit error, 95th percentile     calibration     failed fit at
                            ff_cold / ss_hot doubled)    (%, same order)                errors of 3000  ff_cold (MHz)
                                                                                        at ff_cold
==========================  ===========================  =============================  ==============  =============
kp 27, ki 33, 2x (before)   8.25 / 9.94 / 8.51 / 10.06   13.52 / 15.51 / 13.62 / 13.35  569             5.20-5.33
kp 30, ki 37, 2x            8.24 / 9.17 / 7.78 / 9.02    13.45 / 15.26 / 13.36 / 13.99  592             \-
kp 34, ki 41, 2x            8.09 / 8.61 / 7.51 / 8.61    13.45 / 15.72 / 13.62 / 14.02  606             6.42-6.65
kp 37, ki 45, 2x            7.46 / 8.22 / 7.22 / 8.11    13.86 / 15.34 / 13.72 / 13.62  593             6.96-7.20
kp 40, ki 50, 2x            6.86 / 8.00 / 6.88 / 7.70    13.50 / 15.48 / 13.57 / 13.58  614             7.51-8.03
kp 27, ki 33, 4x to 512     6.22 / 7.51 / 6.38 / 7.63    13.48 / 14.74 / 13.62 / 14.05  601             5.20-5.33
kp 27, ki 33, 4x (default)  5.88 / 6.39 / 6.88 / 6.51    13.30 / 14.44 / 13.48 / 14.14  595             5.20-5.33
==========================  ===========================  =============================  ==============  =============

The failed-fit loop's bandwidth row is 6.25 MHz, so kp 34 already leaves it until the tracking
has trimmed the weight (about 1 ms). Over more seeds of the cold starts (9 at tt and ss_hot,
18 at ff_cold and with doubled loads, 3000 starts each), the 4x gear changed the slowest start
from 8.67 to 6.14 µs at tt, 10.44 to 6.78 µs at ss_hot, 9.07 to 8.42 µs at ff_cold and 10.13 to
6.58 µs with doubled loads. The fit error's 95th percentile over the same starts stayed at
13.57 and 13.51% at tt, 15.28 and 15.27% at ss_hot and 13.52 and 13.53% at ff_cold, and rose
from 13.83 to 14.05% with doubled loads. The calibration errors at ff_cold averaged 601 and 595.
A second lock of 64 quiet cycles at 2x before the walk did not bring the doubled-load figure
back (14.22%) and raised ss_hot's to 15.52%, so it is not used.

At ff_cold the 4x gear on the defaults gives α = 0.31 at 300 MHz, an overdamped loop (0.5 dB of
linear peaking) well inside the one-cycle latency's limit. The cycle count changed at most 4
times in a start's acquisition there, against 8 in the 2x gear, and 138 of 3000 starts slipped
after their first quiet cycle, against 459. In the slowest start at ff_cold the loop had
settled after about 120 cycles, and its own noise broke the 64-cycle quiet run with codes of ±5
for another 1300. The acquisition sweep (default gains scaled, 32 starts at 300 and 400 MHz,
time from reset to the end of acquisition in µs) acquired every start, where the 2x gear left
17 at ss_hot and x0.5 unacquired.

=======  ====  =====  ====  =====  ====  =====
corner   x0.5  x0.75  x1.0  x1.25  x1.5  x1.9
=======  ====  =====  ====  =====  ====  =====
tt       7.25  5.35   4.76  4.53   4.16  4.27
ss_hot   8.71  7.14   5.50  4.97   4.83  4.29
ff_cold  6.12  5.47   5.47  5.43   5.81  10.15
=======  ====  =====  ====  =====  ====  =====

At ff_cold and x1.9 the acquisition loop runs at about 7.7 times the in-lock target, with
5.7 dB of linear peaking at 300 MHz, and its slowest start takes 10.15 µs.

The ``model`` bench with the 4x gear (``signoff sim signoff/nenuphar.toml model --corner
CORNER`` at commit d24b53e for tt and ss_hot and 3ca337c for ff_cold, the same model) measured
parameter files identical to those of the CI run of commit a87227b, whose figures are given
first:

==============================  ==========  ===============  ===============  ===============
figure                          limit       tt               ss_hot           ff_cold
==============================  ==========  ===============  ===============  ===============
jitter_ps (estimate)            ≤ 5         2.065 / 2.078    2.212 / 2.219    2.003 / 2.003
bw_min_mhz                      ≥ 3.75      3.885 / 3.905    3.795 / 3.835    3.831 / 3.838
bw_max_mhz                      ≤ 6.25      6.024 / 5.957    6.138 / 6.148    5.771 / 6.010
peaking_db                      ≤ 2         1.584 / 1.598    1.694 / 1.627    1.584 / 1.579
relock_us                       ≤ 1         0.240 / 0.240    0.260 / 0.260    0.230 / 0.240
relock_error_ps                 ≤ 25        16.91 / 16.93    17.63 / 17.73    16.42 / 16.42
cold_lock_us                    ≤ 10        8.25 / 5.88      9.94 / 6.39      8.51 / 6.88
fit error, 95th percentile (%)  8 (budget)  13.52 / 13.30    15.51 / 14.44    13.62 / 13.48
acquisition failures                        2 / 0            17 / 0           0 / 0
==============================  ==========  ===============  ===============  ===============

bw_max_mhz at ff_cold rose because the highest kp that the cold starts fitted there came out
one step higher at each reference (30, 31 and 31 against 29, 30 and 30). Over the 18 seeds of
starts above, the highest kp of a seed ran from 28 to 32 in either gear, and the upper tail of
the fit error did not move (its 99.9th percentile 10.22 and 10.19%).

With doubled wire loads at ss_hot (``signoff sim signoff/nenuphar.toml model --corner ss_hot
--at cwire=0.3e-15 -j 1`` at commit 3ca337c), cold_lock_us is 6.507 µs, against 10.060 µs from
the model of commit 7c916c5 on the same parameter file (``python3 -m model FILE --runs 1000``).
bw_max_mhz is 6.271 MHz there, over its 6.25 MHz row, where the model of commit 7c916c5 gives
6.329 MHz, so that miss came before the gear.

Jitter estimate
---------------

The random jitter is an estimate, built from two parts. The ``model`` bench measures the
DCO's open-loop phase noise at 4.8 and 6.4 GHz (``nenuphar/ring_noise.py``), and the model
carries each noise source through its own linear loop at the normalised gains
(``model/jitter.py``) and integrates it from 100 kHz to 100 MHz.

The ring's impulse sensitivity comes from one transient of the DAC and ring at the code of
each end, with 20 trapezoid kicks of 1 fC (about 1.5% of the node charge) into stage node n2,
spaced 6 periods plus a golden-ratio share of a period so that they spread over the cycle.
Each kick's lasting delay is fitted from the n3 crossings in the 3 periods before the kick
and in the 3 periods that start 3 periods after it, and gives Γ(φ)/q_max = -2π·Δt/(T·Δq) at
the kick's phase after n2's rising crossing. With no charge the same fit reads under
0.01 ps. The device noise of the stage comes from ``.noise`` at 16 bias points over one
cycle before the first kick. Each point holds the stage's input, output and vring at their
transient values and senses the noise current into the output through a 0 V source and a
current-controlled source, with the default sparse solver because KLU breaks ``.noise``.
The spectrum above 1 GHz is taken as the white part and the rest as flicker. For N = 3
alike nodes, with S_w and S_f the white and flicker densities at phase φ,

.. code-block:: text

   S_phi(f) = N · [ mean(g²·S_w) + mean(g·sqrt(S_f(f)))² ] / (2π f)²,   g = Γ/q_max
   L(f)     = S_phi(f) / 2

which is the Hajimiri form with Γ_rms for the white part and Γ_dc for the flicker part,
both weighted by the noise over the cycle. q_max, the ring's supply charge a period over
its three nodes, is used only to print Γ_rms and Γ_dc. It includes the crowbar charge.

The DAC's bias noise is found from ``.noise`` of ``dco_dac`` at the same code into vring held
at its level. A noise current into vring moves the ring as a change of the DAC's current
does, so it is converted to frequency by K_DCO over the DAC's current per LSB.

=====================  =========================================  ==============================
source                 density at the output                      transfer
=====================  =========================================  ==============================
ring stages            S_phi / (2π f0)²                           1 - H (high-pass)
DAC bias               K_I²·S_I / f² / (2π f0)²                   1 - H
TDC quantisation       step² / 12 / (f_ref/2)                     H (low-pass)
TDC sample path        σ_tdc² / (f_ref/2)                         H
fine code              (s·K/(f0·f_ref))² / 12 / (f_ref/2), plus   1 - H
                       the unshaped cut below 1/64 LSB
tracking dither        (s·D·K/(f0·f_ref))² / (f_ref/2) /          1 - H
                       (2 sin(π f/f_ref))²
divider                σ_div² / (f_ref/2)                         H
output path            σ_buf² / (f0/2)                            1
=====================  =========================================  ==============================

H is the model's linear jitter transfer (``model.linear``). s is the fine code's step in LSB,
1 for the nominal weights and a seed's largest step in lock for its weights. The tracking dither is a white
±D LSB sequence of the fine code whose phase the DCO sums. The divider's fb path (the
retiming flop F and the inverters after it), the output path (the ring's level restorer and
clkbuf) and the TDC's sample path are taken from their stage count. The TDC's sample at the
boundary between 7 and 8 ones runs ref through its input gate, its driver and the line to
latch 7 (18 stages, nref to t7) and fb through its gate, the eight replica stages and the
latch clock driver (19 stages, nfb to ck). The latch's own decision is not a stage, and it is
left out. Each stage adds the ring's
per-transition white jitter (a sixth of the period jitter variance) scaled by the root of
the ring's fins over its own, which leaves out the shorter delay of the small stages and so
makes these two figures high (the small stages switch in about 6 ps against the ring's 26 ps
a transition, so by about four times). ``jitter_ps`` is the total at the worst of 300, 350 and
400 MHz, and ``bench/plot_phase_noise.py RUN_FOLDER doc/phase_noise.png`` draws the
densities of that case from the ``phase_noise.csv`` that the bench leaves in its run folder.
Each output end's ring and DAC runs have a folder of their own under ``blocks/noise``, because
the two ends run side by side and their decks share names.

TDC input
~~~~~~~~~

Near lock the loop's gain depends on the rms timing error at the TDC input, so the model
estimates it (``jitter.tdc_input``) from the noise table's lowest offset (10 kHz) to f_ref/2:
the ring stages, the DAC bias and the tracking dither through 1 - H, and the per-edge jitter
of the divider's fb path, of the TDC's sample path and of the reference counted whole. The ring,
the DAC and the divider together make the jitter on fb's edges of the model's runs
(``feedback``), and the TDC's sample path the noise on its reading alone (``path``).
``tdc_input_ps`` is the total with the reference's 2 ps and the dither, the largest of the three
references.

The estimates of the ``model`` bench at each corner (``signoff sim signoff/nenuphar.toml model
--corner CORNER``) on the final circuits are below. The DAC's bias reaches the mirror gates
through a 50 kΩ resistor onto 100 pF, a pole near 25 kHz, so its noise is cut well below the
loop's bandwidth. Its share stays near the ring's because the mirrors' own noise at about
1.1 mA is left. Before the filter the DAC's share was 27.2, 22.7 and 29.1 ps and the totals
27.3, 22.8 and 29.2 ps.

=====================================  ======  ==========  ==========  ==========
estimate                               budget  tt          ss_hot      ff_cold
=====================================  ======  ==========  ==========  ==========
ring L at 1 MHz from 6.4 GHz (dBc/Hz)  ≤ -85   -84.9       -84.6       -85.3
ring L at 1 MHz from 4.8 GHz (dBc/Hz)  ≤ -87   -87.5       -86.9       -87.6
ring stages (ps)                       1.5     1.35        1.47        1.35
DAC bias (ps)                                  1.56        1.40        1.91
TDC quantisation (ps)                  1       0.66        0.90        0.48
fine code (ps)                         0.3     0.11        0.10        0.11
divider and output path (ps)           0.4     0.69        0.73        0.68
total (ps)                             2.5     2.28        2.34        2.48
=====================================  ======  ==========  ==========  ==========

The jitter rows are at the 300 MHz reference, the worst at every corner. They came before
the TDC sample path and the tracking dither were counted, which the Results table below holds.
``doc/phase_noise.png`` shows the densities at ff_cold.

Results
-------

Every figure below is from the model, made by ``python3 -m model tests/cases/model_CORNER.json``
at commit e11e28d (1000 cold starts at each of 300, 350 and 400 MHz), with the schematic block
figures of the stored files and the register defaults above. The last column is the ``model``
bench at tt (``signoff sim signoff/nenuphar.toml model --corner tt`` at commit 7bba624), whose
parameter file holds the 5-fin TDC, every band, the measured DAC weights and the netlist's
divider.

==============================  ==========  ========  ========  ========  ==========
figure                          limit       tt        ss_hot    ff_cold   tt, bench
==============================  ==========  ========  ========  ========  ==========
jitter_ps (estimate)            ≤ 5         2.71      2.71      2.86      2.72
jitter_tdc_path_ps                          0.77      0.83      0.76      0.81
jitter_gain_dither_ps                       1.18      1.09      1.20      1.23
tdc_input_ps (estimate)                     5.01      5.24      5.08      4.82
bw_min_mhz                      ≥ 3.75      4.58      4.69      4.67      4.67
bw_max_mhz                      ≤ 6.25      4.97      5.21      5.35      5.27
peaking_db                      ≤ 2         1.47      1.48      1.43      1.37
bw_tone_ps                                  0.61      1.28      0.62      0.58
relock_us                       ≤ 1         0.145     0.127     0.103     0.100
relock_error_ps                 ≤ 25        11.9      11.8      11.9      10.7
cold_lock_us                    ≤ 10        6.65      7.99      6.51      7.71
fit error, 95th percentile (%)  8 (budget)  5.65      4.91      5.95      6.27
acquisition failures, x0.5-1.9  0           0         0         0         0
==============================  ==========  ========  ========  ========  ==========

At ss_hot the 300 MHz cases did not resolve σ/8 and ran again at σ/4, hence its larger tone.
The model took 59, 88 and 58 CPU-s on the three files, against about 33 before the tracking,
and 1.11 CPU-minutes in the bench at tt, against about 0.6. The bandwidth runs take about 41
CPU-s of that at tt (twice that where a reference is run again at the next tone), and the cold
starts at 350 MHz about 3.

With the dither the relock error rose from about 8.5 to about 11.9 ps. These figures ran
relock, the cold starts and the normalisations on 2 ps of reference jitter alone, and judged
relock on the TDC's reading. In a trial with the error at the TDC input in its place (4.86 ps
at tt and 5.10 ps at ss_hot), relock_error_ps rose to 21.4 and 23.6 ps against 25, with the
weight loaded as after a normalisation or kept from lock alike. The noise split below replaced
both.

Noise split
~~~~~~~~~~~

Every run now takes the loop's own noise in its three places (see Plant), relock is judged on
fb against ref over 16 noise draws a case, and the cold starts and normalisations fit on the
same noise. The figures below are from ``python3 -m model tests/cases/model_CORNER.json`` at
commit 827f2b7 (model, the stored files, which hold no wake drift and divider jitter of 2.8 to
3.0 ps). The loop carries 2 ps from the reference, 3.5 to 3.7 ps on fb's edges (2.8 to 3.0 of it
the divider) and 3.3 to 3.6 ps on the TDC's reading alone.

==============================  ==========  ========  ========  ========
figure                          limit       tt        ss_hot    ff_cold
==============================  ==========  ========  ========  ========
tdc_input_ps (estimate)                     5.41      5.62      5.51
bw_min_mhz                      ≥ 3.75      4.34      4.38      4.40
bw_max_mhz                      ≤ 6.25      5.14      5.08      5.59
peaking_db                      ≤ 2         1.47      1.44      1.42
relock_us                       ≤ 1         0.383     0.705     0.307
relock_error_ps                 ≤ 25        20.26     22.71     19.49
cold_lock_us                    ≤ 10        6.87      8.16      7.13
fit error, 95th percentile (%)  8 (budget)  12.71     11.60     15.12
==============================  ==========  ========  ========  ========

relock_error_ps misses the plan's 20 ps at tt and ss_hot. The error of fb against ref has an
rms of about 4.6 ps in lock on the tt file, and the row takes the largest of 10,000 to 13,000
samples a case (16 draws of 600 to 800 edges after 1 µs). Of that rms, the jitter on fb's edges
gives about 3.9 ps and the reference about 2.5 ps, while the TDC's path, which the reading
carries whole (29.6 ps at its worst), moves fb by under 2 ps (a trial of each part alone on the
tt file at the targets' gains, model). relock_us is set by rare excursions past 25 ps in
one draw of 16, up to 0.7 µs after the wake at ss_hot. The fit's 95th percentile is over its 8%
budget at every corner: the walk reads the slope high on this noise, so kp comes out low, and
the in-lock tracking then corrects the relay's gain (``tests/test_model_loop.py`` keeps the
budget as a listed miss).

The ``model`` bench on its own parameters at each corner (``signoff sim signoff/nenuphar.toml
model --corner CORNER --out RUN -j 2`` at commit 939ff38, model, worst over the nominal DAC and
ten seeds but for the cold starts) gives:

==============================  ==========  ========  ========  ========
figure                          limit       tt        ss_hot    ff_cold
==============================  ==========  ========  ========  ========
jitter_ps (estimate)            ≤ 5         3.70      2.53      3.27
tdc_input_ps (estimate)                     4.99      5.10      4.77
bw_min_mhz                      ≥ 3.75      4.12      4.14      4.12
bw_max_mhz                      ≤ 6.25      5.82      5.40      6.13
peaking_db                      ≤ 2         1.72      1.63      1.56
relock_us                       ≤ 1         0.240     0.240     0.273
relock_error_ps                 ≤ 25        17.23     18.63     17.33
cold_lock_us                    ≤ 10        8.02      8.12      9.28
fit error, 95th percentile (%)  8 (budget)  13.07     12.81     14.41
calibration errors of 3000                  9         0         596
==============================  ==========  ========  ========  ========

The bench's parameter files carry the netlist's divider (2.0 to 2.1 ps) and the measured wake
drift, so its noise on fb's edges is 2.5 to 2.8 ps. relock_error_ps meets the plan's 20 ps at
every corner. At commit 827f2b7 it was 18.44, 22.96 and 17.33 ps, with every other figure of the
table as now. The plant then dropped the wake drift to zero after the table's last point at
2.78 µs, which stepped the ring's frequency by +0.02% inside the ss_hot runs (the design notes,
Relock on the loop's own noise). In lock the error of fb against ref has a mean of about -2.3 ps,
the TDC's offset at tap 7, and an rms of about 4 ps, most of it the jitter on fb's edges and the
reference's own, which reach it whole. At ff_cold a fifth of the cold starts end their
normalisation in a calibration error, because a sample of the walk reaches the end of the line
(the design notes, Relock on the loop's own noise). The model took 6.95, 7.71 and 6.47
CPU-minutes of the bench's 22.87, 20.09 and 25.54.

The quantised loop makes its own tones, so its figures move from one batch of runs to
another. Before the DAC's bias was filtered, with the tone runs and the normalisation reseeded twice more (seeds 3 and 7 of
``analysis.bandwidth`` and 103 and 107 of ``analysis.normalise``), the bandwidth stayed
within 4.13 to 5.93 MHz and the peaking under 1.77 dB over the three corners. With the
tracking, each case's bandwidth also carries the error of its settled weight, whose reading
over the measurement came out at 0.91 to 1.05.

Repairs tried
-------------

These runs came before the gain tracking, with a fixed weight and a reference jitter below
the error at the TDC input. Each row is the bandwidth (min to max, MHz) and peaking (dB) over
300, 350 and 400 MHz at each corner, from the model with the schematic block figures. The new fit runs from
crossing to crossing, and "kp floor" rows divide without rounding.

================================================  ===============  ===============  ===============
loop                                              tt               ss_hot           ff_cold
================================================  ===============  ===============  ===============
rounded code, WEIGHT 2 (of 4), old fit            4.80-6.89, 5.45  4.55-9.86, 1.81  3.74-6.67, 5.71
modulator, full weight, old fit                   7.36-9.73, 1.37  9.31-13.5, 1.24  5.44-7.00, 1.43
modulator, weight 32/64, old fit                  3.79-4.91, 1.70  4.75-6.39, 1.48  2.95-3.84, 2.13
modulator, weight 32/64, new fit                  4.00-4.95, 1.87  5.50-6.65, 1.42  3.24-4.05, 2.09
modulator, weight 40/64, new fit                  4.99-6.09, 1.62  6.87-8.85, 1.21  3.85-4.65, 2.05
modulator, KICK 1760, weight in 16ths, kp floor   3.88-4.88, 1.82  3.61-4.32, 1.98  4.24-5.26, 1.62
modulator, KICK 1760, kp floor                    4.21-4.77, 1.99  3.87-4.52, 2.10  4.36-5.08, 1.97
modulator, KICK 2000, new fit                     4.67-5.52, 1.52  4.37-5.21, 1.72  4.87-5.98, 1.53
modulator, KICK 1920, new fit (default)           4.48-5.34, 1.60  4.20-5.07, 1.64  4.69-5.68, 1.55
================================================  ===============  ===============  ===============

The modulator alone brings the peaking under 2 dB, but a fixed weight leaves the corners
apart by the spread of the relay gain. In 16ths the weight at ss_hot is 5 or 6, and its
floor cost up to 17% of the gain there, so it is kept in 64ths.

With the jitter estimate in place of the 2 ps budget, the dither of the bandwidth runs is the
estimated ring, DAC and divider jitter (about 2.2 ps once the DAC's bias is filtered), and the
±1 codes then carry too little gain at KICK 1920. The table below is ``python3 -m model`` on
the parameter files of ``signoff sim signoff/nenuphar.toml model --corner C`` with the
filtered DAC and the 2-fin TDC (bandwidth in MHz, then peaking in dB).

====  ===============  ===============  ===============
KICK  tt               ss_hot           ff_cold
====  ===============  ===============  ===============
1920  3.85-5.23, 1.83  3.80-4.51, 1.83  4.37-4.79, 1.73
2048  4.03-5.75, 1.66  4.10-4.58, 1.65  4.60-4.99, 1.53
2176  4.21-5.84, 1.82  4.34-5.07, 1.80  4.79-5.62, 1.66
2304  4.55-6.22, 1.73  4.57-5.22, 1.65  4.97-5.64, 1.60
====  ===============  ===============  ===============

KICK 2048 is the default. It keeps every figure at least 7% inside its row, and the lock-in
reads a single case's bandwidth to about ±0.15 MHz and its peaking to about ±0.2 dB.

The old fit summed the magnitude of every difference and stopped on the first code past
±6, which read the slope 4 to 6% high (kp low) with a 95th percentile error of 9 to 14%.
