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
100 kHz to 100 MHz. The figures below are from ``signoff sim signoff/nenuphar.toml model
--corner tt,ss_hot,ff_cold`` on the final circuits, at the worst reference (300 MHz at every
corner).

=============================  ======  ======  =======  ===============
rms jitter (ps, estimate)      tt      ss_hot  ff_cold  plan's budget
=============================  ======  ======  =======  ===============
ring stages                    1.35    1.47    1.35     1.5
DAC bias                       1.56    1.40    1.91
TDC quantisation               0.66    0.90    0.48     1
fine-code quantisation         0.11    0.10    0.11     0.3
divider                        0.65    0.68    0.63     0.4 with buffer
output buffer                  0.24    0.26    0.24
total, 100 kHz to 100 MHz      2.28    2.34    2.48     5 (stretch 4)
=============================  ======  ======  =======  ===============

The divider and buffer shares are scaled from the ring's per-transition jitter by the root of
the fin ratio of their stages, which reads high because their small stages switch faster than
a ring transition. ``doc/phase_noise.png`` shows the phase noise by source at ff_cold, the
worst corner (``make phase-noise``).

=========================================  ======  ======  =======  ======
ring phase noise at 1 MHz (dBc/Hz, est.)   tt      ss_hot  ff_cold  plan
=========================================  ======  ======  =======  ======
from 6.4 GHz                               -84.89  -84.60  -85.28   -85
from 4.8 GHz                               -87.50  -86.93  -87.62   -87
=========================================  ======  ======  =======  ======

The ring misses the plan's phase-noise budget by up to 0.4 dB at tt and ss_hot. The total
jitter still meets its row with a wide margin, because the loop suppresses the ring's noise
inside its bandwidth.

Estimated layout
----------------

No analog block is drawn, so each block's layout is estimated by its schematic with every
wire load doubled, from 0.15 fF to 0.3 fF on each local net (``make wires``). The ``dco``,
``cycles`` and ``model`` benches have run both ways at the three corners. The ``dco`` runs
were made before the DAC's bias filter was added, which moves the DAC's operating-point
current by at most 0.15%. The highest band at ss_hot reaches 10.04 GHz with doubled loads,
1.57 times 6.4 GHz, so an extracted ring may run up to 36% slower than this schematic before
the top of the range is lost.

Three results fail with doubled loads. The restart error at ss_hot grows from 49.2 ps to
83.1 ps against the 80 ps of the project's ``restart_error`` row. The ``cycles`` bench at
ff_cold stops on the operating point of its code search. The ``model`` bench at ss_hot stops
in its TDC tap run, because the 2-fin line's span outruns the late sample, as in the ``tdc``
bench. At tt and ff_cold every model row still holds with doubled loads (at ff_cold the least
bandwidth falls from 4.61 to 4.18 MHz and the jitter rises from 2.48 to 2.52 ps).

The TDC's step is the row that binds. With normal loads it is 13.67 ps at ss_hot against
14 ps. A line of 5-fin stages met 12.03 ps there with doubled loads, but every closed-loop
deck at ff_cold failed its operating point with it, so the 2-fin line stays and the margin is
open. The ``tdc`` bench and the typical loop have not run with doubled loads on the final
circuits.

.. include:: wire_loads.rst

Crossings
---------

The corners pair slow process with heat and fast process with cold. The specification's
ranges also allow the crossings below, at which each block's shortest bench runs once
(``make crossings``). The ``dco`` and ``div16`` runs were made before the DAC's bias filter was
added. The TDC's crossing runs were made on the 5-fin line and are not shown.

.. include:: crossings.rst

Plots
-----

* ``doc/dco_bands.png``: tuning curves of the bands at tt (``make bands``).
* ``doc/lock_transient.png``: phase error and fine code of the typical loop on transistors after
  a wake, with the model's run on the same wake (``make lock``).
* ``doc/phase_noise.png``: phase noise by source at ff_cold (``make phase-noise``), from the
  model bench run named above.
