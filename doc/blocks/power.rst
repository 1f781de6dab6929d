Power
=====

The PLL is measured at the typical corner in two states: locked at 6.4 GHz from a 400 MHz
reference, and in standby with the reference running. Every analog figure is from the
schematic, with each block on a supply source of its own. The logic's figure is from its routed
netlist (the stock flow's ``6_final.v`` with its ``6_final.spef``) at the typical Liberty, with
the switching activity of its own run around the logic bench's plant. You run the bench with::

   make power

which runs ``signoff sim signoff/nenuphar.toml power --corner tt``. Both rows of the bench
(``power`` and ``standby_power``) are held at tt only, as the specification gives them.

Analog blocks
-------------

The bench first finds the band and fine code for 6.4 GHz on the ring alone, as the loop bench
does. It then writes the closed-loop deck of the loop and cycles benches with ``supplies`` set,
which replaces ``pll_analog`` by a copy in which each block's vdd pin is a port of its own, each
fed by its own source (``vsupply_dco_dac``, ``vsupply_dco_ring``, ``vsupply_div16``,
``vsupply_tdc``, ``vsupply_clkbuf``). The copy is written into the run folder from
``analog/pll_analog.sp``, so the two cannot drift apart. The kit drivers that stand in for the
logic's outputs, the reference buffer and the standby flops stay on the deck's own vdd source.
They are printed (``drivers_mw``) but left out of the total, because the logic's own figure
counts its output cells into their loads and the reference's buffer lies outside the PLL.
Decks without ``supplies`` are unchanged, so the other benches keep their figures.

The DAC reaches vring through a 0 V source in the copy. Its current is the ring stages' share of
the DAC's supply, printed as ``ring_feed_mw``. It is part of ``dac_mw`` and is not added again.

=========  ==========================================================================================
state      run
=========  ==========================================================================================
locked     the loop woken from its presets at the found code, the filter at its register defaults,
           8 reference cycles on transistors, each source averaged over cycles 3 to 8
standby    the same deck with the standby request held low, so en stays low, rst high and the ring
           never starts, 6 reference cycles, each source averaged over cycles 2 to 6
=========  ==========================================================================================

The average is the charge of each source over whole reference cycles divided by their length.
The locked run must keep the ring within 0.5% of 6.4 GHz and every fb edge within 50 ps of its
reference edge over the window, and the analog power of the window's two halves must agree
within 5%. The standby run fails if en rises, rst falls or ck makes an edge. A source that
carries no current or takes in power fails the bench.

Logic
-----

The routed results come from the flow bench's shared folder (``doc/blocks/flow.rst``). When the
flow bench has not made them yet, the power bench runs the flow itself, and whichever bench
comes second waits for the first, so a CI run routes the logic once. The bench that runs the
flow counts its CPU time in its own ``cpu_minutes``.

The routed netlist is simulated in Icarus with cell models that yosys writes from the typical
Liberty, around the logic bench's harness and plant at the tt parameter set and 400 MHz. The
locked run starts cold, locks, holds lock for 1024 cycles (past the gain tracking's start
measurement) and dumps a VCD of the next 400 reference cycles. The standby run does the same,
then requests standby and dumps 400 cycles from 16 cycles after the divider is held. OpenSTA
reads the netlist, the flow's SDC, the parasitics and the VCD at the typical Liberty. Both
clocks are redefined at the 2500 ps that the runs give them (the SDC times them at 2200 ps),
and in standby fb is no clock, because OpenSTA takes a clock net's activity from its clock and
fb is stopped there.

The bench prints the share of nets whose activity comes from the VCD. The rest are the clock
trees' nets, whose activity OpenSTA takes from the clocks. A VCD that annotates no net fails.

Results
-------

These figures are from the power bench in the clean-clone CI run of commit 9cb55a9, at tt. The
routed results are those of the stock flow in the same run (30,964 cells of 3478.9 µm² on the
super-low threshold cells), which the bench ran itself, so it took 73.9 minutes, 73.1 of them
in the flow, and its circuit runs 5.27 CPU-minutes.

======================================  =============  ==============
figure                                  locked (mW)    standby (µW)
======================================  =============  ==============
``dco_dac``                             0.8945         140.074
of it, the ring stages' feed            0.8019
``dco_ring``                            0.0107         0.014
``div16``                               0.0085         0.006
``tdc``                                 0.0152         0.025
``clkbuf``                              0.1034         0.002
analog blocks                           1.0322         140.121
logic, routed netlist                   3.0393         1120.695
total                                   4.0715         1260.816
kit drivers, not in the total           0.0009         0.847
======================================  =============  ==============

The locked run held the ring at 6.4016 GHz. The VCD annotated 99.74% of the logic's nets in the
locked run and 99.88% in standby.

Locked, the total is far inside the specification's 32 mW, but over the budget of 3 mW with the
logic (nenuphar-clock architecture, Budgets). The analog blocks draw 1.03 mW, against the
0.97 mW that the whole analog core drew with its kit drivers at review. The ring's stages take
1.15 mA through vring (0.80 mW), the DAC's own branches and the bits in the dump 0.09 mW, and
the clock buffer with its 20 fF load 0.10 mW. The logic takes 3.04 mW: 0.72 mW in its 1141
flops, 0.78 mW in its clock trees and 1.54 mW in its gates. Before its timing repair, on the
regular threshold cells with 12,635 cells, it took 1.42 mW (0.59 mW in flops, 0.54 mW in clock
trees and 0.29 mW in gates, ``signoff sim`` of the bench at commit 5dab9de).

In standby the total misses the 0.3 mW stretch row. The DAC draws 0.200 mA (0.140 mW), the
bits' full scale running into their dump and the two references' 13 µA, which matches the
0.2 mA estimated from the DAC bench's LSB current. The other analog blocks leak under 0.1 µW.
The logic draws 1.12 mW: 0.36 mW in its flops, 0.36 mW in its clock trees and 0.40 mW in its
gates, because the reference keeps clocking its reference-domain flops and their clock tree
through standby, with no clock gating, and its super-low threshold cells leak. At commit
5dab9de, on the regular cells, it drew 0.533 mW. The standby budget (leakage and the
reference-clocked control, under 0.3 mW) can only be met once most of the reference domain's
flops are gated in standby and the cells off the half-period paths are regular ones.
