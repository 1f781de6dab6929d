Divider and clock buffer
========================

``div16`` (``analog/div16.sp``) divides the DCO's ck by 16 into fb, and ``clkbuf``
(``analog/clkbuf.sp``) carries ck to the link clock driver. Both hang on the ring's output
stage, so their ck inputs are kept small.

======  =========  ==================================================================
block   port       function
======  =========  ==================================================================
div16   ck         full-swing clock from the ring's output stage
div16   rst        high holds every stage at its preset, asynchronously
div16   fb         ck / 16, full swing, to the TDC's fb buffer and the logic clock
clkbuf  in         ck
clkbuf  out        ck, non-inverting, into the 20 fF input of the link clock driver
======  =========  ==================================================================

Divider
-------

Stage 1 is a TSPC toggle flop on ck. Stages 2 to 4 are TSPC toggle flops in ripple, clocked by
``c1`` (an inverter on stage 1's output, which keeps three clock inputs off the fast node), then
by ``q2`` and ``q3``. The ripple output ``q4`` settles three stage delays after ``c1``, which is
more than a ck period at the top frequencies, so it is retimed twice: flop G samples ``q4`` on the
next ``c1`` edge (two ck periods of settling), and flop F samples G on the next ck edge. fb is F
through two inverters. Its delay from the ck edge is one flop and the buffer at every frequency,
instead of four stages in ripple (which measured 78 ps at ff_cold and about 150 ps at ss_hot in
the first cut, more than a ck period).

fb passes six inverters, tapered from 2 to 6 fins, before that buffer. They add about 22 ps at
tt to fb's delay from ck and centre the restart error in its window (see Release). Their nodes
carry mostly gate and drain charge, so a doubled wire load moves the delay little.

G and F are C2MOS flops on complementary clocks (``c1`` with ``q1``, and ck with a local
inverter). A TSPC flop that holds a high output across a clock edge dips while its second stage
discharges, and G and F hold their value for 4 and 8 cycles, so they must not be TSPC. The toggle
stages never hold a high output across an edge.

Preset and first edge
---------------------

rst high presets ``q1 = 1`` (so ``c1 = 0``), ``q2 = 0``, ``q3 = 1``, ``q4 = 1``, ``g = 1`` and
``f = 1``. fb is therefore high during preset and makes no edge at release. Counted from the first
rising ck edge after release, ``c1`` rises on odd edges, ``q4`` rises after edge 13 and falls after
edge 5, G passes these on at edges 15 and 7, and F at edges 16 and 8. fb falls on the 8th rising
ck edge and rises on the 16th, then every 16. The preset devices never fight a driven node:

* Where the clock may sit at either level (stage 1, stage 4 whose clock ``q3`` is preset high,
  and F), a pull-down on the second-stage node acts only while the clock is high, and a pull-up
  on the output acts while the clock is low and the output stage is off.
* Where the clock is held low by the preset (stages 2 and 3, and G), the output stage is off and
  one device holds the output.

Note that entering preset forces fb high, so one extra rising fb edge can appear when rst rises
while fb is low. The TDC input is gated in standby, and the logic must not count that edge.

Release
-------

rst reaches the stages through two inverters, with no retiming on ck. It is released while
the ring is stopped and ck is static low: the wake sequence drops rst at the falling reference
edge before the wake edge, and en starts the ring at the wake edge half a reference period
later. Every stage therefore leaves preset between ck edges, and rising edge 1 above is the
ring's first rising edge after wake.

======================  ====================================================================
signal                  source and timing
======================  ====================================================================
rst                     kit flop (DFFHQNx1) on the inverted reference, which samples the
                        awake request, so rst falls at the falling reference edge
en                      kit flop (DFFHQNx1) on the reference, which samples rst, so en rises
                        at the next rising edge (the wake edge)
======================  ====================================================================

Between release and the ring's first edge, up to about 1.9 ns at 300 MHz, the preset levels sit
on dynamic nodes (``q1``, ``q2``, ``q3``, ``g``, ``f`` and stage 4's second-stage node), so they
must hold for half a reference period and the wake delay. Entering standby is the reverse
order: rst rises at a falling reference edge while the ring still runs, which the presets allow
at either clock level, and en stops the ring at the next rising edge.

The first fb edge comes on the ring's 16th rising edge after wake. The ring's first edge takes
about a third of a period after en reaches it, so the 16th edge lands about two thirds of a ck
period before the reference edge that follows the wake edge. The en flop, the en buffers, the
ring's start and fb's delay from ck fill most of that gap. The remainder is the restart error,
which must stay within 80 ps at every corner and at both reference ends. The ``cycles`` bench
measures it. Without the delay inverters the first fb edge came 74 ps early at ff_cold with
a 300 MHz reference and 21 ps late at ss_hot with 400 MHz, so they move the whole range later by
about 17 to 34 ps over the corners.

=========  ==================  ==================
corner     300 MHz (ps)        400 MHz (ps)
=========  ==================  ==================
tt         -20.8               +8.1
ss_hot     +16.3               +55.0
ff_cold    -56.3               -18.5
=========  ==================  ==================

These restart errors come from ``signoff sim signoff/nenuphar.toml cycles --corner CORNER``
(schematic, every block as transistors, unshifted reference).

Clock buffer
------------

clkbuf is four inverters of 2, 6, 18 and 54 fins, a taper of 3, from an input of about 0.2 fF to
the 20 fF load.

Testbench
---------

``bench/div16.py`` runs at the corner that signoff sets. ck comes from a pulse through an
INVx2 pair and 2 fF of route, which gives 10 to 15 ps edges at tt. rst comes from a kit inverter
and falls once, 300 ps into the run. ck stays low for 2.2 ns after that, longer than the half
reference period and wake delay at 300 MHz, and then runs. fb carries 2 fF, and clkbuf drives
20 fF from the same ck. The bench runs at 4, 6.4, 8, 10, 12, 14, 16 and 20 GHz, two runs at a
time, and finds fb's edges in the written waveforms. fb's delay at 4 GHz, far below a period
there, picks the ck edge behind each fb edge at the higher frequencies.

=======================  ==================================================================
figure                   meaning
=======================  ==================================================================
div_fmax_ok_ghz          highest frequency, with every lower one, at which each fb period
                         is 16 ck periods with full-swing ck and fb
release_fmax_ghz         the same, also with the first fb fall on ck edge 8 and rise on
                         edge 16 after ck starts
first_edge_ck_count      ck rising edges from the first after release to fb's first rise,
                         at 6.4 GHz (must be 16)
fb_delay_ps              ck edge 16 to fb's first rise at 50%, at 6.4 GHz
hold_ns                  time for which ck stays low after release
hold_margin_mv           least distance from vdd/2 of the floating preset nodes while ck
                         is low, over every run (negative when a node has flipped)
div_power_uw             div16's supply power at 6.4 GHz
clkbuf_delay_ps          worse of rising and falling delay, in to out at 50%, at 6.4 GHz
clkbuf_slew_ps           worse of 20 to 80% rise and fall of out at 20 fF, at 6.4 GHz
clkbuf_power_uw          clkbuf's supply power at 6.4 GHz
div_transistors          transistors in div16, counted from the netlist
clkbuf_transistors       transistors in clkbuf
cpu_minutes              CPU time of the bench and its ngspice runs
=======================  ==================================================================

A run that stops early, a missing measure, a ck that is not periodic, a release that does not
fall exactly once, or a fb delay above half a period at 4 GHz makes the bench exit non-zero.

Every deck that contains div16 needs ``.option rshunt=1e10`` at ff_cold (see below).

Results
-------

These figures come from ``signoff sim signoff/nenuphar.toml div16 --corner CORNER`` (schematic).

=======================  =======  =======  =======
figure                   tt       ss_hot   ff_cold
=======================  =======  =======  =======
div_fmax_ok_ghz          20       20       20
release_fmax_ghz         20       14       20
first_edge_ck_count      16       16       16
fb_delay_ps              55.6     79.0     40.0
hold_margin_mv           349.5    330.8    367.5
div_power_uw             7.9      6.9      9.3
clkbuf_delay_ps          31.7     43.8     23.5
clkbuf_slew_ps           8.0      12.2     5.4
clkbuf_power_uw          103      90       120
cpu_minutes              3.0      4.6      5.0
=======================  =======  =======  =======

div16 has 81 transistors and clkbuf 8. 20 GHz is the highest frequency tested, so the divider's
own limit is above it at every corner. The preset nodes lose at most 2 mV in the 2.2 ns hold at
ss_hot. At 16 GHz and above at ss_hot the first fb rise is counted a ck edge or two late while
the periods stay 16. fb's delay grows with frequency there until it passes half a period, so the
4 GHz delay no longer picks the right ck edge. The ring reaches about 10.2 GHz at that corner.
div16's ck input is 16 fins (stage 1, F and the ck inverter), about 0.9 fF, and clkbuf's is 4
fins, about 0.2 fF.

A corner takes 3 to 5 CPU-minutes, about 2 minutes of wall time with two runs at a time.
