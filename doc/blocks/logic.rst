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
``lock_detect``           fb     lock and loss of lock
``loop_core``             fb     the four above, the datapath that the transistor loop co-simulates
``gain_norm``             fb     triangle walk, slope fit and gain division
``loop_control``          fb     takes commands, holds the gains in use, wake gears, snapshot
``band_search``           ref    6-bit binary search of the coarse band
``sequencer``             ref    reset, search, acquisition, normalisation, lock, standby and wake
``readback``              ref    copies the fb side's snapshot for reading and for standby
``regs``                  ref    16 registers of 16 bits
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
``reset``       in    1      asynchronous power-on reset, active high
``ref_clock``   in    1      reference clock, 300 to 400 MHz
``fb``          in    1      divided clock
``q``           in    16     TDC thermometer, ``q[0]`` first, retimed on fb's falling edge
``addr``        in    4      register address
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

====  ===============  ======  =========================================================================
addr  name             access  fields (reset value)
====  ===============  ======  =========================================================================
0     ``CTRL``         rw      [0] standby request (0), [1] recalibrate, cleared when taken (0)
1     ``STATUS``       ro      [0] locked, [1] cal_error, [2] cal_done, [6:4] state, [7] in standby
2     ``ALPHA``        rw      proportional target, 2^-16 (3703, 0.0565 for 400 MHz)
3     ``BETA``         rw      integral target, 2^-22 (3347)
4     ``GAINS``        rw      [7:0] default kp (27), [15:8] default ki (33)
5     ``GAINS_NOW``    ro      [7:0] kp in use, [15:8] ki in use (27, 33)
6     ``LOCK``         rw      [7:0] lock count (64), [15:8] normalisation pairs (64, at least 32 used)
7     ``WAKE``         rw      [7:0] 4x wake updates (32), [15:8] 2x wake updates (64)
8     ``WEIGHT``       rw      [2:0] weight of the ±1 codes in quarters (4)
9     ``BAND``         ro      [5:0] band (32)
10    ``FINE``         ro      [9:0] fine code, snapshot (512)
11    ``INTEGRATOR``   ro      integrator bits 21 to 6, snapshot (32768)
12    ``SLOPE_SUM``    ro      sum of code steps in the last fit (0)
13    ``SLOPE_PAIRS``  ro      pairs in the last fit (0)
14    reserved         ro      0
15    reserved         ro      0
====  ===============  ======  =========================================================================

The states in ``STATUS`` are 0 RESET, 1 SEARCH, 2 ACQUIRE, 3 NORMALISE, 4 LOCK, 5 STANDBY and
6 WAKE. ``FINE``, ``INTEGRATOR``, ``GAINS_NOW`` and the fit come through a snapshot that is
refreshed about every six reference cycles while fb runs.

Sequencer
---------

After reset the sequencer releases ``div_rst`` at a falling reference edge and raises ``en`` at the
next rising edge, the same order as a wake. The fb side starts in the open mode, where the filter
reloads fine 512 and integrator 512·4096 at every edge and the cycle count stays 0.

Band search then tries the bits of ``band`` from bit 5 down. For each bit it sets the bit, waits
8 reference cycles, and counts fb edges over 128 reference cycles from the synchronised Gray
count. A count under 128 means that the DCO is too slow, so the bit is cleared again. The search
ends at the largest band whose mid-scale frequency is still at or above the reference, after
6 × 136 reference cycles (2.7 µs at 300 MHz). The synchroniser's two cycles of delay are the same
at both ends of a window and cancel.

The loop then closes in ACQUIRE at gear 2 with the default gains from ``GAINS``. When the lock
detector has seen the lock count of quiet cycles, NORMALISE runs once (see below), and LOCK
follows at gear 1 with the gains that it found. ``locked`` rises after the lock count of quiet
cycles at gear 1. A cycle slip or 16 saturated cycles in a row in LOCK or WAKE send the sequencer
back to ACQUIRE, which keeps the gains in use and the integrator. It skips NORMALISE if the last
normalisation succeeded. ``CTRL[1]`` restarts from SEARCH in ACQUIRE or LOCK.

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
#. The first fb edge keeps the presets, because the TDC still presents its standby code. From
   the second edge the loop runs at gear 4 for ``WAKE[7:0]`` updates, gear 2 for ``WAKE[15:8]``
   updates and then gear 1. The sequencer enters LOCK when the schedule is done.

Gain normalisation
------------------

With the integrator held, the fine code is set to the integrator's rounded code minus 16. When an
error of -6 or below is seen, the walk reverses to the code plus 16, and at +6 or above it
reverses again. The edge that starts the walk uses no sample. Every later sample while walking
must be unsaturated, or the fit fails. The first sample after a reversal (or after the start) is
not valid, because it still shows the old leg. Each later sample is paired with the previous
valid one, and the sum of the absolute steps and the count of pairs are kept. A reversing sample
still pairs with its predecessor. The walk stops at the pair count in ``LOCK[15:8]`` (at least
32). A leg fails if its 128th edge after the reversal does not reverse. The gains are then

.. code-block:: text

   kp = floor(ALPHA * pairs / (64 * sum))
   ki = floor(BETA * pairs / (64 * sum))

computed by a restoring division over 24 fb cycles. A zero sum, or either gain 0 or above 255,
fails. A failed normalisation keeps the gains in use, sets ``cal_error`` and ``STATUS[1]``, and the
loop still goes to LOCK. Note that a fit can finish within one leg if the slope is small, so the
fit averages both directions only when the legs are short against the pair count.

Loop datapath
-------------

``loop_core`` holds the decode, the cycle counter, the filter and the lock detector, clocked by the
rising edge of fb. The TDC presents ``q`` after the falling edge of fb, and the datapath is
combinational into the fine code register, so the code that is updated at rising edge k uses the
code retimed after falling edge k-1. The loop latency is exactly one reference cycle.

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
The count is signed, saturates at +7 and -7, and is zero after reset and at every wake. The first
sample of a run counts no wrap, because the side is then only its reset value, and a restart
beyond the TDC's span would otherwise count a whole cycle of the wrong sign. The count after the
current sample makes the total error ``e + 32*cycles`` (half steps, -239 to +239), and any
nonzero count marks the total as saturated. In the open mode the count is held at 0.

Filter
~~~~~~

At each rising edge of fb, with ``e`` the total error, ``w`` the ``WEIGHT`` field and ``g`` the
gear factor (1, 2 or 4):

.. code-block:: text

   eq         = w*sign(e) if |e| = 1, else 4*e              (quarter half steps)
   integrator = clamp(integrator + floor(eq*g*ki / 4), 0, 2^22 - 1)
   fine       = clamp(floor((integrator + 16*eq*g*kp + 2048) / 4096), 0, 1023)

The integrator holds 10 integer and 12 fractional bits (1/4096 LSB). With ``w = 4`` this is
``g*ki*e/4096`` and ``g*kp*e/64`` LSB. The integrator's own clamp is the anti-windup, so after a
long excursion it leaves the rail at once instead of unwinding.

While ``rst`` is asserted, ``fine`` shows ``preset_fine`` without any clock edge, and the first
rising edge of fb after release starts from ``preset_fine`` and ``preset_integrator``. This is done
with a pending flag and a multiplexer instead of an asynchronous load, so every flop has a
constant reset value. ``load`` takes priority over ``hold``.

=====================  =====  ================================================================
port                   width  meaning
=====================  =====  ================================================================
``kp``, ``ki``         8      gains, 1/64 LSB per half step and 1/4096 LSB per half step a cycle
``gear``               2      0 normal (1x), 1 acquisition (2x), 2 and 3 wake (4x)
``hold``               1      freezes the integrator, the fine code and the lock counters
``load``               1      loads the presets at the next rising edge of fb
``clear_cycles``       1      holds the cycle count at 0
``clear_lock``         1      clears the lock and saturation counts, ``locked`` and ``lost``
``weight``             3      weight of the ±1 codes in quarters
``preset_fine``        10     fine code loaded by ``load`` and shown while ``rst`` is asserted
``preset_integrator``  22     integrator loaded likewise, 1/4096 LSB
``lock_count``         8      quiet cycles needed for lock
``fine``               10     fine code to the DAC
``integrator``         22     integrator, 1/4096 LSB
``locked``, ``lost``   1      lock flag, and a loss of lock since the last clear
``valid``              1      the current edge uses a sample (not the first after reset)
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
cycle slip, or the 16th saturated cycle in a row, drops ``locked`` and sets ``lost``. Other
cycles reset the quiet count but do not drop lock. The counts are cleared at every change of mode.

Clock-domain crossings
----------------------

Every signal between fb and the reference crosses by one of the schemes below.

================================================  ==========  ============================================
signal                                            direction   scheme
================================================  ==========  ============================================
command toggle                                    ref to fb   two-flop synchroniser
command mode, gain flag and configuration         ref to fb   static from the toggle until the acknowledge
wake command                                      ref to fb   set while fb is stopped, read at the first
                                                              fb edge after ``div_rst`` falls
command acknowledge                               fb to ref   two-flop synchroniser, toggle
presets (fine code and integrator)                ref to fb   static while read: changed only while the
                                                              loop is held or before the open mode starts
``div_rst``                                       ref to fb   asynchronous reset, released while fb is
                                                              stopped
snapshot toggle                                   ref to fb   two-flop synchroniser
snapshot acknowledge                              fb to ref   two-flop synchroniser, toggle
snapshot (fine, integrator, gains, fit)           fb to ref   static from the acknowledge until the next
                                                              toggle
fb edge count                                     fb to ref   Gray count, two-flop synchroniser
lock, loss, wake done, fit done and fit failed    fb to ref   two-flop synchronisers on quasi-static
                                                              levels, read two cycles after a command's
                                                              acknowledge or after fit done
================================================  ==========  ============================================

Every level that crosses comes straight from a flop. A command clears the fb side's lock state at
the same fb edge as its acknowledge, so waiting two reference cycles after the acknowledge covers
the case where the two synchronisers resolve a cycle apart.

Tests
-----

The tests run in Icarus with plain SystemVerilog testbenches in ``tests/cases/``.

==================================  =====================================================================
file                                what it checks
==================================  =====================================================================
``tests/test_rtl.py``               decode, filter, latency, gears, clamps, lock, presets, co-simulation
``tests/test_logic_loop_core.py``   wraps both ways, saturation at ±7, first sample, clears, slip drops
                                    lock, weights, gears and random stimulus against the equations above
``tests/test_logic_gain_norm.py``   known slopes give the expected kp and ki, at least 32 pairs, a
                                    saturated sample, gains out of range and a long leg fail
``tests/test_logic_sequencer.py``   band search at six targets (every bit above and below 128), gains
                                    from the fit, defaults kept on failure, standby and wake edge order
                                    and retained codes
``tests/test_logic_regs.py``        reset values, every read-write field, read-only fields, recalibrate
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
The wrapper ties the core's other inputs: no hold, load or clears, weight 4, and the 16-bit
integrator preset shifted up by 6 bits. Its trace prints the integrator in 1/64 LSB and the
sample as the total error, TDC error plus whole cycles.
The outputs are complemented because each one passes through a ``dac_bridge`` and a kit inverter
(``INVx1_ASAP7_75t_R``) before it reaches a block pin. The wrapper is for testbenches only and is
never synthesised.

The register fields come from an include file, ``loop_core_settings.svh``, that
``bench/cosim/build.py`` writes into the run folder before it compiles. Call
``build(folder, settings, simulator="icarus")`` with any of ``kp``, ``ki``, ``gear``,
``lock_count``, ``preset_fine``, ``preset_integrator`` and ``trace`` (defaults 67, 61, 0, 64, 512,
32768 and 0). It returns the Icarus program (``.vvp``), or with ``simulator="verilator"`` the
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
co-simulation       ``python3 bench/cosim/build.py $(RUN)/build [icarus|verilator] [kp=67 ...]``
smoke and overhead  ``python3 bench/cosim/smoke.py $(RUN) --verilator``
==================  ====================================================================================
