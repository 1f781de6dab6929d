Loop decode and filter
======================

The loop logic that acts during a loop run is ``loop_core`` (``rtl/loop_core.sv``). It contains
the thermometer decode ``tdc_decode`` and the proportional-integral filter ``loop_filter``, both
clocked by the rising edge of fb. Decode and filter share one register stage. The TDC presents
``q`` after the falling edge of fb, and the decode is combinational into the filter, so the fine
code register that is updated at rising edge k uses the code retimed after falling edge k-1. The
loop latency is exactly one reference cycle.

Every register is reset asynchronously by ``rst`` (active high), because fb is stopped while the
divider is held in reset. The RTL has no initial blocks.

Decode
------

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

Filter
------

At each rising edge of fb, with ``e`` the decoded error and ``g`` the gear factor:

.. code-block:: text

   integrator = clamp(integrator + g*ki*e/4096, 0, 1024 - 1/4096)
   fine       = clamp(floor(integrator + g*kp*e/64 + 1/2), 0, 1023)

The integrator holds 10 integer and 12 fractional bits. Its own clamp is the anti-windup, so after
a long excursion it leaves the rail at once instead of unwinding.

=====================  =====  ===========================================================
port                   width  meaning
=====================  =====  ===========================================================
``kp``                 8      proportional gain, 1/64 LSB per half step (0 to 3.98)
``ki``                 8      integral gain, 1/4096 LSB per half step per cycle (0 to 0.062)
``gear``               2      0 normal (1x), 1 acquisition (2x), 2 and 3 wake (4x)
``hold``               1      freezes the integrator, the fine code and the lock counters
``load``               1      loads the presets at the next rising edge of fb
``preset_fine``        10     fine code loaded by ``load`` and shown while ``rst`` is asserted
``preset_integrator``  16     integrator loaded likewise, 1/64 LSB (10 integer bits)
``lock_count``         8      quiet cycles needed for lock (64 in the register, 16 in the loop bench)
``fine``               10     fine code to the DAC
``integrator``         16     integrator readback, 1/64 LSB
``locked``             1      lock flag
``sample_error``       5      last error used, registered (``loop_core`` only)
``sample_saturated``   1      last saturated flag, registered (``loop_core`` only)
=====================  =====  ===========================================================

The design gains are about 1.05 LSB per half step and 0.015 LSB per half step per cycle. They are
``kp = 67`` (1.047, 0.3% low, steps of 1.5%) and ``ki = 61`` (0.0149, 0.7% low, steps of 1.6%).
The fields leave room for gain normalisation to raise them about 3.8 times (``kp``) and 4.2 times
(``ki``) before the wake gear shifts them again.

While ``rst`` is asserted, ``fine`` shows ``preset_fine`` without any clock edge, and the first
rising edge of fb after release starts from ``preset_fine`` and ``preset_integrator``. This is done
with a pending flag and a multiplexer instead of an asynchronous load, so every flop has a
constant reset value. ``load`` takes priority over ``hold``.

Lock
----

A cycle is quiet when the code is unsaturated and the error is within ±3 half steps (6 to 9 ones).
``locked`` is asserted at the edge of the ``lock_count``-th quiet cycle in a row (0 acts as 1) and
is dropped at the edge of the 16th saturated cycle in a row. Other cycles reset the quiet count
but do not drop lock. Lock is unchanged by ``load``.

Co-simulation in ngspice
------------------------

``bench/cosim/loop_core_cosim.sv`` wraps ``loop_core`` for ngspice's ``d_cosim`` model with one
input vector ``din = {fb, rst, q[15:0]}`` and one output vector ``drive_n = ~{locked, fine[9:0]}``.
The outputs are complemented because each one passes through a ``dac_bridge`` and a kit inverter
(``INVx1_ASAP7_75t_R``) before it reaches a block pin. The wrapper is for testbenches only and is
never synthesised.

The register fields come from an include file, ``loop_core_settings.svh``, that
``nenuphar.cosim`` writes into the run folder before it compiles every file in ``rtl/``, in
name order, with the wrapper as the top. Call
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
lint                ``verilator --lint-only -Wall rtl/*.sv``
RTL tests           ``python3 -m pytest -q tests/test_decode.py tests/test_rtl.py``
co-simulation       ``python3 -m nenuphar.cosim $(RUN)/build [icarus|verilator] [kp=67 ...]``
smoke and overhead  ``python3 bench/cosim/smoke.py $(RUN) --verilator``
==================  ====================================================================================
