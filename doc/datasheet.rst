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

Jitter
------

The integrated jitter is an estimate. The ring's impulse sensitivity function comes from 20
small charge kicks into one stage node in a single transient, and its device noise from
``.noise`` at 16 bias points across the cycle, flicker included. The DAC's noise current comes
from ``.noise`` of ``dco_dac`` into a held ``vring``. The model's linearised loop, at the gains
that gain normalisation settles on, shapes each source, and the phase noise is integrated from
100 kHz to 100 MHz. The figures below are from the model bench in the clean-clone CI run of commit
64372b8, at the worst reference (300 MHz at every corner), on the nominal DAC weights. The last
total is the worst over twenty mismatch seeds of the DAC, on which the fine-code quantisation and
the tracking dither take the largest code step among the codes that the loop visits in lock.

=============================  ======  ======  =======  ===============
rms jitter (ps, estimate)      tt      ss_hot  ff_cold  plan's budget
=============================  ======  ======  =======  ===============
ring stages                    1.40    1.53    1.25     1.5
DAC bias                       1.04    1.05    0.94     1
TDC quantisation               0.48    0.65    0.38     1
TDC path                       0.75    0.80    0.72
gain tracking dither           0.42    0.30    0.50     0.6
fine-code quantisation         0.11    0.07    0.13     0.3
divider                        0.44    0.47    0.43     0.4 with buffer
output buffer                  0.24    0.26    0.22
total, nominal DAC             2.06    2.21    1.90     2.5
total, worst of twenty seeds   2.07    2.21    2.00     5 (stretch 4)
rms error at the TDC input     4.72    5.02    4.46
reference jitter (stated)      2.0     2.0     2.0
=============================  ======  ======  =======  ===============

The tracking's dither is ±1 LSB applied at one fb edge in eight, so its share is about a third
of the share that the dither at every edge gave (1.20, 0.84 and 1.40 ps in the run of e3ce1da),
and its worst over the seeds is 0.79 ps at ff_cold (``doc/design_notes.rst``, In-lock gain
tracking).

The DAC bias share fell from 1.61, 1.40 and 1.89 ps (clean-clone CI run of commit 7dbc8cc) with
60 mV of source degeneration on the bias branch, and stays a little above the plan's 1 ps at tt
and ss_hot (see ``doc/design_notes.rst``, DAC bias noise). With the 320 nm unit the worst seed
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

Closed loop at 300 MHz
----------------------

CI closes the loop at 400 MHz. The settling run at the 300 MHz end, where the ring runs in
another band and the restart error at ff_cold is largest, is run outside CI by ``make
loop-corners``. Each run below is ``LOOP_REFERENCE_MHZ=300 signoff sim signoff/nenuphar.toml
loop --corner CORNER`` at commit 4c2682c (schematic). The tt run has every analog block as
transistors, and ss_hot and ff_cold use the fitted oscillator and divider around the transistor
TDC, as CI does at 400 MHz.

==========================================  ===============  ======  =======  ======
figure                                      tt               ss_hot  ff_cold  limit
==========================================  ===============  ======  =======  ======
settling run                                all transistors  fitted  fitted
locked and held                             after 17 cycles  21      19       locked
static phase offset at the TDC (ps)         0.99             5.16    4.07     15
model against loop after the step (%)       3.79             7.36    5.68     20
CPU minutes of the bench                    44.8             29.6    40.1
==========================================  ===============  ======  =======  ======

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

One row fails with doubled loads. Cold lock at ss_hot takes 10.06 us against 10 us, where it
takes 9.94 us with normal loads. The model's cold starts at ss_hot then run on the block
figures of the doubled-load runs, among them the 12.03 ps TDC step. The relock error at
ss_hot grows to 20.3 ps, inside the 25 ps row. You should expect an extracted layout to need
the cold lock margin back (``wire_loads_doubled`` in ``signoff/pending``).

.. include:: wire_loads.rst

Crossings
---------

The corners pair slow process with heat and fast process with cold. The specification's
ranges also allow the crossings below, at which each block's shortest bench runs once
(``make crossings``). Every run was made at commit e3ce1da. The TDC holds no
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
