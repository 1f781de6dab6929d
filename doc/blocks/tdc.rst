TDC
===

The TDC (``analog/tdc.sp``) measures the time from ref's rising edge to fb's rising edge as a
16-bit thermometer code. ref runs down a line of 16 non-inverting stages, each made of two equal
inverters. A split-output latch samples the middle node of each stage when fb rises, and a TSPC
flop retimes each latch on fb's falling edge. ``q_i`` is 1 when ref's edge has passed tap i at the
sample, so a late fb gives more ones, and equal edges at the ref and fb pins fall on the boundary
between 7 and 8 ones.

Ports
-----

==========  =========  ===============================================================
port        direction  function
==========  =========  ===============================================================
vdd, vss    supply
ref         input      reference clock, rising edge measured
fb          input      divided clock, samples on its rising edge
en          input      high runs the block; low gates ref and fb and clears q
q0 .. q15   output     thermometer code, q0 the first tap
==========  =========  ===============================================================

Signal paths
------------

ref and fb each enter through a NAND2 with en, of 3 fins, ahead of 5-fin line stages. With
2-fin gates the closed loop found no operating point at ff_cold (the models return NaN
during Newton), while 3 fins and more converge. The ref gate drives a two-inverter driver into
the line. The fb gate drives a replica of 8 line stages, then a driver identical to ref's, and
that driver clocks the 16 latches. Both paths carry the same fan-out, so their delays match at
every corner:

- ref's driver carries 16 dummy latch clock devices, eight with source and drain at vss and
  eight at vdd, as the latches hold them at the zero-skew code.
- The replica's middle nodes carry dummy latch inputs, and the fb driver carries a dummy stage
  input in place of the line's first stage.
- Each gate output carries one input of the retime clock gate (a dummy on the ref side).
- The last line stage drives a dummy stage input.

The latch needs the sampled node to rise about 1.3 stage delays before its clock falls. Sampling
the middle of the stage gains the ref path half a stage, and a load of four stage inputs
(``Xsetup``) on the replica's last output delays the latch clock by the rest. The latch aperture
grows with the wire on the latch outputs while the setup load does not, so doubling every wire
load moves the zero crossing about 4 to 5 ps later. The setup load was therefore sized by the
zero-crossing search at every corner with single and doubled wire loads, and it puts the
crossing about 2 ps early on the schematic and about 3 ps late with doubled wire.

The retime clock ``rc`` is en AND NOT fb, taken from the fb gate output through a NAND2 and an
inverter, so the retime flops never load the replica. rc rises about 20 ps after fb falls, about a
replica delay before the latches open again.

Latches and flops
-----------------

Each latch is an n-type split-output latch (after Yuan and Svensson), transparent while its
clock is high. Its split outputs drive the retime flop's input pair directly, so the latch has
three transistors and the flop's input stage serves as the latch's output stage. A rising tap
pulls both outputs low through the clocked NMOS, which passes a low level well, so a passing
edge is decided on the latch's fast path. While the clock is low one output can only rise and
the other only fall, so any later edge on the tap turns the flop's input pair off and the sampled
level is kept.

The retime flop is a rising-edge TSPC flop on rc (ten transistors with the standby clear). Its
output is ``q`` itself, driven while fb is low and held on its own capacitance while fb is high.
The logic samples ``q`` on fb's rising edge, at the end of the driven phase.

Standby
-------

With en low, both gates output high, the line and the latch clocks settle, rc stays low, every
flop holds its precharged state with its output stage off, and a clear transistor in each flop
pulls ``q`` low. All 16 outputs are then static zeros. The first valid code after en rises is the
one retimed on the second falling edge of fb.

Transistor count
----------------

=====================================  ===========
part                                   transistors
=====================================  ===========
line, 16 stages and end load           66
replica, 8 stages, loads, setup load   50
drivers, gates, rc, en inverter        26
dummy loads on ref's side              18
latches, 16 of 3                       48
retime flops, 16 of 10                 160
total                                  368
=====================================  ===========

Bench
-----

``bench/tdc.py`` runs the block at signoff's corner with ref, fb and en driven through kit
inverters from sources with 20 ps edges, and a kit inverter input on every output. It prints:

=====================  =================================================================
figure                 meaning
=====================  =================================================================
``step_ps``            mean tap-to-tap delay, (t15 - t0) / 15, from one ref edge
``span_ps``            16 times step_ps
``code_at_zero``       ones with equal edges at the sources
``codes_monotonic``    1 when the code never falls over the sweep from -100 to +100 ps
``fb_to_q_ps``         fb's falling edge at its pin to the last output crossing half vdd
``dnl_max_lsb``        largest DNL magnitude over every code bin and seed of the mismatch run
``mismatch_seeds``     seeds in the mismatch run (10)
``sigma_vt_mv``        threshold offset sigma of every TDC transistor in that run (12)
``cpu_minutes``        CPU time of the bench and its ngspice runs
=====================  =================================================================

The tap run is one transient of 4.5 ns: a ref edge runs the line while fb is low, then fb
samples 150 ps late (all ones) and a cycle later 150 ps early (all zeros), which gives the
output timing in both directions. Each code point is one measured fb cycle at 400 MHz after a
supply ramp, read 150 ps after fb falls. The coarse sweep of 11 points, 20 ps apart, runs in two
ngspice processes, each a ``.control`` loop. The TSPC nodes float in a DC solution, so every run
starts from zero with ``uic`` and a 20 ps supply ramp, and the inputs stay still until the line
has settled. The zero crossing is measured by a bench of its own (see Offset bench below).

Every run is costed before it starts at 12 us per transistor and time point. At tt that
estimate is 5.4 CPU-minutes (2.1 for the tap run and the sweep, 3.3 for the mismatch run), and
the bench took 8.98 CPU-minutes and 4.6 minutes of wall time, about 20 us per transistor and
point (``signoff sim signoff/nenuphar.toml tdc --corner tt`` with the bench of commit 464e8e2,
schematic). It printed step_ps 7.4902, dnl_max_lsb 0.1817, code_at_zero 8 and
codes_monotonic 1. With the offset search the bench took 10.7, 10.9 and 10.3 CPU-minutes at
tt, ss_hot and ff_cold in the clean-clone CI run. Every deck of the bench solves with KLU, which
is faster here than the default solver and gives the same times and codes.

Offset bench
------------

``bench/tdc_offset.py`` (bench ``tdc_offset``) finds the zero crossing that the offset row
reads. It uses the drivers, loads and code deck of the tdc bench's code points, one point a run.
The search starts with equal edges at the sources and moves fb in 2.5 ps steps toward the change
between 7 and 8 ones, then halves the bracket three times. The 2.5 ps grid is the sweep's 20 ps
grid halved three times, so the search ends on the same 0.3125 ps bracket as a sweep on the
20 ps grid followed by six bisections, which the tdc bench ran until the offset moved here. A
crossing within 2.5 ps of zero takes five runs, and one at 8 ps takes eight. The layout fault on
the fb input (``tests/faults/tdc_input_wire.patch``) reruns this bench alone at every corner.
``nenuphar/measure_tdc.py`` holds the search. The bench prints:

=====================  =================================================================
figure                 meaning
=====================  =================================================================
``offset_ps``          magnitude of offset_signed_ps, the figure that the offset row reads
``offset_signed_ps``   fb minus ref at the pins where the code changes from 7 to 8 ones
``code_at_zero``       ones with equal edges at the sources
``code_points``        code runs of the search
``cpu_minutes``        CPU time of the bench and its ngspice runs
=====================  =================================================================

Mismatch run
------------

The mismatch run gives every transistor of the TDC its own threshold offset and finds where each
code's threshold then falls. For each seed from 0 to 9, ``numpy.random.default_rng(seed)`` draws
one normal offset of 12 mV sigma a transistor, in the order the transistors appear in the
hierarchy (depth first, in line order). The bench writes the ``tdc`` subcircuit from signoff's
netlist into ``mismatch/`` in the run folder with every subcircuit instance turned into a copy of
its own and ``delvtrand=`` on every transistor line, so the signed-off schematic is what is
simulated. ``analog/tdc.sp`` is never changed. The kit inverters of the bench get no offset.

Before the run, ``bench/decks/tdc_delvtrand.sp`` checks at the corner that ``delvtrand=0.05`` on
an instance line moves the gate voltage for 3 uA by 50 mV, on one n-type and one p-type device,
and the bench stops if it does not. Note that a positive DELVTRAND lowers the threshold magnitude
of both types in this model. The offsets are symmetric, so the sign does not matter.

The threshold of code i is the time at which the latch clock must fall for latch i to sample a 1.
It is the crossing of tap i plus the aperture of latch i:

- The tap crossings come from one transient per seed in which a ref edge runs the line while fb
  stays low (``bench/decks/tdc_mismatch_taps.sp``).
- The aperture is the lead of the latch input's crossing over the clock's falling edge at which
  the latch turns from 0 to 1. A second copy of the seed's TDC brings every latch input out to a
  pin of its own, driven by a nominal line stage from a kit inverter, so all 16 latches see their
  own data edges against the common clock in one transient (``bench/decks/tdc_apertures.sp``).
  fb's edge makes the clock fall as in use, and the line stays idle. A latch has sampled 1 when
  its output ``a`` is below half vdd 40 ps after the clock falls.

Six bisection runs a seed narrow a window of +-8 ps around the nominal aperture to 0.25 ps, and
a latch whose threshold lies outside the window stops the bench. The window's center comes from
two runs without offsets, in which the 16 data edges are spread 16 ps and then 1.2 ps apart.
Each bin is the difference of two adjacent thresholds, and its DNL is the bin divided by the mean
bin, (threshold 15 - threshold 0) / 15, minus 1. ``nenuphar/measure_tdc.py`` holds the aperture,
threshold and DNL arithmetic.

The latch does not regenerate. Near its threshold ``a`` ends about 80 mV lower for each ps of
lead, and the retime flop makes the final decision. The half-vdd criterion shifts every latch's
aperture alike, so it cancels in the DNL, but the flop's own input offset is left out. From the
same slope a 12 mV offset is worth about 0.15 ps, or 0.02 LSB at ff_cold.

A seed costs one tap run of 0.62 ns with 378 transistors and six aperture runs of about 0.5 ns
with 474, about 1.6 million transistor-points. At 12 us a point the estimate is 3.3 CPU-minutes
a corner for 10 seeds, and at the 30 us seen on this machine about 7.5 CPU-minutes. The
mismatch run shares the two ngspice processes with the timing runs, and runs that can overlap
each have their own folder under ``mismatch/``.

Results
-------

The figures below come from ``signoff sim signoff/nenuphar.toml tdc --corner CORNER``, one run
at each corner of the line with 2-fin input gates, before they were widened to 3 fins, on the schematic, with the corner's wire loads (0.15 fF a net) and with every
wire load doubled (``--at cwire=0.3e-15``). ``fb_to_q_ps`` is the later of the rising outputs
(after an all-ones sample) and the falling outputs (after an all-zeros sample).

====================  =======  =======  =======  =======  =======  =======
cwire                 0.15 fF                    0.3 fF
--------------------  -------------------------  -------------------------
figure                tt       ss_hot   ff_cold  tt       ss_hot   ff_cold
====================  =======  =======  =======  =======  =======  =======
step_ps               7.491    10.213   5.676    8.714    12.026   6.495
span_ps               119.9    163.4    90.8     139.4    192.4    103.9
offset_signed_ps      -1.72    -2.01    -1.73    +1.71    +2.95    +0.79
code_at_zero          8        8        8        7        7        7
codes_monotonic       1        1        1        1        1        1
fb_to_q_ps            62.5     85.8     47.1     77.6     108.9    57.5
q falling, ps         48.7     65.6     37.4     55.2     75.1     41.8
dnl_max_lsb           0.158    0.187    0.158    0.183    0.203    0.172
latch aperture, ps    9.96     15.66    6.87     14.55    22.06    10.76
cpu_minutes           16.45    16.77    16.49    18.12    17.19    16.34
====================  =======  =======  =======  =======  =======  =======

Stages of 5 fins keep the step at 12.0 ps at ss_hot with doubled wire, 4.6% inside the 12.6 ps
that leaves 10% of the 14 ps limit for layout. Doubling the wire slows the line by 18% at ss_hot,
against 33% for the 2-fin stages of the first design (13.67 ps, and 18.2 ps with doubled wire).
The line's delay moves by a factor of 1.80 from ff_cold to ss_hot, so the span at ff_cold is
90.8 ps and the linear range there is about +-45 ps. The sweep at tt goes from 0 ones at -60 ps to
16 ones at +60 ps. ``q`` is valid by fb's falling edge plus 110 ps at every corner and wire load,
which leaves more than 1 ns before the logic samples it at 400 MHz.

The zero crossing sits between -2.0 and -1.7 ps on the schematic and moves 2.5 to 5.0 ps later
with doubled wire, because the latch aperture grows with the wire on the latch outputs. Its
largest magnitude over both wire loads is 3.0 ps, against the 8 ps of the offset row. A setup load
of 14 fins, which puts the schematic's crossing within 1 ps of zero, left it at +5.8 ps at ss_hot
with doubled wire. An input path whose wire is not matched moves the crossing far. 1 fF more
on the fb gate output alone (``tests/faults/tdc_input_wire.patch``) put it at -14.2 ps at tt
with the 2-fin input gates.

With the 3-fin input gates the offset bench gives the following (``signoff sim
signoff/nenuphar.toml tdc_offset --corner CORNER`` at commit 464e8e2, schematic, 0.15 fF a
net). The last column is the same bench at tt on a copy with the fb input fault applied.

====================  =======  =======  =======  =============
figure                tt       ss_hot   ff_cold  tt, fb fault
====================  =======  =======  =======  =============
offset_signed_ps      -1.699   -2.012   -2.027   -10.438
code_points           5        5        5        9
cpu_minutes           1.44     1.19     1.25     3.16
====================  =======  =======  =======  =============

The DNL meets its limit of 0.5 LSB at every corner and wire load with a margin of more than
twice. The latch apertures of one seed spread over about 1 ps at tt and 2 ps at ss_hot. Without
offsets the bins between tap crossings are equal to within 0.01 LSB (the ff_cold tap run), so the
DNL comes from the offsets alone, and the worst bins of the seeds fall anywhere along the line.
