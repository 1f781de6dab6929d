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

rst is retimed inside the block by two TSPC flops on ck's falling edge (on ``ckn``). rst high
forces both flops' outputs at once, with ck running or stopped. After rst falls, the release
comes just after the second falling ck edge that sees rst low (the first flop gets a whole ck
period to settle a late sample), so every stage leaves preset half a ck period before rising
edge 1. Release must reach stage 1 and F within that half period. This sets the release limit
in the table below, which is far above the 6.4 GHz where a restart happens.

Because release waits for two falling ck edges, rising edge 1 comes 1.5 to 2.5 ck periods
after rst's fall, and the first fb edge comes 0.5 to 1.5 ck periods, plus fb's delay, later than
16 periods after rst's fall. Where the ring restarts at
the same reference edge as the release, the cycles bench measures this as part of the restart
delay.

Clock buffer
------------

clkbuf is four inverters of 2, 6, 18 and 54 fins, a taper of 3, from an input of about 0.2 fF to
the 20 fF load.

Testbench
---------

``bench/div16.py`` runs at the corner that signoff sets. ck comes from a pulse through an
INVx2 pair and 2 fF of route, which gives 10 to 15 ps edges at tt. rst comes from a kit inverter
and falls once, 300 ps into the run. fb carries 2 fF, and clkbuf drives 20 fF from the same ck.
The bench runs at 4, 6.4, 8, 10, 12, 14, 16 and 20 GHz, two runs at a time, and finds fb's
edges in the written waveforms. fb's delay at 4 GHz, far below a period there, picks the ck edge
behind each fb edge at the higher frequencies.

=======================  ==================================================================
figure                   meaning
=======================  ==================================================================
div_fmax_ok_ghz          highest frequency, with every lower one, at which each fb period
                         is 16 ck periods with full-swing ck and fb
release_fmax_ghz         the same, also with the first fb fall on ck edge 8 and rise on
                         edge 16 after release
first_edge_ck_count      ck rising edges from the first after release to fb's first rise,
                         at 6.4 GHz (must be 16)
fb_delay_ps              ck edge 16 to fb's first rise at 50%, at 6.4 GHz
div_power_uw             div16's supply power at 6.4 GHz
clkbuf_delay_ps          worse of rising and falling delay, in to out at 50%, at 6.4 GHz
clkbuf_slew_ps           worse of 20 to 80% rise and fall of out at 20 fF, at 6.4 GHz
clkbuf_power_uw          clkbuf's supply power at 6.4 GHz
div_transistors          transistors in div16, counted from the netlist
clkbuf_transistors       transistors in clkbuf
=======================  ==================================================================

A run that stops early, a missing measure, a ck that is not periodic, a release that does not
fall exactly once, or a fb delay above half a period at 4 GHz makes the bench exit non-zero.

Every deck that contains div16 needs ``.option rshunt=1e10`` at ff_cold (see below).

Results
-------

These figures come from ``bench/div16.py`` run once per corner with signoff's environment
set by hand (the corner's model, temperature and parameters, and a netlist of the two files),
before the bench had its entry in the signoff configuration.

=======================  =======  =======  =======
figure                   tt       ss_hot   ff_cold
=======================  =======  =======  =======
div_fmax_ok_ghz          20       20       20
release_fmax_ghz         16       12       20
first_edge_ck_count      16       16       16
fb_delay_ps              35.8     50.5     26.0
div_power_uw             13.5     11.7     16.0
clkbuf_delay_ps          31.5     43.6     23.4
clkbuf_slew_ps           8.0      12.2     5.4
clkbuf_power_uw          103      90       120
=======================  =======  =======  =======

div16 has 99 transistors and clkbuf 8. 20 GHz is the highest frequency tested, so the divider's
own limit is above it at every corner. ck's edges at 6.4 GHz were 13.8 and 10.3 ps (10 to 90%)
at tt, 21.0 and 14.6 ps at ss_hot and 9.6 and 7.6 ps at ff_cold. Above 12 GHz at ss_hot the
release comes after rising edge 1 and the first fb lands a ck edge off, while the periods stay
16. div16's ck input is 16 fins (stage 1, F and the ck inverter), about 0.9 fF, and clkbuf's is
4 fins, about 0.2 fF.

A corner costs 96 CPU-s by the usual estimate (113 transistors with the kit inverters, about
71,000 points), and took
3.5 to 4.5 CPU-min, about 2 minutes of wall time with two runs at a time.
