Digitally controlled oscillator
===============================

The DCO is a three-stage inverter ring (``analog/dco_ring.sp``) on a starved supply, vring,
which a binary current DAC (``analog/dco_dac.sp``) feeds. A 6-bit switched-capacitor bank on
each stage node sets the band, and the DAC current sets the frequency inside the band. The ring
is current fed, so vring follows the DAC current and hardly moves with the band, and the
frequency scales with the inverse of the node capacitance.

=========  =====================================  ============================================
block      port                                   function
=========  =====================================  ============================================
dco_ring   vring                                  ring supply, from dco_dac
dco_ring   en                                     high runs the ring, low stops it in a known state
dco_ring   band0 to band5                         bank code, higher is slower (band 0 fastest)
dco_ring   ck                                     full-swing clock on vdd
dco_dac    en                                     high passes the current into vring
dco_dac    fine0 to fine9                         fine code, higher gives more current and frequency
dco_dac    vring                                  output into the ring supply, decoupled by 3 pF
=========  =====================================  ============================================

Ring
----

Stages 2 and 3 are inverters of 576 fins at twice the minimum length, which keeps flicker noise
down and sets the node charge, and with it the power. Stage 1 is a NAND with en. When en is low
its foot is off and a small clamp holds n1 at vring, so n2 is low, n3 is high and the ring draws
no current. When en rises the foot turns on and n1 falls at once, so every restart begins with
the same edge from the same state.

Each stage node carries the same bank of six capacitors (2.7 fF to 86.4 fF, binary) in series
with NMOS switches to vss whose width scales with the capacitor. A band bit that is high closes
its switches. An open switch's plate is held at vdd by a weak PMOS pull-up. The unit capacitor
gives a band step of about 3% at band 0 (the largest step) and a bank ratio of about 2.9.

n2 drives a two-inverter level restorer on vdd. The first inverter has a pull-down twice its
pull-up, so its threshold sits near the middle of the 0 to vring swing, and its pull-up only
leaks while n2 is high. The second drives ck into clkbuf and div16.

DAC
---

A diode-connected PMOS of 32 fins and a 60 kΩ resistor set the reference voltage vref. The
fixed bias branch (5120 fins) sets the bottom of each band, and the ten bits (1 to 512 fins,
each with a series switch and a local inverter) add up to 1023 unit currents on top. All the
mirrors share the reference's length and current density, so the fine range keeps its share of
the frequency over the corners. A PMOS switch of 576 fins passes the summed current into vring
while en is high.

The mirror gates (vbp) reach vref through a 50 kΩ resistor and a transmission gate, and carry
100 pF to vdd. This puts a pole near 25 kHz, far below the loop bandwidth. The mirrors copy the
reference about 190 times, so without the filter the noise of the reference and of the switch
that connects it dominated the jitter (27 ps at tt). Above the pole the resistor's own noise
falls as 1/(R C²), which is why the capacitor is large. The resistor is kept at 50 kΩ because
the mirrors' gate leakage flows through it and lowers the current by up to 0.15% at ss_hot.

The reference keeps running while en is low (about 7 µA from vdd to vss, none of it into vring)
and the transmission gate opens with en, so vbp is held on its capacitor. When en falls, the
summing node rises to vdd and kicks vbp through the sources' gate-drain capacitance. Because vbp
is floating then, the opposite kick at wake cancels it, and the ring restarts on the current that
it stopped with.

The filter takes tens of microseconds to settle, and after power-up vbp sits near vdd with the
gate open. A power-on delay (2 MΩ and 2 pF from vdd) therefore enables a start-up path for about
3 µs after vdd rises. It adds a diode of 320 fins with a 6 kΩ load to the reference, at the same
current density, and ties vbp straight to vref. At the end of the delay the current is within 1%
of its final value and the filter removes the rest. en cannot control this path, because en is
low in standby too, where vbp must stay held. The delay node rests at vdd, so the path is off in
every operating point and in every bench that starts from one. The delay follows vdd, so the
supply must rise within about 1 µs (with a 1 µs ramp the current is within 1% at 2.0 µs at tt).

The figures below are from transients of the DAC alone into vring held at 0.445 V, at fine
code 512, with vdd rising from 0 V in 100 ns.

=========================================  ========  ========  ========
start-up figure                             tt        ss_hot    ff_cold
=========================================  ========  ========  ========
current within 1% of final, en with vdd    1.3 µs    1.7 µs    0.9 µs
current within 0.1% of final, en with vdd  16 µs     23 µs     11 µs
current error when en rises at 4 µs        -0.37%    -0.70%    +0.09%
=========================================  ========  ========  ========

Testbench
---------

``bench/dco.py`` drives every code pin and en from DC or PWL sources through kit inverters
(INVx1_ASAP7_75t_R), and loads ck with clkbuf (its output on a 20 fF capacitor for the link
driver's input) and div16 held in reset. The DAC is enabled from the start, vring is preset by
``.ic``, and the ring starts on its own en at 5 ps. This is the state after a standby with vbp
held.

Two calibration runs, one a fine end, measure bands 0, 32 and 63 from a guessed vring. They
give the vring preset and, through a parabola in the band, the period of every band for the
windows and the time step (40 steps a period, 1 to 2 ps). The sweep then runs one transient a
fine end, the two side by side, each through the 64 bands in rising order. The band code steps
while the ring runs. 2 ns of settling come first, then 2 periods after each band step, and 8, 12
or 14 periods after a carry through four, five or six bits (7 to 8, 15 to 16, 31 to 32). Each
band is measured over the whole periods, at least 2, in the next 3.3 periods. The frequency
comes from the rising crossings of ck at vdd/2 (``nenuphar/measure_dco.py``). A measurement
whose period drifts by more than 0.5% between the halves of its window fails the bench, as does
any missing waveform or short run.

The bench prints f_min_ghz (band 63, fine 0), f_max_ghz (band 0, fine 1023), overlap_min_pct,
kdco_min_mhz and kdco_max_mhz (mean K_DCO of each band that reaches 4.8 to 6.4 GHz) and
band_step_max_pct, and writes ``dco_bands.csv`` (band, both frequencies, K_DCO and vring at both
fine ends) into the run folder.

The runs live in ``nenuphar/dco.py``, so the closed-loop benches use the same decks.
``find_code(values, target_hz, folder)`` finds the code for a target frequency in three
transients that each step their codes while the ring runs. The first measures bands 0 and 63
at mid fine code, and the period is taken as linear in the band between them. The second
measures five bands around that estimate (and is repeated around a new estimate while the
target lies outside them). The third measures two fine codes 48 LSB apart in the nearest band,
and the code is interpolated between them. It returns the band, the fine code (whole and
interpolated), the frequency, the local K_DCO and vring. Each step after a band or fine change
settles for 1.2 to 1.5 ns, and a step that still drifts by more than 0.5% fails. A search costs
about 1.3 CPU-minutes (2.2 at ff_cold, where the band estimate needs a second band run).

Every DCO deck gives the operating point ``.nodeset`` hints for the stopped ring, the DAC's bias
and each driven pin, and starts it with ``noopiter`` (see the design notes).

Results
-------

All figures are on the schematic, from ``signoff sim signoff/nenuphar.toml dco --corner CORNER
-j 1`` at commit ce9ae95, one run a corner. The vring rows give the range over the 64 bands.

=============================  ==============  ==============  ==============
figure                         tt              ss_hot          ff_cold
=============================  ==============  ==============  ==============
f_min_ghz (at most 4.8)        3.2544          2.8007          4.0858
f_max_ghz (at least 6.4)       10.4697         10.1341         11.2721
overlap_min_pct (at least 30)  79.57           81.13           74.25
kdco_min_mhz                   0.6066          0.5601          0.6297
kdco_max_mhz                   0.8903          0.7994          0.9347
band_step_max_pct              3.017           2.896           4.067
vring fine 0 (V)               0.434 to 0.438  0.433 to 0.436  0.436 to 0.439
vring fine 1023 (V)            0.449 to 0.452  0.451 to 0.454  0.448 to 0.451
cpu_minutes                    13.38           10.56           9.02
=============================  ==============  ==============  ==============

K_DCO comes from two runs, one a fine end, and each run's operating point sets the DAC's held
bias only within its tolerance, which moves K_DCO by up to about 2% from run to run (see the
design notes).

The ring holds 48 transistors and the DAC 59, counting each bit's local inverter and the
start-up path. The bench deck holds 248 with the 19 driving inverters, clkbuf (8) and div16
(99). Before the start-up path was added it measured about 6.5 ms a time point (3.8 Newton
iterations a point), that is about 27 µs per transistor and point rather than 12 µs. Ring and
DAC alone cost about 1 s per simulated ns at a 2.5 ps step.
