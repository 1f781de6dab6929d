==========================
nenuphar-clock datasheet
==========================

nenuphar-clock is an all-digital PLL for the forwarded clock of a die-to-die link. You give it
a 300 to 400 MHz reference and it gives you 16 times that frequency, 4.8 to 6.4 GHz, with a
5 MHz loop. It is designed on the ASAP7 predictive FinFET models for 0.7 V ±5% and -40 to
125 °C. No analog block is drawn, so every circuit figure on this page comes from the
schematic, and the layout is estimated by doubling every wire load.

Between bursts you put the PLL into standby. The ring stops, the band, fine and integrator
codes are kept, and on wake the ring and the divider restart aligned to a reference edge, so
the loop starts next to lock and relocks within a fraction of a microsecond.

Frequency plan
--------------

=========================  ==========================================================
quantity                   value
=========================  ==========================================================
reference                  300 to 400 MHz, 50% duty
division                   16, fixed
output                     4.8 to 6.4 GHz
loop bandwidth             5 MHz nominal, 3.75 to 6.25 MHz over references and corners
loop filter clock          fb, the divided clock
control clock              ref, which keeps running in standby
coarse tuning              6-bit switched-capacitor band, chosen by band search
fine tuning                10-bit current DAC with a first-order sigma-delta residue
=========================  ==========================================================

The whole range is covered on fast silicon at 125 °C too, where the slowest code is fastest:
it runs at 4.5026 GHz at 0.7 V and 4.7354 GHz at 0.735 V (schematic, ``dco`` bench by
``signoff sim`` with the ``dco_bottom_fast_hot`` row's settings), so every reference from
300 MHz up can be locked there.

Integration
-----------

The PLL is two parts that you place side by side and connect as below: the analog core
``pll_analog`` (``analog/pll_analog.sp``, the ring, the DAC, the divider, the TDC and the output
buffer) and the logic ``pll_logic`` (``rtl/pll_logic.sv``, synthesised in the kit's super-low
threshold standard cells). Both run from one 0.7 V supply.

Your pins
~~~~~~~~~

=============  =====  =====  ====================================================================
pin            dir    width  use
=============  =====  =====  ====================================================================
``vdd``        in     1      0.7 V ±5%, analog core and logic
``vss``        in     1      ground
``ref``        in     1      reference clock, 300 to 400 MHz, 50% duty, to ``ref`` of the core and
                             ``ref_clock`` of the logic; it must keep running in standby
``reset``      in     1      asynchronous power-on reset of the logic, active high, held for at
                             least 5 µs after vdd has reached its level
``addr``       in     5      register address
``wdata``      in     16     register write data
``we``         in     1      write enable, sampled on the rising reference edge
``rdata``      out    16     read data, combinational from the registers
``locked``     out    1      lock flag, high in LOCK once the loop has been quiet for the lock
                             count (``LOCK[7:0]``), low in standby, and after a wake until that
                             count has passed again
``cal_error``  out    1      the last gain normalisation failed and the default gains are in use
``out``        out    1      forwarded clock, 4.8 to 6.4 GHz, into the link clock driver's input
                             (20 fF of gate and wire)
=============  =====  =====  ====================================================================

Connections between the two parts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==================  ===================  ==============================================================
core pin            logic port           meaning
==================  ===================  ==============================================================
``band0..band5``    ``band[5:0]``        coarse band, higher is slower, set by band search
``fine0..fine9``    ``fine[9:0]``        fine code of the DAC, updated on fb's rising edge
``en``              ``en``               ring, DAC and TDC enable, low in standby
``rst``             ``div_rst``          divider reset, released while the ring is stopped
``q0..q15``         ``q[15:0]``          TDC thermometer, retimed on fb's falling edge
``fb``              ``fb``               divided clock, ck / 16
==================  ===================  ==============================================================

The logic's flow constrains these ports with the delays and loads of the core's own inputs and
outputs (``doc/blocks/flow.rst``). Keep the wires between the two parts short, because the fine
code and ``q`` are timed within one fb cycle and half of one. The routed logic meets setup and
hold at the kit's slow and fast corners with a 5% derate, against clocks 12% faster than
400 MHz, with its ``q`` input 60 ps after fb falls.

Registers
---------

Writes take effect on the rising reference edge and reads are combinational. Fields that are not
listed read 0, and writes to read-only addresses are ignored. A configuration write in ACQUIRE or
LOCK applies within a few cycles with no other effect on the loop. The fields are described in
full in ``doc/blocks/logic.rst``.

=====  ================  ======  =========================================================================
addr   name              access  fields (reset value)
=====  ================  ======  =========================================================================
0      ``CTRL``          rw      [0] standby request (0), [1] recalibrate, cleared when taken (0)
1      ``STATUS``        ro      [0] locked, [1] cal_error, [2] cal_done, [3] timed out, [6:4] state,
                                 [7] in standby
2      ``ALPHA``         rw      proportional target, 2^-16 (3703)
3      ``BETA``          rw      integral target, 2^-22 (3347)
4      ``GAINS``         rw      [7:0] default kp (27), [15:8] default ki (33)
5      ``GAINS_NOW``     ro      [7:0] kp in use, [15:8] ki in use
6      ``LOCK``          rw      [7:0] lock count (64), [15:8] normalisation pairs (64)
7      ``WAKE``          rw      [7:0] updates at four times the gains after a wake (128),
                                 [15:8] updates at twice the gains (96)
8      ``KICK``          rw      proportional step of a ±1 code, 1/4096 LSB (2048)
9      ``BAND``          ro      [5:0] band
10     ``FINE``          ro      [9:0] fine code
11     ``INTEGRATOR``    ro      integrator bits 21 to 6
12     ``SLOPE_SUM``     ro      signed sum of code steps in the last fit
13     ``SLOPE_PAIRS``   ro      [8:0] pairs in the last fit
14     ``WEIGHT_NOW``    ro      [6:0] weight of the ±1 codes from normalisation, 1/64
15     ``TRACK``         rw      [0] gain tracking (1), [1] measured start (1), [5:4] dither in LSB (1),
                                 [7:6] dither at one edge in 2^R (3), [12:8] shift (22)
16     ``TRACK_RANGE``   rw      [6:0] least tracked weight (8), [14:8] greatest tracked weight (127)
17     ``TRACK_WEIGHT``  ro      [6:0] weight of the ±1 codes in use, 1/64
18     ``TIMEOUT``       rw      timeout of a wait on the loop, in 16 reference cycles (256)
19     ``TIMEOUTS``      ro      [7:0] timeouts since reset, [10:8] state of the last one
20-31  reserved          ro      0
=====  ================  ======  =========================================================================

The states in ``STATUS[6:4]`` are 0 RESET, 1 SEARCH, 2 ACQUIRE, 3 NORMALISE, 4 LOCK, 5 STANDBY
and 6 WAKE.

Setting up for your reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop's bandwidth is set by the targets ``ALPHA`` and ``BETA``, which gain normalisation
divides by the measured gain of the DCO and TDC. They depend on the reference frequency. Write
them during band search, within 816 reference cycles of the release of ``reset``, so that the
normalisation that follows uses them, or write them later and set ``CTRL[1]`` to recalibrate.
For a 5 MHz loop:

.. code-block:: text

   alpha = 0.72 * 2 * pi * 5 MHz / f_ref       ALPHA = round(alpha * 2^16)
   beta  = alpha^2 / 4                          BETA  = round(beta * 2^22)

==============  =========  ========
reference       ``ALPHA``  ``BETA``
==============  =========  ========
300 MHz         4941       5961
350 MHz         4235       4380
400 MHz         3706       3353
==============  =========  ========

Every other register can stay at its reset value. The reset values of ``ALPHA`` and ``BETA``
(3703 and 3347) suit a 400 MHz reference.

Start-up
--------

Hold ``reset`` for at least 5 µs after vdd has reached its level, so that the DAC's power-on
path has set the ring's bias before band search (see *Digitally controlled oscillator*, section
DAC, for its start-up). After ``reset`` the logic runs the whole calibration by itself, and you
only wait for ``locked``:

#. The divider is held for three reference cycles, then released at a falling reference edge,
   and the ring starts at band 32 and fine code 512.
#. Band search picks the 6-bit band from bit 5 down, with 8 cycles to settle and 128 cycles of
   fb edge count for each bit, 816 reference cycles in all (2.7 µs at 300 MHz).
#. The loop closes in ACQUIRE at four times the default gains of ``GAINS``. The cycle counter
   pulls the frequency in, and the TDC takes over near lock. A later return to ACQUIRE, after a
   loss of lock, runs at twice the gains in use.
#. Once the loop has been quiet for the lock count, NORMALISE walks the fine code in a triangle
   inside the TDC's range, fits the TDC's response to the code and sets kp and ki from
   ``ALPHA`` and ``BETA``. A fit that fails sets ``cal_error`` and keeps the default gains.
#. LOCK follows at the normalised gains, and ``locked`` rises after the lock count of quiet
   cycles. Gain tracking then measures the TDC's small-signal gain in lock, about 450 fb
   edges, and trims it from there for as long as the loop stays in LOCK.

The whole start takes at most 10 µs from the release of ``reset`` (``cold_lock`` in the
performance table below). Each wait on the loop has a timeout (``TIMEOUT``), after which the
sequence starts again as after reset and ``STATUS[3]`` is set. A slip of a whole cycle or 16
saturated cycles in a row in LOCK send the loop back to ACQUIRE with its gains kept, and
``locked`` falls until it is quiet again.

Standby and wake
----------------

Between bursts you set ``CTRL[0]``. The loop holds, and the change of mode clears the lock
detector's count, so ``locked`` falls. The logic takes the fine code and integrator as presets,
``en`` falls at a rising reference edge and the divider is reset at the next falling edge. The
ring stops with ck low, the band, fine and integrator codes are kept, and only the reference
side of the logic keeps clocking. Standby has no timeout and lasts at least three reference
cycles.

When you clear ``CTRL[0]``, the divider is released at a falling reference edge while the ring
is still stopped, and ``en`` rises at the next rising edge, the wake edge. The ring starts on
the current that it stopped with, and the divider counts from the ring's first edge, so the
first fb edge lands within 80 ps of its reference edge (``restart_error``). The loop runs at
four times its gains for ``WAKE[7:0]`` updates and twice for ``WAKE[15:8]``, then at its normal
gains. The first fb edge changes the mode to WAKE, which clears the lock count as well, and
``locked`` rises again once the loop has been quiet for the lock count. With a 0.3% frequency
error after standby, the phase error stays under 25 ps from at most 0.26 µs after the wake
(``relock_time``).

=========================================  ==========================================
event                                      codes and flags
=========================================  ==========================================
``CTRL[0]`` set in LOCK                    loop held, ``locked`` falls
two snapshots later                        fine code and integrator taken as presets
next rising reference edge                 ``en`` falls, ring stops
next falling reference edge                divider reset
``CTRL[0]`` cleared                        divider released at a falling edge
next rising reference edge                 ``en`` rises (wake edge), ring restarts
first fb edge                              codes kept, residue cleared
wake schedule                              4x, then 2x, then normal gains
lock count of quiet cycles after the wake  ``locked`` rises
=========================================  ==========================================

A set ``CTRL[0]`` outside LOCK is taken once the loop reaches LOCK.

Performance
-----------

The table gives each row of the specification and of the project's configuration at every
corner: tt (0.7 V, 25 °C), ss_hot (0.665 V, 125 °C, passives +15%) and ff_cold (0.735 V,
-40 °C, passives -15%). The row's description says whether its figure comes from the model,
the schematic or the logic. A figure from the model is the z-domain loop run on the block
figures that the same bench measured on the schematic at that corner.

.. include:: performance.rst

Power and area
--------------

Power is measured at tt by the ``power`` bench (``make power``, ``doc/blocks/power.rst``), with
each analog block on a supply source of its own, locked at 6.4 GHz from a 400 MHz reference
and in standby with the reference running. The analog figures are from the schematic on
transistors. The logic's figures are from its routed netlist (the stock flow's results, with
their parasitics) at the typical Liberty, with the switching of a gate-level run of that
netlist around the logic bench's plant, locked and in standby.

The figures below are from the power bench in the clean-clone CI run of commit e958145, with
the logic routed by the stock flow in the same run. The kit inverters that drive the code pins
draw 0.001 mW locked and 0.847 µW in standby, which the totals leave out, as the bench does.

=============================================  ===========  ==============  ==============
block                                          locked (mW)  standby (µW)    source
=============================================  ===========  ==============  ==============
``dco_dac``, with the ring's feed of 0.751 mW  0.812        133.0           schematic
``dco_ring``                                   0.011        0.016           schematic
``div16``                                      0.009        0.006           schematic
``tdc``                                        0.015        0.025           schematic
``clkbuf`` into 20 fF                          0.103        0.002           schematic
logic                                          3.039        1120.7          routed netlist
total                                          3.989        1253.7
limit                                          32           300 (stretch)
=============================================  ===========  ==============  ==============

Locked, the ring's stages draw their 1.07 mA through the DAC, so the DAC row holds most of the
analog power. The logic takes 0.72 mW in its 1141 flops, 0.78 mW in its clock trees and
1.54 mW in its gates. Its timing repair more than doubled its cells and moved it to super-low
threshold cells, which leak far more than the regular ones. Before it, on the regular cells,
the logic drew 1.423 mW locked and 0.533 mW in standby (power bench at commit 5dab9de). In standby the total misses the 0.3 mW
stretch row. The reference keeps clocking the flops of its domain and their clock tree, because
the logic has no clock gating, the logic's cells leak, and the DAC's bits run into their dump
(0.2 mA), so that their long sources are still in saturation at the wake and the ring restarts
on its stopped current.

Area is given for the logic from the stock flow's placed and routed result, and for the analog
blocks as an estimate from their netlists, because no analog block is drawn. The estimate counts
each transistor in the columns of the kit's inverter cell, the capacitors to a supply rail as
MOS gates and the band capacitors as metal fingers (``nenuphar/area.py``, ``make area``). The
DAC's 100 pF and 50 pF bias filters take most of the analog area.

==============  ============  ==========================================================
part            area (µm²)    source
==============  ============  ==========================================================
``dco_dac``     11,455        estimate, 10,235 of it in the bias filters as MOS gates
``dco_ring``    161           estimate, 128 of it in the band capacitors as fingers
``div16``       2             estimate
``tdc``         9             estimate
``clkbuf``      1             estimate
analog, sum     11,627        estimate, without routing between the blocks
logic           3,479         stock flow, 30,964 cells placed at 42% utilisation
==============  ============  ==========================================================

The analog estimate is from ``doc/analog_area.rst`` at commit e441a79, and the logic's cell area
from the flow in the clean-clone CI run of commit e958145, with its 1179 tap and 1143 tie cells.
The logic's core, at its 42% utilisation, is 8,260 µm².

Jitter
------

The integrated jitter is an estimate. The ring's impulse sensitivity function comes from 20
small charge kicks into one stage node in a single transient, and its device noise from
``.noise`` at 16 bias points across the cycle, flicker included. The DAC's noise current comes
from ``.noise`` of ``dco_dac`` into a held ``vring``. The model's linearised loop, at the gains
that gain normalisation settles on, shapes each source, and the phase noise is integrated from
100 kHz to 100 MHz. The figures below are from the model bench in the clean-clone CI run of commit
e441a79, at the worst reference (300 MHz at tt and ss_hot, 400 MHz at ff_cold), on the nominal
DAC weights. The last
total is the worst over twenty mismatch seeds of the DAC, on which the fine-code quantisation and
the tracking dither take the largest code step among the codes that the loop visits in lock.

=============================  ======  ======  =======  ===============
rms jitter (ps, estimate)      tt      ss_hot  ff_cold  plan's budget
=============================  ======  ======  =======  ===============
ring stages                    1.55    1.65    1.50     1.5
DAC bias                       1.07    1.11    0.99     1
TDC quantisation               0.48    0.66    0.31     1
TDC path                       0.83    0.88    0.64
gain tracking dither           0.44    0.33    0.45     0.6
fine-code quantisation         0.11    0.08    0.08     0.3
divider                        0.49    0.52    0.38     0.4 with buffer
output buffer                  0.27    0.28    0.21
total, nominal DAC             2.23    2.37    2.03     2.5
total, worst of twenty seeds   2.26    2.38    2.06     5 (stretch 4)
rms error at the TDC input     5.13    5.38    4.80
reference jitter (stated)      2.0     2.0     2.0
=============================  ======  ======  =======  ===============

The tracking's dither is ±1 LSB applied at one fb edge in eight, so its share is about a third
of the share that the dither at every edge gave (1.20, 0.84 and 1.40 ps in the run of e3ce1da),
and its worst over the seeds is 0.79 ps at ff_cold (``doc/design_notes.rst``, In-lock gain
tracking).

The DAC bias share fell from 1.61, 1.40 and 1.89 ps (clean-clone CI run of commit 7dbc8cc) with
60 mV of source degeneration on the bias branch, and stays a little above the plan's 1 ps at tt
and ss_hot (see ``doc/design_notes.rst``, DAC bias noise). The ring and DAC shares rose by about
0.1 ps when the bias branch went from 160 to 144 copies, because the ring then runs on less
current at the same frequency (1.04, 1.05 and 0.94 ps for the DAC and 1.40, 1.53 and 1.25 ps for
the ring before, clean-clone CI run of commit 64372b8). With the 320 nm unit the worst seed
reached 3.62 ps at tt, because a lock code near a loose carry turned the tracking dither into
steps of 2.3 LSB. The 2560 nm unit holds every seed's code steps near 1 LSB.

The divider, TDC path and buffer shares are scaled from the ring's per-transition jitter by
the root of the fin ratio of their stages, which reads high because their small stages switch
faster than a ring transition. The TDC path is the chain of stages that one sample passes
through, line, replica and drivers, and it reaches the output through the loop's low-pass as
the divider does. The gain tracking's ±1 LSB dither on the fine code, at one edge in eight, reaches it through the
high-pass, as the code quantisation does. The estimate leaves out the reference's own jitter
and the supply's noise, which you must add for your system. The model's loop runs (bandwidth,
relock, cold starts) carry a reference of 2 ps rms per edge, stated above, so the relock row
holds for a reference of that jitter.

The loop sees more noise at the TDC input than at the output: the ring and DAC noise through
the high-pass up to half the reference rate, and the divider and TDC path's jitter unfiltered,
about 5 ps rms. Near lock the TDC's ±1 codes act as a relay whose gain falls as that error
grows, so the logic holds the in-lock loop gain by correlating its dither with the decoded
error (``doc/blocks/logic.rst``, gain tracking). The model's bandwidth runs take that error as
their reference jitter. ``doc/phase_noise.png`` shows the phase noise by source at ff_cold on
the nominal DAC weights, from the model bench of the clean-clone CI run of commit 64372b8.

=========================================  ======  ======  =======  ======
ring phase noise at 1 MHz (dBc/Hz, est.)   tt      ss_hot  ff_cold  plan
=========================================  ======  ======  =======  ======
from 6.4 GHz                               -84.86  -84.31  -85.62   -85
from 4.8 GHz                               -87.58  -86.90  -88.19   -87
=========================================  ======  ======  =======  ======

These are from the same run. The ring misses the plan's phase-noise budget by up to 0.7 dB at
tt and ss_hot. The total
jitter still meets its row with a wide margin, because the loop suppresses the ring's noise
inside its bandwidth.

Loop on transistors at the extreme corners
------------------------------------------

CI settles the whole loop on transistors at tt, and at ss_hot and ff_cold around the fitted
behavioural oscillator and divider with the transistor TDC and the co-simulated logic. ``make
loop-corners`` runs the same settling run with every block as transistors at ss_hot and ff_cold,
at 400 MHz, outside CI. The table sets its figures beside the fitted runs of the clean-clone CI
run of commit a87227b (same circuits and logic). Every figure is from the schematic.

==========================================  ===============  ===============  ===============  ===============  ======
figure                                      ss_hot, fitted   ss_hot, all      ff_cold, fitted  ff_cold, all     limit
                                            (CI)             transistors      (CI)             transistors
==========================================  ===============  ===============  ===============  ===============  ======
locked and held                             after 23 cycles  after 23 cycles  after 24 cycles  stopped, see     locked
first error after the wake and step (ps)    +92.8            +92.9            -64.5
static phase offset at the TDC (ps)         4.76             0.54             1.79                              15
model against loop over the window (%)      12.17            7.53             3.30                              20
CPU minutes of the bench                    11.2             19.3             12.0
==========================================  ===============  ===============  ===============  ===============  ======

The all-transistor runs are ``LOOP_MODE=transistors signoff sim signoff/nenuphar.toml loop
--corner CORNER`` at commits 1611dbf (ss_hot) and c6b2363 (ff_cold). At ss_hot the loop on
transistors locks in the same cycle as the fitted one, and its offset and the model's agreement
are closer than the fitted run's, so the fitted oscillator and divider are the harder case there.
These runs, and the CI run of a87227b, co-simulate the logic's RTL from before its timing
repair, which gives the same codes at every edge as the present RTL (see the design notes,
logic timing).

At ff_cold the all-transistor settling run stops on a collapsed time step before the settling
rule is met, in every form tried: 32.8 ns after the wake with KLU under trap and under gear,
72.8 ns after it on ngspice's default sparse solver under trap (commit b9394c0), and 142.8 ns
after it, in cycle 57, with gear on the default solver. In that last run the co-simulated
logic showed lock in every cycle from 48, the first that the settling rule reads, to 56, with
the fine code between 511 and 516, so the loop on transistors had locked at ff_cold, but no
offset or model agreement is measured (``closed_loop_convergence`` in ``signoff/pending``).
ff_cold's transistor evidence is then the ``cycles`` bench, whose ten cycles after an aligned
restart run with every block as transistors at every corner.

Estimated layout
----------------

No analog block is drawn, so each block's layout is estimated by its schematic with every
wire load doubled, from 0.15 fF to 0.3 fF on each local net (``make wires``). The table below
puts each transistor bench's figures at both loads side by side. Every run in it is of commit
e3ce1da: the 0.15 fF column is the clean-clone CI run of that commit, and each 0.3 fF run is
``signoff sim`` of one bench at one corner, named with its command at the end of the table.

Two blocks were changed for the doubled loads:

* The TDC's line stages grew from 2 to 5 fins, with the replica, the first drivers, the dummy
  loads and the setup load resized with them, so that the step stays at most 12.6 ps at ss_hot
  with doubled loads. The 5-fin line has a span of about 91 ps at ff_cold, about ±45 ps of
  linear range, which the model bench measures and carries into its relock runs.
* div16's restart delay was four minimum inverters whose nodes were mostly wire, and it
  pushed the restart error at ss_hot and 400 MHz from 49.2 to 83.1 ps with doubled loads.
  Six tapered inverters give the same delay with normal loads and 71.5 ps with doubled loads
  against the project's 80 ps.

With doubled loads the highest band at ss_hot reaches 9.64 GHz, 1.51 times 6.4 GHz, so an
extracted ring may run up to 34% slower than this schematic before the top of the range is
lost. The TDC step at ss_hot grows by 18% to 12.03 ps, inside the 12.6 ps that the plan keeps
for layout. The restart error at ss_hot and 400 MHz grows to 73.9 ps against the project's
80 ps. The DAC's carry sigma, DNL and window ends move by under 1.1%. The whole typical loop on
transistors still locks and holds with doubled loads, with a static phase offset of 2.62 ps and
the model within 2.92% of its step response.

One row failed with doubled loads in the runs of e3ce1da: cold lock at ss_hot took 10.06 µs
against 10 µs, where it took 9.94 µs with normal loads. The model's cold starts at ss_hot then
run on the block figures of the doubled-load runs, among them the 12.03 ps TDC step. The relock
error at ss_hot grew to 20.3 ps, inside the 25 ps row. The cold acquisition now runs at four
times the default gains, and the model on the same doubled-load figures gives a cold lock of
6.51 µs at ss_hot, but its greatest bandwidth there becomes 6.271 MHz against 6.25 MHz (6.329
MHz with the model before the change), so one row still fails with doubled loads (model bench
with 0.3 fF at commit 3ca337c, on the block figures of e3ce1da). The table below is from the
runs of e3ce1da and does not show either. You should expect an extracted layout to need the
bandwidth margin back (``wire_loads_doubled`` in ``signoff/pending``).

.. include:: wire_loads.rst

Crossings
---------

The corners pair slow process with heat and fast process with cold. The specification's
ranges also allow the crossings below, at which each block's shortest bench runs once
(``make crossings``). Every run was made at commit 2efc32c, fast process at 125 °C and 0.735 V
included. The ``dac`` bench at slow_cold stopped on a failed operating point in one seed's deck
(``crossings`` in ``signoff/pending``). The TDC holds no
resistor or capacitor that the passives scale, so at slow_low_passives it gives exactly its
ss_hot figures.

.. include:: crossings.rst

Plots
-----

* ``doc/dco_bands.png``: tuning curves of the bands at tt (``make bands``), from the ``dco``
  bench of the clean-clone CI run of commit b5dd470.
* ``doc/lock_transient.png``: phase error and fine code of the typical loop on transistors after
  a wake, with the model's run on the same wake, from the ``loop`` bench at tt of the
  clean-clone CI run of commit 64372b8 (``make lock`` runs the same bench and draws it again).
* ``doc/phase_noise.png``: phase noise by source at ff_cold on the nominal DAC weights (``make
  phase-noise``), from the model bench run named above.

Release check
-------------

The release check below is that of commit 9cb55a9, before the ``dco_bottom_fast_hot`` row was
added and before the fixed bias branch went from 160 to 144 copies of its reference. It has not
been run again since.

``signoff run signoff/nenuphar.toml --release`` ran once, on a clean clone of commit 9cb55a9,
beside the clean-clone CI run of the same commit. It ran every bench and every fault itself
(2233 s for the rows and 1384 s for the faults). Its flow and power benches read the routed
logic that the CI run's power bench had made from the same inputs, through the shared results
folder that the two benches use (``FLOW_SHARED``), so the stock flow ran once for both runs.
Every row's figure equals the CI run's.

Its verdict is ``SIGNOFF PASS``:

================  ======================================================================
check             result
================  ======================================================================
lock              passed, 2 of 2: the committed limits equal the locked ones
spec              passed, 37 of 37 rows, each at every corner that it names
faults            passed, 5 of 5 planted faults caught by the row that each must fail
logic, liberty,   not applicable: no Liberty view is given, because the blocks are analog
arcs, reference   and mixed-signal macros judged by their own benches
rebuilt           not applicable: no committed view is rebuilt
goals             not applicable: no goal has a bound
================  ======================================================================

It lists these notes beside the verdict:

* Every analog block is simulated from its SPICE netlist with no layout extracted. The layout is
  estimated outside signoff by doubling every wire load (see Estimated layout).
* The settling run with every block as transistors is required at the typical corner only. The
  extreme corners' all-transistor runs are above.
* Stretch rows: the jitter's 4 ps stretch is met (2.2189 ps at ss_hot, the worst of the three
  corners) and standby power's 0.3 mW stretch is missed (1.261 mW at tt).
* Power is given at the typical corner only, as the specification gives it.
* The logic bench and the reset test run the RTL with no corner, and the flow's rows are timed
  at the flow's own slow and fast corners.
* The ``div16`` bench was not run, because no row uses its figures. The divider runs in every
  closed-loop deck, and ``make crossings`` runs that bench at the four crossings.
* The project's own bench commands' figures are taken as printed.

What is open is listed in ``signoff/pending``, and none of it is a row of signoff's: the flow's
time against its 10-minute aim and the stock flow's LVS, which fails as installed; the model's
greatest bandwidth at ss_hot with doubled wire loads (6.271 MHz against 6.25); the loop, model
and CI costs against their aims; the ring's phase noise at 1 MHz against the plan (-84.86 and
-84.31 dBc/Hz against -85 from 6.4 GHz); the all-transistor settling run at ff_cold, which stops
on a collapsed time step; the gain normalisation's fit error on the loop's own noise (13.3 to
14.4% against the 8% budget); the DAC bias's share of the jitter against the plan's 1 ps; the
plan's 3 mW power budget (4.07 mW locked, 3.04 mW of it the logic); the standby power stretch
row; and the window after a cold start before the gain tracking loads its
measured start weight.
