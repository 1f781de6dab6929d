Logic flow
==========

``pll_logic`` is placed and routed in the asap7 standard cells by the stock OpenROAD flow
scripts in ``$FLOW_HOME``. ``flow/config.mk`` is the design configuration, ``flow/pll_logic.sdc``
the constraints, and ``bench/flow.py`` runs the flow and reads its figures. You run it with::

   make flow

which calls ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`` with ``NUM_CORES`` from
``FLOW_CORES`` (8 unless set). Its work folder is ``build/flow_shared/KEY`` (or ``$FLOW_SHARED/KEY``),
where KEY is a hash of ``rtl/*.sv``, every file under ``flow/``, ``bench/flow.py`` and
``$FLOW_HOME``. The flow bench and the power bench both ask for the routed results through the
same function, which takes an exclusive lock on ``KEY.lock`` before it looks. The first one
runs the flow, starting from empty result, log and report folders, and writes ``flow.done``
once every result is in place. The other waits on the lock and then reads the same folder, so a
CI run places and routes the logic once. A failed run leaves ``flow.failed``, and every later
request with the same inputs fails at once until you remove the folder.

Corners
-------

Synthesis maps to the slow corner's Liberty (``CORNER = WC``). From the floorplan on, the flow
loads two corners, and each repair and report covers both.

The logic uses the kit's super-low threshold cells (``ASAP7_USE_VT = SLVT``), because the TDC
code has only half a period of fb into the filter and the tracking. Two synthesis settings keep
that path short. ``ADDER_MAP_FILE`` is empty, so that yosys builds each adder as a carry tree
instead of the platform's chain of full-adder cells, and ``SYNTH_ARGS = -noshare`` keeps
yosys from merging the filter's and the tracking's per-count sums, which are never used at the
same edge, into one sum behind a multiplexer after the code (see the design notes, logic
timing).

======  ================================  ==================================================
corner  Liberty                           use
======  ================================  ==================================================
slow    ``$(WC_NLDM_LIB_FILES)``, SS      synthesis, setup and hold repair, slack_slow row
fast    ``$(BC_NLDM_LIB_FILES)``, FF      setup and hold repair, slack_fast row
======  ================================  ==================================================

Hold repair keeps a margin of 20 ps (``HOLD_SLACK_MARGIN``) and setup repair one of 20 ps.
Setup repair works on the worst path only (``TNS_END_PERCENT = 0``), because the rows read the
worst slack and a repair of every failing endpoint ran for minutes in the floorplan alone.

Constraints
-----------

The SDC is in ps and fF, the units of the asap7 Liberty.

Both clocks run at 400 MHz at most, the reference by the specification and fb as 6.4 GHz / 16.
The reference clock is named ``ref`` on the port ``ref_clock``. Both are declared with a 2200 ps period, 12% faster than 400 MHz, which covers the reference's
jitter, fb's overshoot while the loop acquires and the difference between the flow's timing and
a flat sign-off timing. The two clocks are asynchronous to each other, because only two-flop
synchronisers and the Gray count of fb cross between them. ``reset`` is a false path, because
it is synchronised on the reference side and is released on the fb side only while fb is
stopped.

.. list-table::
   :header-rows: 1

   * - port
     - clock edge
     - delay max / min (ps)
     - load (fF) or slope
     - reason
   * - ``q``
     - fb falling
     - 60 / 20 in
     - 25 ps slope
     - the TDC retimes on rc, about 20 ps after fb falls, and its TSPC flop adds 15 to 40 ps
   * - ``addr``, ``wdata``, ``we``
     - ref rising
     - 440 / 20 in
     - 25 ps slope
     - a fifth of the period for the host's flops and wiring
   * - ``rdata``, ``locked``, ``cal_error``
     - ref rising
     - 440 / 0 out
     - 2.0
     - as the inputs, a kit flop and its wire
   * - ``band[k]``
     - ref rising
     - 200 / 0 out
     - 1.99, 2.65, 3.97, 6.61, 11.9, 22.5
     - the three banks' switches of 4·2^k fins and their pull-ups
   * - ``fine[k]``
     - fb rising
     - 200 / 0 out
     - 1.11 to bit 5, then 1.22, 1.44, 1.88, 2.76
     - the bit's NAND, 2 fins up to bit 5, then 4, 8, 16 and 32
   * - ``en``
     - ref rising
     - 200 / 0 out
     - 2.65
     - about 30 fins in the DAC, ring and TDC
   * - ``div_rst``
     - ref rising
     - 200 / 0 out
     - 1.11
     - the divider's preset inverter

Each load is the gate of the switches behind the pin at 0.055 fF a fin (twice that at 40 nm
length) and 1 fF for the wire to the block. The 200 ps output budget is for that wire and the
block's input stage, because the switch gates themselves settle in a few ps. ``q`` is timed
from fb's falling edge, so the logic has half a period from the TDC code to the flops that take
it.

An on-chip variation derate of 5% applies early (0.95) and late (1.05) to every cell and net
delay at both corners. The flow writes it back into ``6_final.sdc``, and the bench reads the derate from there.

Figures
-------

The bench prints four figures, each read from a file that the flow writes:

====================  ==========================================================  =========
figure                source                                                      row
====================  ==========================================================  =========
``route_violations``  ``detailedroute__route__drc_errors`` in ``5_2_route.json``  at most 0
``slack_slow_ns``     worst setup or hold slack at the slow corner, over every    at least 0
                      path group, in ``6_corners.rpt``
``slack_fast_ns``     the same at the fast corner                                 at least 0
``derate_pct``        smaller of the early and late derate in ``6_final.sdc``     at least 5
====================  ==========================================================  =========

``6_corners.rpt`` is written at the end of the final report step (``POST_FINAL_REPORT_TCL``,
``flow/corner_report.tcl``) with ``report_checks -scenes CORNER -format slack_only`` on the
routed design, after the final report has set the clocks propagated. It begins with the STA's
units, and the bench takes the time unit from there. A report that is missing, empty or holds a
line that the reader does not know fails the bench, and so does a failed flow.

Results
-------

These figures come from the clean-clone CI run of commit 9cb55a9, in which the power bench ran
the flow on 8 threads beside the other benches and the flow bench read its results. The flow
took 73.1 minutes there, 29.4 of them in synthesis and 35.7 in detailed routing. Run by
itself on 8 threads beside three logic simulations (``FLOW_CORES=8 python3 bench/flow.py`` on
the RTL and flow configuration of commit 7f3bf7c), it took 37.6 minutes, 11.6 in synthesis,
most of it in ABC, and 16.9 in detailed routing. It does not fit the 10-minute aim on 8
threads.

====================  ==========  ==========  ==========================================
figure                value       row         met
====================  ==========  ==========  ==========================================
``route_violations``  0           at most 0   yes (8721 after the first routing pass)
``slack_slow_ns``     0.035       at least 0  yes, hold on ref
``slack_fast_ns``     0.018       at least 0  yes, removal at an asynchronous reset
``derate_pct``        5.0         at least 5  yes
====================  ==========  ==========  ==========================================

Setup keeps 43.3 ps at the slow corner, on fb, and 497 ps at the fast one. Hold keeps 35.0 ps
at the slow corner and 18.0 ps at the fast one, against the flow's 20 ps hold margin. The ref
paths keep at least 673 ps of setup slack at the slow corner. The run of 7f3bf7c gave 53.7 ps
and 34.4 ps at the slow corner and 517 ps and 19.8 ps at the fast one, on the gain tracking's
paths from its settings registers to its accumulator: two runs of the same inputs route a
little differently.

The routed logic holds 30,964 cells of 3478.9 µm² besides the fill cells. 1179 of them are tap
cells and 1143 tie cells, so the logic itself is 28,642 cells of 3394.5 µm², 1141 of them
flops. The core is 8260 µm² at 42% utilisation.

Earlier runs of the same logic on the regular threshold cells, before the filter worked out its
updates ahead of the code, missed setup by 3.487 ns at the slow corner and 1.033 ns at the
fast one (commit 2367663, 15.5 minutes on 4 threads, 12,635 cells of 1573.9 µm²).

Note that the kit's fast Liberty for the simple cells is a later release than the slow one.
OpenSTA warns (STA-1111) that the XOR, XNOR and half-adder arcs of the fast view are not found in
the slow view, so those cells' fast-corner timing is less certain than the rest.

Layout versus schematic
-----------------------

The stock flow's ``make lvs`` fails as installed on asap7, so the routed logic has no LVS. No
other check stands in for it, and the bench neither runs nor reports one. Run once on the
routed logic of the earlier run (``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
lvs``), it stopped while it wrote the netlist for LVS (``6_final.cdl``) with::

   Error: cdl.tcl, 5 can't read "::env(CDL_FILE)": no such variable

and make ended with Error 1. The installed asap7 platform sets neither ``CDL_FILE`` nor
``KLAYOUT_LVS_FILE``.
