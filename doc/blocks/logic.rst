PLL logic
=========

The logic of the PLL is ``pll_logic`` (``rtl/pll_logic.sv``), synthesisable SystemVerilog with one
module a file in ``rtl/``. The loop datapath runs on fb, the divided clock, and the control on the
reference. The reference runs always, also in standby, while fb stops in standby and whenever the
divider is held in reset. Every flop has an asynchronous reset to a constant and there are no
initial blocks. The reference side releases its reset through a two-flop reset synchroniser. The
fb side is reset by ``reset`` or ``div_rst``, which are only ever released while fb is stopped.

========================  =====  ==================================================================
module                    clock  function
========================  =====  ==================================================================
``tdc_decode``            fb     thermometer to mid-rise error, kept side for saturated codes
``cycle_counter``         fb     whole cycles from the decode's own side and code
``loop_filter``           fb     weighting, gears, proportional and integral paths, clamps
``unit_step``             none   the filter's update for the ±1 codes, with the weight
``ones_count``            none   one-hot count of the ones in each half of the TDC code
``lock_detect``           fb     lock and loss of lock
``loop_core``             fb     decode, counter, filter and lock detector, the datapath that the transistor loop co-simulates
``gain_norm``             fb     triangle walk, slope fit and gain division
``gain_track``            fb     in-lock gain tracking: dither, correlation and weight of the ±1 codes
``weight_divider``        any    weight of the ±1 codes from ``KICK`` and kp
``loop_control``          fb     takes commands, holds the gains and weight in use, wake gears,
                                 snapshot
``band_search``           ref    6-bit binary search of the coarse band
``sequencer``             ref    reset, search, acquisition, normalisation, lock, standby, wake and
                                 the timeouts of its waits
``readback``              ref    copies the fb side's snapshot for reading and for standby
``regs``                  ref    20 registers of 16 bits
``synchroniser``          any    two flops
``gray_counter``          fb     fb edge count in Gray code
``gray_synchroniser``     ref    two flops on the Gray count and conversion to binary
``reset_synchroniser``    ref    asynchronous assertion, synchronous release
========================  =====  ==================================================================

Ports
-----

The reference clock port is called ``ref_clock`` because ``ref`` is a SystemVerilog keyword.

==============  ====  =====  ===============================================================  ==============
port            dir   width  meaning                                                          during reset
==============  ====  =====  ===============================================================  ==============
``reset``       in    1      asynchronous power-on reset, active high, held for at least
                             5 µs after vdd has reached its level (datasheet, Start-up)
``ref_clock``   in    1      reference clock, 300 to 400 MHz
``fb``          in    1      divided clock
``q``           in    16     TDC thermometer, ``q[0]`` first, retimed on fb's falling edge
``addr``        in    5      register address
``wdata``       in    16     register write data
``we``          in    1      write enable, sampled on the rising reference edge
``rdata``       out   16     read data, combinational from registers                          reset values
``band``        out   6      coarse band to the DCO (higher is slower)                        32
``fine``        out   10     fine code to the DAC                                             512
``en``          out   1      ring, DAC and TDC enable, flop on the rising reference edge      0
``div_rst``     out   1      divider reset, flop on the falling reference edge                1
``locked``      out   1      lock flag, shown in LOCK and WAKE only                           0
``cal_error``   out   1      the last gain normalisation failed, default gains kept           0
==============  ====  =====  ===============================================================  ==============

Registers
---------

Writes take effect on the rising reference edge. Reads are combinational. Fields that are not
listed read 0, and writes to read-only addresses are ignored. A configuration field reaches the
fb side with the next command of the sequencer. In ACQUIRE and LOCK a write to any of them sends
the current command again, so it applies within a few cycles without any other effect.
``TIMEOUT`` stays on the reference side and applies at once, also to a wait in progress.

=====  ================  ======  =========================================================================
addr   name              access  fields (reset value)
=====  ================  ======  =========================================================================
0      ``CTRL``          rw      [0] standby request (0), [1] recalibrate, cleared when taken (0)
1      ``STATUS``        ro      [0] locked, [1] cal_error, [2] cal_done, [3] timed out, [6:4] state,
                                 [7] in standby
2      ``ALPHA``         rw      proportional target, 2^-16 (3703, 0.0565 for 400 MHz)
3      ``BETA``          rw      integral target, 2^-22 (3347)
4      ``GAINS``         rw      [7:0] default kp (27), [15:8] default ki (33)
5      ``GAINS_NOW``     ro      [7:0] kp in use, [15:8] ki in use (27, 33)
6      ``LOCK``          rw      [7:0] lock count (64), [15:8] normalisation pairs (64, at least 32 used)
7      ``WAKE``          rw      [7:0] 4x wake updates (128), [15:8] 2x wake updates (96)
8      ``KICK``          rw      proportional step of a ±1 code, 1/4096 LSB (2048)
9      ``BAND``          ro      [5:0] band (32)
10     ``FINE``          ro      [9:0] fine code, snapshot (512)
11     ``INTEGRATOR``    ro      integrator bits 21 to 6, snapshot (32768)
12     ``SLOPE_SUM``     ro      signed sum of code steps in the last fit, two's complement (0)
13     ``SLOPE_PAIRS``   ro      [8:0] pairs in the last fit (0)
14     ``WEIGHT_NOW``    ro      [6:0] weight of the ±1 codes from normalisation, 1/64 (64)
15     ``TRACK``         rw      [0] gain tracking enable (1), [1] measured start (1), [5:4] dither D in
                                 LSB (1), [7:6] dither rate R, one edge in 2^R (3), [12:8] shift F (22),
                                 a shift above 24 acts as 24 and reads back as written
16     ``TRACK_RANGE``   rw      [6:0] least tracked weight (8), [14:8] greatest tracked weight (127)
17     ``TRACK_WEIGHT``  ro      [6:0] weight of the ±1 codes in use, 1/64 (64)
18     ``TIMEOUT``       rw      [15:0] timeout of a wait on the loop, in 16 reference cycles (256,
                                 10.2 µs at 400 MHz), 0 acts as 1
19     ``TIMEOUTS``      ro      [7:0] timeouts since reset, held at 255 (0), [10:8] state of the last
                                 one (0)
20-31  reserved          ro      0
=====  ================  ======  =========================================================================

The states in ``STATUS`` are 0 RESET, 1 SEARCH, 2 ACQUIRE, 3 NORMALISE, 4 LOCK, 5 STANDBY and
6 WAKE. ``STATUS[3]`` is set by a timeout and cleared when the sequencer next reaches LOCK. ``FINE``, ``INTEGRATOR``, ``GAINS_NOW``, ``WEIGHT_NOW``, ``TRACK_WEIGHT`` and the fit
come through a snapshot that is refreshed about every six reference cycles while fb runs.
``WEIGHT_NOW`` is the weight that normalisation set, and ``TRACK_WEIGHT`` the one that the
filter uses, which is the tracked weight once gain tracking has run (see below). ``FINE`` is
the code at the DAC, with the dither.

Sequencer
---------

After reset the sequencer holds fb stopped for three reference cycles, releases ``div_rst`` at a
falling reference edge and raises ``en`` at the next rising edge, the same order as a wake. The fb side starts in the open mode, where the filter
reloads fine 512 and integrator 512·4096 at every edge and the cycle count stays 0.

Band search then tries the bits of ``band`` from bit 5 down. For each bit it sets the bit, waits
8 reference cycles, and counts fb edges over 128 reference cycles from the synchronised Gray
count. A count under 128 means that the DCO is too slow, so the bit is cleared again. The search
ends at the largest band whose mid-scale frequency is still at or above the reference, after
6 × 136 reference cycles (2.7 µs at 300 MHz). The synchroniser's two cycles of delay are the same
at both ends of a window and cancel.

The loop then closes in ACQUIRE at gear 4 with the default gains from ``GAINS`` and their weight
(see the filter below). When the lock detector has seen the lock count of quiet cycles,
NORMALISE runs once (see below), and LOCK follows at gear 1 with the gains that it found.
``locked`` rises after the lock count of quiet cycles at gear 1. A cycle slip or 16 saturated
cycles in a row in LOCK or WAKE send the sequencer back to ACQUIRE, which keeps the gains and
weight in use, the integrator, the residue and the cycle count, and runs at gear 2. It skips
NORMALISE once a normalisation has run since the last search, whether or not the fit failed.
``CTRL[1]`` restarts from SEARCH in ACQUIRE or LOCK, and the next ACQUIRE loads the defaults
again.

The default gains are those of the fastest corner, because a failed fit keeps them in LOCK. At
ss_hot they are about a third of the normalised gains, so the cold acquisition runs them at 4x,
which puts its loop gain at about 1.3 times the in-lock target at ss_hot and 4 times at ff_cold.
The fb side takes the gear from the command: only the ACQUIRE command that loads the defaults
(the one after a search, and its resends after a configuration write) sets 4x. The model's cold
starts chose this over a higher ``GAINS`` (see the model's Register defaults).

The weight of the default kp is divided on the reference side by its own ``weight_divider``,
which starts again whenever ``GAINS`` or ``KICK`` changes and takes at most 7 reference cycles.
The sequencer sends no command until it is done, so every command carries the weight of the kp
beside it. The open command set in RESET takes the registers only while the weight is ready.
Because a command can wait, every one-cycle event that the sequencer waits on (band search's
done and the snapshot's copy) is latched until the sequencer takes it. A write to ``GAINS`` or
``KICK`` in the cycles before band search ends therefore delays the closing of the loop by up to
7 cycles and never loses it. The levels from the fb side stay up until a command clears them, so
they need no latch.

Standby and wake follow these steps, with the loop held throughout standby:

#. ``CTRL[0]`` set in LOCK holds the loop. Integrator, fine code and lock counters freeze and
   ``locked`` falls.
#. Two snapshot rounds complete, so the second was asked for after the hold took effect. Its
   fine code and integrator become the presets.
#. ``en`` falls at a rising reference edge and ``div_rst`` rises at the following falling edge.
   The DAC sees the preset fine code through the reset, and ``band`` is unchanged.
#. The wake command is set while fb is stopped. Standby lasts at least three reference cycles.
#. When ``CTRL[0]`` is cleared, ``div_rst`` falls at a falling reference edge and ``en`` rises at
   the next rising edge (the wake edge).
#. The first fb edge keeps the presets with the residue at 0, because the TDC still presents
   its standby code. From the second edge the loop runs at gear 4 for ``WAKE[7:0]`` filter
   updates, gear 2 for ``WAKE[15:8]`` updates and then gear 1. The sequencer enters LOCK when
   the schedule is done, with no change of the fb side's mode, so ``locked`` stays up.

Standby has no timeout, so it can last as long as you need and the next wake still starts from
the retained codes. The wake gears are armed at the first fb edge of a wake and disarmed for
good when the schedule ends. The fb side stays in its wake mode in LOCK, and a configuration
write there sends that mode again, but it can't bring the gears back, even when it lengthens
``WAKE``. The gears are armed again at the next wake, with the lengths in force then.

Timeouts
~~~~~~~~

Each wait on the loop's own events has a timeout of ``TIMEOUT`` units of 16 reference cycles,
counted from the start of the wait. When it runs out, ``STATUS[3]`` is set, ``TIMEOUTS`` counts
it with the state that timed out, and the sequence restarts as after reset: ``en`` falls,
``div_rst`` rises at the next falling edge, the presets return to mid-scale, ``cal_done`` and
``cal_error`` clear, and band search and a new normalisation follow. A pending recalibrate
request is taken with the restart.

=========  ==========================================================  ==============
state      timed wait                                                   not timed
=========  ==========================================================  ==============
SEARCH     acknowledge of the open command and band search's done
ACQUIRE    lock, and the acknowledge of every command
NORMALISE  calibration done
LOCK       the acknowledge of its own commands                          lock itself
STANDBY    acknowledge of the hold and the two snapshots                the wait for
                                                                        ``CTRL[0]`` to
                                                                        clear
WAKE       end of the wake schedule
=========  ==========================================================  ==============

LOCK and the hold for the wake request are left untimed, because a timeout there would drop the
retained codes and make the next wake a cold start, several microseconds against the 1 µs
relock row. The reset value is more than six times the longest acquisition in the logic
bench (1.52 µs, ss_hot at 400 MHz). Band search alone takes 816 cycles, so a ``TIMEOUT`` below 52
restarts every search.

The logic bench covers these cases at tt and 400 MHz:

==========================  ==================================================================
case                        what it checks
==========================  ==================================================================
``kick_write_handshakes``   a ``KICK`` write landing in each cycle from 8 before to 2 after band
                            search's done pulse, the lock in acquisition, calibration done and
                            the end of the wake schedule, from 3 before to 2 after every
                            acknowledge (the first cycle after its command is sent) and from 4
                            before to 2 after the standby snapshot, over recalibrations,
                            standbys and wakes: no timeout, the expected states, and every
                            command with the weight of its own kp and ``KICK`` (the review's LR3)
``acquisition_timeout``     codes that are never quiet time out in ACQUIRE after ``TIMEOUT``
                            units, at the reset value and at 64, and the sequence restarts; a
                            ring that never runs times out in WAKE and then in ACQUIRE, and the
                            loop locks once it runs
``write_after_wake``        writes to ``WAKE``, ``ALPHA`` and ``KICK`` in LOCK after a wake keep
                            gear 1 and ``locked``, and the next wake runs the new lengths (LR4)
``standby_past_timeout``    LOCK and standby each held 1.25 times the timeout, then a wake with
                            +0.3% and the worst restart error relocks within 1 µs (CP4)
==========================  ==================================================================

Gain normalisation
------------------

With the integrator and the residue held, the walk drives the DAC 16 LSB below the integrator's
rounded code, ``clamp((integrator + 2048) >> 12, 0, 1023)``. Walking the code down slows the DCO
and fb falls behind, so the error rises. When a sample of +6 or above is seen, the walk reverses
to the code plus 16 until a sample of -6 or below, and so on. The first enabled fb edge already
uses its sample, as the first of the first leg.

Each leg is fitted from its first change of code to its reversal. The walk keeps the last sample
(8 bits, signed), whether it is valid, whether the leg has started (the first sample of a leg is
its start) and whether the leg is anchored. For each sample, in this order:

#. A sample is usable when it is unsaturated and not the start of a leg. A usable sample pairs
   with the last sample if that one was usable.
#. A pair of an anchored leg adds ``d*(e[k] - e[k-1])`` to the sum and 1 to the pairs, with
   ``d = +1`` walking down and ``-1`` walking up. A code that the jitter flips back and forth
   therefore adds nothing.
#. A pair whose two samples differ anchors the leg.
#. A reversing sample, after its own pair has counted, flips the direction and starts a new leg,
   which is not anchored and has no valid last sample.

The walk stops at the first reversing sample with at least ``LOCK[15:8]`` pairs (32 are used
for any smaller value), so only whole legs are fitted. The sum is 16 bits signed and the pair
count 9 bits. The gains are then rounded to the nearest step:

.. code-block:: text

   kp = floor((ALPHA*pairs + 32*sum) / (64*sum))
   ki = floor((BETA*pairs + 32*sum) / (64*sum))

The division first rejects a quotient above 255, then finds 8 quotient bits over 8 fb cycles,
and the weight of the new kp follows in at most 7 more. The fit fails on a saturated sample
while walking (including the first), when a leg reaches its 129th sample without reversing, when
the sum is 0 or negative, or when either gain comes out 0 or above 255. A failed normalisation
keeps the gains and weight in use, sets ``cal_error`` and ``STATUS[1]``, and the loop still goes
to LOCK.

Gain tracking
-------------

Near lock the TDC gives mostly ±1 codes, and for these the loop sees a relay whose slope is set
by the timing noise at the TDC input, not by the half step that normalisation's walk measures.
``gain_track`` trims the weight of the ±1 codes in LOCK, so that the loop gain that the filter
sees is the one that normalisation aimed at (``kp*S = ALPHA/16``, with S the response of the
filter input to the fine code, in 64ths of a half step per LSB). It adds a small pseudo-random
dither to the fine code after the filter, correlates the dither with the filter input of the
sample that first shows it, and integrates the difference from the target in an accumulator.

At each fb edge n at which tracking runs, a 15-bit LFSR (x^15 + x^14 + 1, shifted left, new bit
``b14 ^ b13``, seed 1 after reset) steps once and gives the dither sign s[n], +1 for a new bit
of 1. The dither is applied at that edge when the lowest R of the state's bits 10 to 8 (before
the step) are all ones, so at one edge in 2^R on average (R from ``TRACK[7:6]``, 0 applies it at
every edge). The sign takes bits 14 and 13, which the gate leaves free, so the applied signs stay
balanced and independent. Until the next edge the DAC gets ``clamp(fine + D*s[n], 0, 1023)``
where the dither is applied, and the filter's code otherwise. The filter, its integrator and its
modulator never see the dither. The size D is kept with the sign, so a write to ``TRACK``
changes the next dither and never the one in force.

The fine code set at rising edge n sets the period up to edge n+1, so n+1 is the first fb edge
that the dither moves. Its code is retimed after the falling edge of n+1 and decoded at rising
edge n+2, which gives the first sample that reflects the dither of edge n. The block keeps the
signs of the last two edges in a shift register, with a flag for each that says whether it was
applied, and pairs the older one with the current sample. A sign that was not applied takes no
part, so only the samples two edges after an applied dither update, and the two samples after
tracking starts or resumes make no update. After a single edge
without tracking, only the sample two edges later is skipped. In the logic bench the response
of the filter input is -0.2 one edge after the dither and 4.8 two edges after it (64ths of a
half step per LSB).

At an edge m at which tracking runs and no start is being measured (below), a dither was
applied at m-2, and the sample is valid, not saturated and within ±13 half steps (``|e| < 15``
and no cycle count), the accumulator A (32 bits, signed) is updated with the weight w in use at
that edge:

.. code-block:: text

   y = w*sign(e) if |e| = 1, else 64*e                 (the filter input)
   A = A + ALPHA*D + 16*kp*y*s[m-2]
   A = clamp(A, min << F, ((max + 1) << F) - 1)         (min and max from TRACK_RANGE)
   w = min(A >>> F, 127)                                (F = min(TRACK[12:8], 24))

A dither that raises the fine code makes fb early and the total low, so ``y*s`` is negative on
average and the update adds the correlation. A settles where ``16*kp*S*D = ALPHA*D``, and a loop
gain that is too low raises the weight. Linearised, the time constant is ``2^(F+R)*w/(ALPHA*D)``
reference cycles, about 460,000 with the reset values, ``ALPHA`` 3703 and a weight of 50
(1.1 ms at 400 MHz). The weight wanders about its settled value with the noise of the
correlation. Its standard deviation falls as ``2^(-F/2)`` and does not depend on R, because each
update is the same whatever the rate, and a mean over N updates has a standard error that does
not depend on F. In the logic bench, at shift 16 and dither 3 with 3.5 ps of
timing noise at the TDC input, 20,000-cycle means of the weight have a standard error of about 6%.

The logic bench's convergence cases (tt, 400 MHz, kp 50, the dither at every edge) let the
weight settle for 4000 cycles from its measured start and take its mean over 20,000 cycles,
65.6, where the measured loop gain ``16*kp*S/ALPHA`` is 0.99. They then hold the weight at 0.7 or
1.3 times that mean through ``TRACK_RANGE``, release it, and after 2000 cycles take the mean over
20,000 more. They came back to 58.8 and 60.2, 10% and 8% under the first mean, against a limit
of 20%. Because the two
means are independent, their difference has a standard deviation of about 9%, so the limit is
about two of them. The two returns share their noise and agree within 1%.

The products are kept exactly. ``16*kp*y`` takes 28 bits and the sum 34 bits. A shift above 24
acts as 24, because ``((127 + 1) << F) - 1`` is ``2^31 - 1`` at 24 and would not fit the
accumulator above it, so the bounds and the clamped sum always fit 32 bits. When the least weight
is above the greatest, the greatest wins.

Tracking runs at a valid fb edge when the fb side's mode is LOCK, or WAKE once the wake schedule
has ended at gear 1, with ``TRACK[0]`` set and D above 0. In every other case (SEARCH, ACQUIRE,
NORMALISE, the wake gears, hold for standby, and with the enable or D at 0) the accumulator and
the LFSR hold and no dither is added. The fb side ends the wake schedule a few reference cycles
before the sequencer shows LOCK, and tracking resumes at that edge.

==================================  ============================================================
event                               accumulator and weight in use
==================================  ============================================================
reset                               A cleared, LFSR at its seed, the weight sent with the gains
first edge at which tracking runs   the tracked weight from the next edge on
tracking off by ``TRACK[0]`` or D   A held, the tracked weight still in use, no dither
loss of lock and ACQUIRE            A held, the tracked weight still in use, and the relock
                                    does not load A
standby and wake                    A and the LFSR kept, the tracked weight used in the wake gears
                                    and tracking resumed at gear 1; ``div_rst`` clears only the
                                    signs and flags of the dither
recalibration                       A held, and the weight sent with the gains used from the
                                    open loop on, through the acquisition and the normalisation,
                                    as after a cold start
end of a normalisation              with ``TRACK[1]`` set, the start measured over 192 edges and
                                    256 usable samples in LOCK, then A loaded from the table;
                                    with it clear, at the first fb edge in LOCK, A loaded with the
                                    weight from normalisation (``WEIGHT_NOW``) shifted up by F,
                                    whatever ``TRACK[0]`` and D are; that weight used until
                                    tracking runs again
write to ``TRACK`` or               applies with the next command, as every configuration field,
``TRACK_RANGE``                     and does not restart the lock
==================================  ============================================================

A shift written while A holds a value scales the weight at once, because A is not loaded again,
so set ``TRACK[12:8]`` before the first LOCK. A lowered shift that would give a weight above 127
gives 127. A range that excludes the weight takes effect at the next update. The dither adds to
the output jitter as a white sequence of ``D*2^(-R/2)`` LSB rms on the fine code, 0.35 LSB with
the reset values. At D = 1 and every edge it gave 1.2 to 1.4 ps at nominal (estimate), and at one
edge in 8 it gives under 0.5 ps (see the model's Register defaults).

Start measurement
~~~~~~~~~~~~~~~~~

With ``TRACK[1]`` set, the tracking does not start from the weight sent with the gains but from
one that it measures in lock. At ss_hot the weight sent with the gains is about half the one
that the tracking settles at, so the loop would lock near 2.8 MHz and 2.2 dB. From the first edge in lock after a
normalisation (and after reset), the filter keeps the weight sent with the gains while the
tracking runs its dither, makes no update, and counts:

#. 192 edges at which tracking runs, to let the step from the walk settle;
#. then 256 usable samples (valid, unsaturated, ``|e| < 15`` and no cycle count), of which it
   counts those with ``|e| >= 3``.

At the 256th usable sample, A is loaded with ``W(count) << F``, where ``W`` is the table in
``start_weight_table`` (generated with ``python3 -m model.start_table``, which writes the model's
copy too). The weight in use at that edge is still the one sent with the gains, and from the
next edge it is ``W(count)``. The tracking then updates as above.

The table reads the count as the share ``p = (count + 0.5)/256`` of Gaussian error outside the
±1 codes, ``p = 2Q(2h/σ)`` with h the half step, and gives the weight at which the decode's gain
for a small signal, ``E[y*e]/E[e^2]``, is the linear 64 per half step, with the outer codes at
``64*code``. That weight is ``80*σ/h`` for small σ and 64 for σ above about 1.2 h, where the
staircase is linear on average. The table is then raised by 3.5% (``SCALE`` in the generator),
about half of the normalisation's median kp error of -6%, which the count cannot see. This
centres the bandwidth at the start between the cold starts' gain extremes (see the model's
Bandwidth and peaking). It runs from 52 at a count of 0 to 66 at 16 and above, and reaches 127
only at counts that a locked loop never gives.

The counts hold at edges in lock at which tracking does not run (``TRACK[0]`` or D at 0, an
invalid sample), and start again from the 192 edges at any edge out of lock and at a restart.
A standby or a loss of lock during the measurement therefore measures again over the next stay
in lock, and the filter keeps the weight sent with the gains until then. A recalibration and a
cold start both measure, while a wake after a finished measurement keeps the tracked weight.
With ``TRACK[1]`` clear, A is loaded with the weight sent with the gains at the first edge in
lock, whatever ``TRACK[0]`` and D are, as described below.

The 192 edges were chosen on the model's cold starts at ss_hot (200 a reference at 300 and
400 MHz on the CI parameter file of commit e3ce1da, the loop's own noise), where the walk's last
step still reaches codes of 3 after 64 edges: their starts averaged 65.7 and 65.8 after 64 edges,
64.9 and 65.2 after 128, and 64.8 at both after 192, the mean that the model's bandwidth runs
measure from a settled lock (64.8 to 65.2). At tt and ff_cold the table is flat there, at 66.

The logic bench checks the start at each corner's parameters (``gain_track_start_tt``,
``gain_track_start_ss_hot`` and ``gain_track_start_ff_cold``, 300 MHz, 3.5 ps of reference
jitter, the register defaults). Each case counts the samples again from the recorded edges,
checks that A holds and the weight sent with the gains is used until the last sample, that the
load is the table's weight for the count, and that the weight lies within the range that 32
of the model's cold starts measure at the same corner, reference and jitter (within one step).
``gain_track_start_saturated`` injects an all-ones and an all-zeros code where the measurement's
last sample would be, and checks that neither is counted and the load waits for the next usable
sample. Every case replays all its edges through the tracking's definition.

Loop datapath
-------------

``loop_core`` holds the decode, the cycle counter, the filter and the lock detector, clocked by the
rising edge of fb. The TDC presents ``q`` after the falling edge of fb, and the datapath is
combinational into the fine code register, so the code that is updated at rising edge k uses the
code retimed after falling edge k-1. The loop latency is exactly one reference cycle.

The code therefore has only half a period of fb (1040 ps at the flow's 2200 ps constraint) to
reach the filter's and the tracking's registers. Neither adds or compares anything after it.
The total error is split as ``e = 2*n - 15 + 32*h``, with ``n`` the count of ones and ``h`` the
cycle count held from the last edge. A saturated code takes ``n`` of 0 or 15 and its own step of
the count, 16 more of ``n`` for each, so ``n`` runs from -1 to 16. During the period the filter
works out its clamped update (integrator, fine code and residue) for each of these 18 counts
from its registers alone, with the ±1 codes' weighted update at 7 and 8 ones. The tracking does
the same for the 14 counts of a usable code. Each half of the code is counted one-hot
(``ones_count``), the two halves give the count one-hot, and that picks one update with
AND-OR gates. The decode's own total, the cycle count and the lock detector still add, but no
register that the half period binds waits for them. The RTL gives the same codes at every edge
as the direct form of the equations below.

Decode
~~~~~~

The decode counts the ones among ``q[15:0]`` (``q[0]`` is the first tap) and gives a mid-rise
error in half steps, ``2*ones - 15``. There is no zero code, so a noiseless loop dithers about the
equal-edge boundary between 7 and 8 ones. Counting ones makes a bubble cost only its own bit
(``1110110000000000`` decodes as 5 ones, -5 half steps).

===========================================  ===========  =========
code                                         error        saturated
===========================================  ===========  =========
all zeros                                    -15          yes
1 to 15 ones, not a falling edge             2*ones - 15  no
all ones                                     +15          yes
falling edge (``q0 = 0`` and ``q15 = 1``)    side kept    yes
===========================================  ===========  =========

All ones would give 17 and is clipped to +15, so the range is symmetric. The falling-edge pattern
means that the reference's falling edge is in the line, near half a period of error in either
direction. It decodes to -15 or +15 by the side of the last code that was not a falling edge:
early after all zeros or an unsaturated negative code, late after all ones or an unsaturated
positive code. The side is late after reset. The Python model ``nenuphar.decode`` does the same
on a 16-bit list (``q0`` first) or an integer (``q_i`` in bit i) and serves as the reference for
the RTL tests. It raises on a code of the wrong length or with a value other than 0 or 1.

Cycle counter
~~~~~~~~~~~~~

The cycle counter takes its count from the decode's own side and the same sampled code, so the
count and the TDC's sign never disagree near half a cycle of error. An all-zeros code while the
side is late means that fb has slipped a whole cycle late, and the count goes up by one. An
all-ones code while the side is early means that fb has gained a cycle, and it goes down by one.
The count is signed, saturates at +7 and -7, and is zero after reset and at every wake. A
side-known flag is cleared by ``reset``, by ``div_rst`` and at a preset load, and is set by every
used code that is not a falling edge. A wrap is counted only when the flag was already set before
the current code, because a restart beyond the TDC's span would otherwise count a whole cycle of
the wrong sign against the reset side. The current code still updates the side and the flag.
A wrap is also counted only right after a falling-edge code. A real wrap passes the reference's
falling edge through the line first, while a phase step across the whole linear range (the
``cycles`` bench's stated ±100 ps steps, from one saturation to the other or from a linear code
into the other saturation) passes none and must only move the error to the other side. A
flag that holds whether the last used code was a falling edge is cleared with the side-known
flag. During acquisition the phase moves at most about 67 ps a cycle, against a falling-edge
region as wide as the TDC's span (91 ps at ff_cold), so a real wrap always shows one. A
preset load also sets the side back to late and the count to 0, and its own code is not used, so
the loop starts from the same state when it closes after band search as after a wake. The count
after the current sample makes the total error ``e + 32*cycles`` (half steps, -239 to +239), and
any nonzero count marks the total as saturated. ``clear_cycles`` holds the count at 0.

Filter
~~~~~~

At each rising edge of fb, with ``e`` the total error, ``w`` the weight in use (0 to 127) and
``g`` the gear factor (1, 2 or 4), and with every shift arithmetic (a floor):

.. code-block:: text

   e_in       = w*sign(e) if |e| = 1, else 64*e             (64ths of a half step, 16 bits)
   integrator = clamp(integrator + ((e_in*g*ki) >>> 6), 0, 2^22 - 1)
   output     = (integrator + e_in*g*kp) >>> 6               (1/64 LSB, 20 bits)
   m          = output + residue
   fine       = clamp(m >>> 6, 0, 1023)
   residue    = m[5:0]

The integrator holds 10 integer and 12 fractional bits (1/4096 LSB). Both products are 25 bits
signed. With ``w = 64`` this is ``g*ki*e/4096`` and ``g*kp*e/64`` LSB. A tracked weight of up
to 127 gives a filter input of at most ±127 for the ±1 codes, under the ±960 of a code of
±15, so the 16-bit input, the 17-bit geared input and both products keep every bit at every gear
and the largest gains. The integrator's own
clamp is the anti-windup, so after a long excursion it leaves the rail at once instead of
unwinding.

The last three lines are a first-order error feedback modulator on the six fraction bits below
the code, so the fine code follows the output on average. ``residue`` is a 6-bit flop. It keeps
its low bits when the code clamps and is held with the integrator. It is cleared by ``reset``,
by ``div_rst``, at the first edge after them and at every preset load, and it is not cleared by
a loss of lock.

Normalisation's weight makes a ±1 code move the proportional path by about ``KICK``/4096 LSB
whatever kp is in use:

.. code-block:: text

   w = 64 if kp = 0, else min(64, floor(KICK / kp))

It is computed whenever kp is loaded (from ``GAINS`` when ACQUIRE starts after a search, and from
the fit when normalisation succeeds) and applies at every gear until gain tracking replaces it.
A failed fit leaves it as it was. With the reset values (kp 27, ``KICK`` 2048) it is 64.

While ``rst`` is asserted, ``fine`` shows ``preset_fine`` without any clock edge, and the first
rising edge of fb after release starts from ``preset_fine`` and ``preset_integrator``. This is done
with a pending flag and a multiplexer instead of an asynchronous load, so every flop has a
constant reset value. ``load`` takes priority over ``hold``.

=====================  =====  ================================================================
port                   width  meaning
=====================  =====  ================================================================
``kp``, ``ki``         8      gains, 1/64 LSB per half step and 1/4096 LSB per half step a cycle
``gear``               2      0 normal (1x), 1 relock and wake (2x), 2 and 3 cold acquisition and
                              wake (4x)
``hold``               1      freezes the integrator, the fine code and the lock counters
``load``               1      loads the presets, clears the residue and starts the side afresh
                              at the next rising edge of fb
``clear_cycles``       1      holds the cycle count at 0
``clear_lock``         1      clears the lock and saturation counts, ``locked`` and ``lost``
``weight``             7      weight of the ±1 codes in 64ths (0 to 127)
``preset_fine``        10     fine code loaded by ``load`` and shown while ``rst`` is asserted
``preset_integrator``  22     integrator loaded likewise, 1/4096 LSB
``lock_count``         8      quiet cycles needed for lock
``fine``               10     fine code to the DAC
``integrator``         22     integrator, 1/4096 LSB
``residue``            6      fraction carried to the next update, 1/64 LSB
``locked``, ``lost``   1      lock flag, and a loss of lock since the last clear
``valid``              1      not the first edge after reset (a load edge also uses no sample)
``error``              9      total error of the current sample, half steps
``saturated``          1      TDC saturation or a nonzero cycle count
``cycles``             4      cycle count after the current sample
``sample_error``       9      last total error used, registered
``sample_saturated``   1      last saturated flag, registered
=====================  =====  ================================================================

Lock
~~~~

A cycle is quiet when the total is unsaturated and within ±3 half steps (6 to 9 ones).
``locked`` is asserted at the edge of the ``lock_count``-th quiet cycle in a row (0 acts as 1). A
cycle slip (a change of the cycle count, so a wrap at the ±7 limit is none), or the 16th
saturated cycle in a row, drops ``locked`` and sets ``lost``. Other
cycles reset the quiet count but do not drop lock. The counts are cleared at every change of mode.

Clock-domain crossings
----------------------

Every signal between fb and the reference crosses by one of the schemes below.

================================================  ==========  ============================================
signal                                            direction   scheme
================================================  ==========  ============================================
command toggle                                    ref to fb   two-flop synchroniser
command mode, gain flag, weight and settings      ref to fb   static from the toggle until the acknowledge,
                                                              ``TRACK`` and ``TRACK_RANGE`` among the settings
wake command                                      ref to fb   set while fb is stopped, read at the first
                                                              fb edge after ``div_rst`` falls
command acknowledge                               fb to ref   two-flop synchroniser, toggle
presets (fine code and integrator)                ref to fb   static while read: changed only while the
                                                              loop is held or before the open mode starts
``div_rst``                                       ref to fb   asynchronous reset, released while fb is
                                                              stopped
snapshot toggle                                   ref to fb   two-flop synchroniser
snapshot acknowledge                              fb to ref   two-flop synchroniser, toggle
snapshot (fine, integrator, gains, weights, fit)  fb to ref   static from the acknowledge until the next
                                                              toggle
fb edge count                                     fb to ref   Gray count, two-flop synchroniser
lock, loss, wake done, fit done and fit failed    fb to ref   two-flop synchronisers on quasi-static
                                                              levels, read two cycles after a command's
                                                              acknowledge or after fit done
================================================  ==========  ============================================

Every level that crosses comes straight from a flop. A command clears the fb side's lock state at
the same fb edge as its acknowledge, so waiting two reference cycles after the acknowledge covers
the case where the two synchronisers resolve a cycle apart.

Agreement with the loop model
-----------------------------

The decode, the cycle counter, the filter with its modulator, the weight, the walk and the fit
are bit-exact with the loop model (``model/logic.py`` and the walk in ``model/loop.py``). The
first fb edge after reset, wake or the loop's closing keeps the presets and uses no code in both.
The sequencing differs in the points below, mostly by the synchronisers between the two clocks,
which the model leaves out.

============================================  ===================================================
point                                         RTL against the model
============================================  ===================================================
changes of state                              A change that the model makes at the fb edge where
                                              its condition is met (lock in ACQUIRE, end of the
                                              walk, loss of lock, end of the wake schedule) takes
                                              effect a few reference cycles later, through a
                                              status synchroniser, the sequencer and the command
                                              handshake. Until then the fb side stays in its mode.
leaving ACQUIRE                               The fb lock flag is kept once set, so ACQUIRE ends
                                              even if the quiet run breaks during the handshake.
                                              The model tests its quiet count at the edge itself.
closing after band search                     The loop closes with the handshake after the last
                                              count window, the model 4 reference cycles after it.
end of the walk                               The division and the weight take up to 17 more fb
                                              cycles, then the LOCK command follows. Meanwhile the
                                              integrator and residue stay held and the DAC gets
                                              the fine code from before the walk, where the model
                                              runs the filter from the next edge.
start of the walk                             The walk starts at the first fb edge in NORMALISE,
                                              after the handshake, and from there follows the
                                              model edge by edge.
``LOCK[15:8]`` below 32                       32 pairs are used. The model uses the field as is.
lock counters                                 The RTL counts quiet and saturated cycles in every
                                              closed mode and freezes them in hold, and a mode
                                              change clears them. The model clears its saturated
                                              run at edges where the loop is not closed.
weight after a failed fit                     Kept. The model recomputes it from the unchanged
                                              kp, which gives the same value while ``KICK`` is
                                              unchanged.
``locked``                                    Synchronised into the reference domain and shown in
                                              LOCK and WAKE only.
timeouts                                      Not in the model, whose runs end by their own
                                              length.
register writes                               A write to ``GAINS`` or ``KICK`` delays the next
                                              command by up to 7 reference cycles for the weight.
gain tracking                                 Runs from the fb side's mode, so it starts at the
                                              first LOCK edge after the handshake (see changes of
                                              state) and resumes at the edge that ends the wake
                                              schedule, where the model enters LOCK.
standby, wake presets and recalibration       Not in the model, which starts a wake from given
                                              codes.
============================================  ===================================================

Tests
-----

The tests run in Icarus with plain SystemVerilog testbenches in ``tests/cases/``. The datapath
tests take their expected values from the loop model (``model.logic`` and the walk of
``model.loop.Loop``), which this branch carries for that purpose.

==================================  =====================================================================
file                                what it checks
==================================  =====================================================================
``tests/test_rtl.py``               decode, filter, latency, gears, clamps, lock, presets, co-simulation
``tests/test_logic_loop_core.py``   wraps both ways, saturation at ±7, the side-known flag after reset,
                                    a falling edge and a load, clears, slip drops lock, weights, the
                                    residue, gears, and two runs of about 3000 edges (a phase drifting
                                    through whole cycles, dither at equal edges, every gear, hold,
                                    loads, resets and weights below 64) compared with the model's decode
                                    and filter at every edge for fine, integrator, residue and cycles,
                                    and weights of 65 to 127 at the largest gains against the filter's
                                    equations
``tests/test_logic_gain_norm.py``   known slopes give the expected kp, ki and weight, at least 32
                                    pairs, saturated samples, gains out of range and a long leg fail,
                                    and every run (phase model with and without jitter, and 12 random
                                    walks over held codes, targets, pair counts and kicks) replayed
                                    through the model's walk and fit, edge by edge
``tests/test_logic_gain_track.py``  known accumulators for a constant +3 sample and for a sample that
                                    answers each dither two edges later, stand-ins with the
                                    correlation sign, the dither sign or the pairing changed are
                                    caught, freeze, skipped samples, clamps, restart and load, the
                                    dither at the code ends, a shift above 24 used as 24, and three
                                    random runs of 6000 edges against the definition at every edge
``tests/test_logic_sequencer.py``   band search at six targets (every bit above and below 128), gains
                                    and weight from the fit, defaults and their weight kept on failure,
                                    the cold acquisition at 4x, loss of lock by a slip or by saturation
                                    back to ACQUIRE and relock at 2x without a new fit, recalibration from SEARCH, standby and wake edge
                                    order and retained codes, a ``KICK`` write landing 2 cycles after
                                    to 8 before band search's done, an acquisition timeout and its
                                    length, and the wake gears once per wake after a standby longer
                                    than the timeout
``tests/test_logic_regs.py``        reset values at all 32 addresses, every read-write field, read-only
                                    fields, configuration writes flagged, recalibrate
``tests/test_logic_reset.py``       no unknown output during and after reset, and a stand-in with an
                                    unreset output is caught
==================================  =====================================================================

The reset test (``bench/logic/reset_tb.sv``) asserts reset with the reference and fb running and
``q`` changing, and checks every output and ``rdata`` at every address at 4 instants during reset
and 300 reference cycles after it. It prints ``unknown_outputs = N``, the number of checks that
read X or Z. ``nenuphar.logic_sim.reset_test(folder)`` compiles and runs it in a run folder
outside the repository or under ``build/``, returns N, and raises when Icarus fails or the line is
missing.

Co-simulation in ngspice
------------------------

``bench/cosim/loop_core_cosim.sv`` wraps ``loop_core`` for ngspice's ``d_cosim`` model with one
input vector ``din = {fb, rst, q[15:0]}`` and one output vector ``drive_n = ~{locked, fine[9:0]}``.
The wrapper ties the core's other inputs: no hold, load or clears, the weight from its own
``WEIGHT`` setting (64 unless given, which is the full weight), and the 16-bit integrator preset
shifted up by 6 bits. Its trace prints the integrator in 1/64 LSB and the
sample as the total error, TDC error plus whole cycles.
The outputs are complemented because each one passes through a ``dac_bridge`` and a kit inverter
(``INVx1_ASAP7_75t_R``) before it reaches a block pin. The wrapper is for testbenches only and is
never synthesised.

The register fields come from an include file, ``loop_core_settings.svh``, that
``nenuphar.cosim`` writes into the run folder before it compiles every file in ``rtl/``, in
name order, with the wrapper as the top. Call
``build(folder, settings, simulator="icarus")`` with any of ``kp``, ``ki``, ``gear``,
``lock_count``, ``weight``, ``preset_fine``, ``preset_integrator`` and ``trace`` (defaults 67, 61,
0, 64, 64, 512, 32768 and 0). The weight is given directly in 64ths, so a deck that follows a
normalised loop sets it to ``min(64, KICK // kp)``. The build compiles every file in ``rtl/``. It returns the Icarus program (``.vvp``), or with ``simulator="verilator"`` the
shared library that ``vlnggen`` makes. ``model_card(name, path, delay)`` gives the matching
``.model`` line. With ``trace`` set, Icarus prints ``cosim <time> ps: fine ...`` at every rising
edge of fb, in the digital side's own time. The build refuses a folder inside the repository.

A loop deck uses these lines, with the taps from ``q15`` down to ``q0`` because d_cosim maps the
first node of a vector to its most significant bit:

.. code-block:: spice

   .model to_digital adc_bridge (in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
   ain [fb rst q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
   + [fb_d rst_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] to_digital
   .model loop_core d_cosim simulation="ivlng" sim_args=["/run/folder/build/loop_core_cosim.vvp"] delay=20p
   acore [fb_d rst_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
   + [locked_nd fine9_nd fine8_nd fine7_nd fine6_nd fine5_nd fine4_nd fine3_nd fine2_nd fine1_nd fine0_nd] loop_core
   .model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
   aout [locked_nd fine9_nd fine8_nd fine7_nd fine6_nd fine5_nd fine4_nd fine3_nd fine2_nd fine1_nd fine0_nd]
   + [locked_n fine9_n fine8_n fine7_n fine6_n fine5_n fine4_n fine3_n fine2_n fine1_n fine0_n] to_analog
   xfine0 fine0_n vdd vss fine0 INVx1_ASAP7_75t_R
   * and so on for fine1 to fine9 and locked
   .options method=trap minbreak=1e-15

The d_cosim ``delay`` stands for the clock-to-output delay of the filter's flops and must be given
(its default is 1 ns). At other supplies, scale the bridge thresholds and levels with ``vdd``
(``in_low={0.43*vdd}``, ``in_high={0.57*vdd}``).

The smoke test ``bench/cosim/smoke.py`` fills ``bench/decks/cosim_smoke.sp``: sources for fb
(400 MHz, 20 ps edges), reset and the 16 taps, the bridges above, the loop core and 11 kit
inverters loaded by 0.5 fF and ``cwire``, at tt with a 1 ps maximum step. It checks the fine code
50 ps before and 300 ps after each of 13 edges against the filter equations, including a bubble
and steps of the code in both directions. Each new code reaches the fine code at the next rising
edge of fb and not before, and more ones move the fine code up. It also checks that ``locked``
rises at the fourth quiet edge (``lock_count = 4``) and that the digital side's time stamps fall
on the analog fb edges. ``tests/test_rtl.py`` runs the Icarus smoke in pytest.

Results
-------

These figures come from ``python3 bench/cosim/smoke.py /tmp/nenuphar-logic/s4 --verilator`` at tt.
The CPU times were taken on a shared machine and vary by about a factor of 2 between runs.

=====================================================  ============  =============
figure                                                 Icarus        Verilator
=====================================================  ============  =============
edges checked in the smoke run                         13            13
fb at 50% to fine at the inverter output at 50%        31 to 34 ps   33 to 34 ps
digital side's fb edge against the analog edge         0.57 ps       (no own time)
smoke run CPU (31.75 ns, 22 transistors, 1 ps step)    20 s          18 s
d_cosim CPU per fb cycle at a 2 ps step                25 to 60 ms   about 0
=====================================================  ============  =============

The overhead was measured by 200 fb cycles of the smoke deck without transistors, against the same
deck with ``d_buffer`` stand-ins for the loop core. Both ran the same number of time points. Icarus
costs about 40 µs a time point, because d_cosim advances it at every accepted analog step. Against
the loop bench's 600 transistors (about 7 ms a time point, 9 s per fb cycle at a 2 ps step) that is
under 1%. Verilator only runs when an input changes, so its cost was lost in the noise. Its digital
side keeps no time of its own, so only the Icarus run checks the time stamps.

Commands
--------

==================  ====================================================================================
step                command
==================  ====================================================================================
lint                ``verilator --lint-only -Wall --top-module pll_logic rtl/*.sv`` (and ``loop_core``)
RTL tests           ``python3 -m pytest -q tests/test_decode.py tests/test_rtl.py tests/test_logic_*.py``
reset test          ``python3 nenuphar/logic_sim.py $(RUN)``
synthesis check     ``yosys -p "read_verilog -sv rtl/*.sv; synth -top pll_logic"``
co-simulation       ``python3 -m nenuphar.cosim $(RUN)/build [icarus|verilator] [kp=67 ...]``
smoke and overhead  ``python3 bench/cosim/smoke.py $(RUN) --verilator``
==================  ====================================================================================
