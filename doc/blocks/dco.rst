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

The bottom of every band is the fixed bias branch's current at fine 0, and that current is
highest on fast silicon at 125 °C and high supply with the low resistors, because the reference
current (about (vdd-Vgs)/Rref) rises with the supply, the heat and the lower thresholds together.
The branch copies the reference 144 times, which puts the slowest code there at 4.5026 GHz at
0.7 V and 4.7354 GHz at 0.735 V, under the 4.8 GHz that the ``dco_bottom_fast_hot`` row holds
(schematic, ``signoff sim signoff/nenuphar.toml dco --corner ff_cold --at temp=125 --at
vdd=0.7,0.735`` on this netlist).

n2 drives a two-inverter level restorer on vdd. The first inverter has a pull-down twice its
pull-up, so its threshold sits near the middle of the 0 to vring swing, and its pull-up only
leaks while n2 is high. The second drives ck into clkbuf and div16.

DAC
---

A diode-connected PMOS of 32 fins at 40 nm, with 9 kΩ of source degeneration and a 51.5 kΩ
resistor, sets the reference voltage vref. The fixed bias branch (4608 fins at 40 nm, 144 times
the diode, with a 144th of the diode's source resistor) mirrors it and sets the bottom of each band. The ten bits (1 to 512
units of 2 fins at 2560 nm) have a reference of their own: a diode of 32 units with a 35.6 kΩ
resistor sets vreff (about 5.8 µA at tt, a full scale of about 0.18 mA), which reaches the bits' gates (vbf) through 10 kΩ with 50 pF. Each bit
steers its current into the summing node while its fine pin and en are both high, and into a
dump node otherwise, so its source never leaves saturation. The dump returns to vss through a
12-fin NMOS diode, which holds it near the summing node (0.50 to 0.53 V with every bit in it). A PMOS switch of 576 fins passes the summed current
into vring while en is high.

The unit's length is set by the matching of the mid-scale carry, whose step varies by the
unit's sigma times √1023. At ff_cold, where gm/I is highest, a 12 mV/√(nfin·L/20 nm) offset
moves a 2560 nm unit by about 1.0% (6.8% at 320 nm, in an operating point of the kit's model),
so the carry's step varies by about 0.33 LSB. A longer unit gains more than more fins, because
at ff_cold gm/I rises as the current density falls. The second fin keeps the unit near
saturation at ss_hot, where the top codes leave it about 0.2 V. The bias branch keeps 40 nm,
because its gate node is held in standby and its gate leakage would droop a held node of that
area. The 60 mV across its source resistor lowers
its drain noise, which sets most of the DAC's share of the jitter, and its mismatch.

The bias branch's gates (vbp) reach vref through a 50 kΩ resistor and a transmission gate, and
carry 100 pF to vdd. This puts a pole near 25 kHz, far below the loop bandwidth. The branch
copies the reference 144 times, so without the filter the noise of the reference and of the
switch that connects it dominated the jitter (27 ps at tt). Above the pole the resistor's own
noise falls as 1/(R C²), which is why the capacitor is large. The resistor is kept at 50 kΩ
because the mirrors' gate leakage flows through it and lowers the current by up to 0.15% at
ss_hot.

The references keep running while en is low (about 13 µA from vdd to vss, none of it into vring)
and the transmission gate opens with en, so vbp is held on its capacitor. The bits' full-scale
current flows into the dump through standby (about 0.21 mA at tt). A dump that closed in standby
would leave the long sources in triode, and reopening it before a wake moves their channel charge
onto vbf (9.3 mV at tt), which holds the ring's current about 1% high for the filter's 0.5 µs. When en falls, the
summing node rises to vdd and kicks vbp through the sources' gate-drain capacitance. Because vbp
is floating then, the opposite kick at wake cancels it, and the ring restarts on the current that
it stopped with. The bits' gates are not held. At wake the bits that the code turns on move
their drains from the dump to the summing node, which kicks vbf by -0.4 to -0.7 mV at code 511
(transients of the DAC alone into 0.445 V, ngspice by hand), and the kick decays through their
filter in about 0.5 µs. A held node of their gate area would droop
about 0.3 mV a microsecond of standby at ss_hot. Their filter resistor is low because their
gate leakage changes with the code (a bit in a dump near 0.3 V leaked more), and the change must not move
the other bits' gates.

The filters take tens of microseconds to settle, and after power-up vbp sits near vdd with the
gate open. A power-on delay (2 MΩ and 2 pF from vdd) therefore enables a start-up path for 1.9
to 3.7 µs after vdd has reached its level (ff_cold to ss_hot, 0.1 µs ramp). It adds a diode of
ten times the current to each reference, at the same current density and degeneration, and
ties vbp to vref and vbf to vreff. At the end of the delay the current is 0.4 to 2.3% below its
final value, and the filters bring it within 1% at most 2.95 µs after vdd has reached its level.
It rises without overshoot. en cannot control this path, because en is low in standby too,
where vbp must stay held. The delay node rests at vdd, so the path is off in every operating
point and in every bench that starts from one. The delay follows vdd, so the supply must rise
within about 1 µs. A 1 µs ramp ends the path 0.44 µs sooner after vdd has reached its level
than a 0.1 µs ramp, and the current then reaches 1% up to 0.47 µs later (ff_cold). The hold of
``reset`` after power-up in the datasheet (section Start-up) is set from these runs.

The figures below are from transients of the DAC alone into vring held at 0.445 V by a voltage
source, whose current is taken as the ring's, at fine code 512 with en tied to vdd and vdd
rising from 0 V in 0.1 µs or 1 µs (schematic, ngspice run by hand on the netlist of commit
2efc32c, one deck a corner and ramp, the decks are not in the repository). The runs use
``uic``, ``method=gear`` and ``rshunt=1e10`` at a 0.2 ns maximum step, and every one reached
40 µs. Final is the current at 40 µs. A settling time is the last time at which the current
lies outside the band, and an error is relative to final. At a 5 ns maximum step the ff_cold
run stopped during the supply ramp on a vanishing time step at vref.

=====================================  ========  ========  ========  ========  ========  ========
corner                                 tt        tt        ss_hot    ss_hot    ff_cold   ff_cold
supply ramp                            0.1 µs    1 µs      0.1 µs    1 µs      0.1 µs    1 µs
=====================================  ========  ========  ========  ========  ========  ========
final current                          1.050 mA  1.050 mA  0.928 mA  0.928 mA  1.254 mA  1.254 mA
start-up path ends, from vdd at level  2.71 µs   2.27 µs   3.73 µs   3.28 µs   1.90 µs   1.46 µs
within 1%, from the ramp's start       2.61 µs   3.69 µs   2.65 µs   3.32 µs   2.58 µs   3.95 µs
within 1%, from vdd at level           2.51 µs   2.69 µs   2.55 µs   2.32 µs   2.48 µs   2.95 µs
within 0.1%, from the ramp's start     12.0 µs   14.0 µs   14.4 µs   15.2 µs   10.3 µs   13.7 µs
within 0.1%, from vdd at level         11.9 µs   13.0 µs   14.3 µs   14.2 µs   10.2 µs   12.7 µs
error 4 µs after vdd at level          -0.52%    -0.56%    -0.41%    -0.41%    -0.44%    -0.68%
error 5 µs after vdd at level          -0.36%    -0.40%    -0.33%    -0.33%    -0.32%    -0.52%
=====================================  ========  ========  ========  ========  ========  ========

Testbench
---------

``bench/dco.py`` drives every code pin and en from DC or PWL sources through kit inverters
(INVx1_ASAP7_75t_R), and loads ck with clkbuf (its output on a 20 fF capacitor for the link
driver's input) and div16 held in reset. The DAC is enabled from the start, vring is preset by
``.ic``, and the ring starts on its own en at 5 ps. This is the state after a standby with vbp
held.

Two calibration runs, one a fine end, measure bands 0, 32 and 63 from a guessed vring. They
give the vring preset and, through a parabola in the band, the period of every band for the
windows and the time step (40 steps a period, 1 to 2 ps). The sweep measures only the bands
that may reach 4.8 to 6.4 GHz by those curves, with each band widened by 4% for the curves'
error, and one more band on each side, so that every adjacent pair of which either band reaches
the window is measured. Bands 0 and 63 are added for f_max_ghz and f_min_ghz (at tt this is 34
bands, 0, 13 to 44 and 63). The sweep runs one transient a fine end, the two side by side, each
through those bands in rising order. The band code steps while the ring runs. 2 ns of settling
come first, then 2 periods after each band step, and 8, 12 or 14 periods after a carry through
four, five or six bits (7 to 8, 15 to 16, 31 to 32). A jump over several bands (0 to 13, 44 to
63) settles for 2 ns or 14 periods, whichever is longer. Each band is measured over the whole
periods, at least 2, in the next 3.3 periods. The frequency
comes from the rising crossings of ck at vdd/2 (``nenuphar/measure_dco.py``). A measurement
whose period drifts by more than 0.5% between the halves of its window fails the bench, as does
any missing waveform or short run.

The bench prints f_min_ghz (band 63, fine 0), f_max_ghz (band 0, fine 1023), overlap_min_pct,
the least overlap over every adjacent pair of which either band reaches 4.8 to 6.4 GHz as a
share of the narrower band (a gap is a negative share, so a band that stops short of the
window's edge beside one that starts inside it fails), kdco_min_mhz and kdco_max_mhz (mean K_DCO of each band that reaches 4.8 to 6.4 GHz) and
band_step_max_pct (the largest step between adjacent swept bands), and writes ``dco_bands.csv``
(band, both frequencies, K_DCO and vring at both fine ends of each swept band) into the run
folder. The overlap, K_DCO and band steps come from the run of adjacent swept bands. The bench
fails when a band that the sweep finds in the window lies at either end of that run (unless
the end is band 0 or 63), because its unswept neighbour could reach the window too. It also
fails when a band is not slower than the one below it, band 0 against the run's first band and
band 63 against its last included.

Note that ``signoff sim signoff/nenuphar.toml dco --corner CORNER`` also runs the bench at
125 °C with 0.7 V and with 0.735 V, because the ``dco_bottom_fast_hot`` row's settings are added
to every setting that the command leaves out. Give ``--at temp=T --at vdd=V`` to run one
setting alone.

The runs live in ``nenuphar/dco.py``, so the closed-loop benches use the same decks.
``find_code(values, target_hz, folder)`` finds the code for a target frequency in three
transients that each step their codes while the ring runs. The first measures bands 0 and 63
at mid fine code, and the period is taken as linear in the band between them. The second
measures five bands around that estimate (and is repeated around a new estimate while the
target lies outside them). The third measures two fine codes 48 LSB apart in the nearest band,
and the code is interpolated between them. It returns the band, the fine code (whole and
interpolated), the frequency, the local K_DCO and vring. Each step after a band or fine change
settles for 1.2 to 1.5 ns. A band that still drifts by more than 0.5% after its step (as after
31 to 32, which opens five switches at once and leaves their plates to recover through the weak
pull-ups) is measured again in a run of its own from its operating point, and fails if it drifts
there too. A fine step that drifts fails. A search costs
about 1.3 CPU-minutes (2.2 at ff_cold, where the band estimate needs a second band run).

Every DCO deck gives the operating point ``.nodeset`` hints for the stopped ring, the DAC's bias
and each driven pin, and starts it with ``noopiter`` (see the design notes).

Results
-------

All figures are on the schematic, from the ``dco`` bench in the clean-clone CI run of commit
e441a79 (144-copy bias branch, 35.6 kΩ fine reference). The vring rows give the range over the
swept bands. The last column is the 160-copy branch with the 32 kΩ fine reference (``signoff
sim signoff/nenuphar.toml dco --corner CORNER``, tt and ss_hot on commit e19a126, ff_cold on
commit b31b4c6).

=============================  ==============  ==============  ==============  ======================
figure                         tt              ss_hot          ff_cold         160-copy branch
=============================  ==============  ==============  ==============  ======================
f_min_ghz (at most 4.8)        2.9894          2.5647          3.7535          3.2442 2.7652 4.0839
f_max_ghz (at least 6.4)       9.7180          9.2075          10.6482         10.3824 9.7468 11.4366
overlap_min_pct (at least 30)  78.04           71.48           75.87           78.56 71.67 77.16
kdco_min_mhz                   0.6043          0.4406          0.7189          0.5840 0.4124 0.6938
kdco_max_mhz                   0.8554          0.6200          1.0613          0.8445 0.5731 1.0555
band_step_max_pct              3.203           2.867           4.450           3.022 2.950 4.052
vring fine 0 (V)               0.426 to 0.429  0.422 to 0.424  0.429 to 0.432
vring fine 1023 (V)            0.440 to 0.443  0.435 to 0.438  0.442 to 0.445
cpu_minutes                    14.05           11.20           19.10
=============================  ==============  ==============  ==============  ======================

On fast silicon at 125 °C (the ``dco_bottom_fast_hot`` row's settings, same run) the bench
gives f_min_ghz 4.5026 and 4.7354, f_max_ghz 11.7170 and 12.2820 and overlap_min_pct 80.24 and
80.85 at 0.7 and 0.735 V.

With the sweep cut to the reaching bands, tt on commit f047998 gave f_min_ghz 3.2447,
f_max_ghz 10.3827, overlap_min_pct 78.46, kdco_min_mhz 0.5838, kdco_max_mhz 0.8439 and
band_step_max_pct 2.974 (schematic) in 9.49 CPU-minutes, run beside the fault run below. The
clean-clone CI run of commit a756cce, which swept the 64 bands, gave 3.2442, 10.3827, 78.46,
0.5838, 0.8442 and 3.031 in 15.07 CPU-minutes. band_step_max_pct now leaves out bands 1 to 12 and
45 to 62, and the CI run's largest step lay there (band 47 to 48 at fine 0, 3.031%). With the top band bit's capacitor at 108 fF (the
``dco_top_bit_weight`` fault) the same bench at tt swept bands 0, 9 to 36 and 63 and gave
overlap_min_pct -8.96 (schematic, 8.40 CPU-minutes), against -9.08 in the CI run.

K_DCO comes from two runs, one a fine end, and each run's operating point sets the DAC's held
bias only within its tolerance, which moves K_DCO by up to about 2% from run to run (see the
design notes).

The ring holds 48 transistors and the DAC 74, counting each bit's local inverter and dump
switch and the start-up paths. The bench deck holds 263 with the 19 driving inverters, clkbuf
(8) and div16 (99). With the first DAC (59 transistors) and before the start-up path was added it measured about 6.5 ms a time point (3.8 Newton
iterations a point), that is about 27 µs per transistor and point rather than 12 µs. Ring and
DAC alone cost about 1 s per simulated ns at a 2.5 ps step.

DAC matching
------------

A bit of n units is built as one device of n fins, so its offset falls as the square root of
its area, while its current rises with n. The worst code step is the mid-scale carry (511 to
512), where bit 9 (512 fins) takes over from bits 0 to 8 (511 fins in nine devices), and the
difference of their currents carries the offsets of both groups. In lock the fine code dithers
over about 8 codes, so the loop sees the carries near its code as changes of gain and as extra
quantisation.

The unit source is 2 fins at 2560 nm, about 0.19 µA at tt: a 12 mV threshold offset moves its
current by 12.0% at tt, 6.9% at ss_hot and 17.8% at ff_cold (the bench's offset check), and its
area is 256 minimum devices, so its own sigma is 0.75 mV. The step from 511 to 512 varies by
about the unit's sigma times √1023, and a row holds its sigma over the seeds to 0.5 LSB. The
320 nm unit (1 fin, 16 minimum devices) gave a sigma of 1.41 LSB at ff_cold over the same 20
seeds, and the first DAC's 40 nm unit a worst DNL of 14.0, 10.2 and 17.7 LSB over ten seeds
(see the design notes).

The ``dac`` bench (``bench/dac.py``, every corner) measures the bit weights of the nominal DAC
and of 20 seeded copies. It takes about 4.3 to 6.0 CPU-minutes a corner. These are its steps:

1. A 12 mV ``delvtrand`` on a copy of the unit source must move its source-gate voltage at
   0.2 µA by 12 mV (within 1 mV), or the offsets do not reach the model.
2. ``find_code`` (``nenuphar/dco.py``) finds the 6.4 GHz code in three short ring transients,
   with the whole DCO deck of the DCO bench. It gives the band, the fine code, vring there
   and K_DCO over the 48 codes around it. Beside it one more transient measures the nominal
   DCO's slowest code (band 63, fine 0) and fastest code (band 0, fine 1023).
3. The DAC alone drives vring held at the 6.4 GHz code's voltage. In a copy of the netlist each
   bit instance and the fixed bias device drive their own pin in place of the summing node, and
   a 0 V source connects each pin back to it. The circuit is unchanged, and one operating point
   holds every bit's current.
4. One DC sweep a copy walks the code sources through codes 1023, 0, 511 and 512, 20 points
   between codes. Each point starts from the solution of the one before.
5. A bit's weight is its current at code 1023 less its current at code 0, and the LSB is the
   sum of the ten weights over 1023. The code steps and DNL follow from the weights. The step
   from 511 to 512 is also read from the ring's whole current at those two codes, and the two
   must agree, or the weights do not describe the DAC.
6. The ring's gain in Hz per ampere of DAC current is K_DCO over the nominal LSB current. Each
   seed's weights in Hz are its bit currents through that gain.
7. Each seed moves the ring's whole current at codes 0 and 1023, mostly through the bias
   branch and the references. The DCO's slowest and fastest codes are moved by that change
   times the ring's sensitivity d ln f / d ln I at the 6.4 GHz code (K_DCO times the ring's
   current over 6.4 GHz), which gives the worst seed's window ends (an estimate: the change is
   taken at the 6.4 GHz code's vring).

The seeds are 0 to 19 (``nenuphar.dac.SEEDS``), which the model bench takes too. Every transistor of ``dco_dac`` gets a
``delvtrand`` of 12 mV/√(nfin·L/20 nm) times a standard normal draw of
``numpy.random.default_rng(seed)``, in the order in which ``nenuphar.dac.Netlist`` walks the
hierarchy, and each bit instance becomes its own subcircuit copy. If you need the same seeds in
another bench, draw them through ``Netlist.offsets`` on the corner's netlist. The bias, the
references and the start-up devices are drawn too, so a seed also moves the fixed bias current
and every band with it. The resistors are ideal and carry no mismatch, which flatters the
degenerated bias branch. Adding a device to the DAC changes every later draw.

The weights are read from one solution, so the solver's error is common to every bit and
cancels in the ratios. The bench shows the resolution on two known cases at every corner and
fails if either is 0.05 LSB or more:

* The nominal copy solved at code 1023 with ``reltol=1e-5 vntol=1e-8 abstol=1e-13`` gives the
  same weights and mid-scale step as at the default tolerance. The off currents come from the
  default run in both, and they are under 0.25 LSB, so their own error is under 0.001 LSB.
* A copy whose top bit has 1024.1 source fins moves the mid-scale step by the change that its
  current scaled by 1024.1/1024 predicts (about +0.05 LSB).

The bench prints the figures below and writes ``dac_nominal.json`` and ``dac_seed<N>.json``
into the run folder. Each holds the bit currents (A), the weights in LSB and in Hz, vring, the
gain, the bias current, the step from 511 to 512 both ways, the worst DNL and its code, the
backward codes, and every transistor's fins, length, sigma and offset. The project's rows on
this bench hold the worst DNL under 4 LSB (the model met every loop row on seeded weights with
a worst DNL of 4.2, 4.6 and 5.3 LSB at the three corners, see the design notes), the agreement of
the two mid-scale steps under 0.5 LSB, the sigma of the step from 511 to 512 over the seeds
under 0.5 LSB, at least 10 seeds at 12 mV, and the worst seed's window ends outside 4.8 to
6.4 GHz.

=============================  ========================================================
figure                         meaning
=============================  ========================================================
dac_dnl_max_lsb                largest DNL magnitude over the seeds
dac_dnl_worst_seed, _code      seed and code of that DNL (the lower code of the step)
dac_monotonic_seeds            seeds with every one of the 1023 steps above zero
dac_backward_steps_max         most backward steps of one seed
dac_midscale_step_min_lsb      smallest step from 511 to 512 over the seeds (also _max)
dac_midscale_sigma_lsb         standard deviation of the step from 511 to 512 over the seeds
dac_carry_worst_seed           seed whose major carry lies furthest from 1 LSB
dac_carry_127_lsb              that seed's step from 127 to 128 (also _255, _511 and _767)
mismatch_seeds, sigma_vt_mv    20 and 12.0
dac_nominal_dnl_max_lsb        largest DNL magnitude of the nominal DAC
dac_nominal_monotonic          1 when the nominal DAC has no backward step
dac_nominal_midscale_step_lsb  step from 511 to 512 of the nominal DAC
dac_tolerance_spread_lsb       largest change of a nominal weight or mid-scale step with the
                               tighter tolerance
dac_planted_error_lsb          error of the planted change of the mid-scale step
dac_superposition_error_lsb    largest difference of the mid-scale step from the weights and
                               from the ring's current, nominal and every seed
dac_current_shift_max_pct      largest change of the ring's current at code 0 or 1023 over
                               the seeds
dac_window_low_ghz             the worst seed's slowest code (band 63, fine 0), estimate
dac_window_high_ghz            the worst seed's fastest code (band 0, fine 1023), estimate
dac_vring_v, dac_lsb_mhz       vring and K_DCO at the 6.4 GHz code
dac_gain_ghz_per_ma            ring gain per DAC current at that code
=============================  ========================================================

The figures below are from the ``dac`` bench in the clean-clone CI run of commit e441a79, on
the schematic (144-copy bias branch, 35.6 kΩ fine reference).

================================  ====================  ====================  ====================
figure                            tt                    ss_hot                ff_cold
================================  ====================  ====================  ====================
dac_dnl_max_lsb (at most 4)       0.66                  0.78                  0.69
dac_dnl_worst_seed                19                    19                    19
dac_monotonic_seeds               20                    20                    20
dac_backward_steps_max            0                     0                     0
dac_midscale_step_min_lsb         0.34                  0.22                  0.31
dac_midscale_step_max_lsb         1.50                  1.37                  1.61
dac_midscale_sigma_lsb (<= 0.5)   0.293                 0.296                 0.339
dac_carry_worst_seed              19                    19                    19
127, 255, 511, 767 (LSB)          0.95 0.77 0.34 0.77   0.83 0.69 0.22 0.69   1.00 0.76 0.31 0.76
dac_nominal_dnl_max_lsb           0.069                 0.191                 0.030
dac_nominal_monotonic             1                     1                     1
dac_nominal_midscale_step_lsb     0.937                 0.818                 0.975
dac_tolerance_spread_lsb          2.3e-6                3.0e-6                3.2e-6
dac_planted_error_lsb             0.0009                0.0023                0.0004
dac_superposition_error_lsb       0.006                 0.019                 0.011
dac_current_shift_max_pct         2.47                  2.01                  2.74
dac_window_low_ghz (<= 4.8)       3.035                 2.587                 3.826
dac_window_high_ghz (>= 6.4)      9.700                 9.257                 10.519
dac_vring_v                       0.4366                0.4300                0.4381
6.4 GHz code (band, fine)         16, 621               12, 533               24, 517
dac_lsb_mhz                       0.739                 0.405                 0.976
dac_gain_ghz_per_ma               4.081                 3.185                 3.921
cpu_minutes                       9.15                  7.74                  8.57
================================  ====================  ====================  ====================

The per-seed steps below, and the comparison with the 320 nm unit after them, are from the
160-copy branch with the 32 kΩ fine reference (``signoff sim`` of the ``dac`` bench, tt and
ss_hot on commit 1bb3031, ff_cold on commit e19a126).

Per seed, the step from 511 to 512 (LSB) is:

====  ========  ========  ========
seed  tt        ss_hot    ff_cold
====  ========  ========  ========
0     +0.54     +0.20     +0.67
1     +0.72     +0.48     +0.81
2     +0.57     +0.54     +0.52
3     +1.16     +1.06     +1.21
4     +1.48     +1.35     +1.59
5     +1.00     +0.91     +1.03
6     +1.02     +0.86     +1.09
7     +0.60     +0.42     +0.63
8     +0.92     +0.65     +1.05
9     +1.11     +0.81     +1.29
10    +1.27     +1.18     +1.33
11    +0.81     +0.65     +0.86
12    +0.84     +0.72     +0.86
13    +1.02     +0.84     +1.10
14    +0.74     +0.57     +0.80
15    +0.67     +0.72     +0.57
16    +0.51     +0.43     +0.48
17    +1.01     +0.88     +1.06
18    +1.17     +1.03     +1.24
19    +0.32     +0.16     +0.32
====  ========  ========  ========

Against the 320 nm unit (sigma 1.41 LSB at ff_cold, 9 monotonic seeds of 20, worst DNL 3.15 LSB),
the step from 511 to 512 spans 0.16 to 1.59 LSB over the seeds and corners, every seed is
monotonic, and the worst DNL is under 0.85 LSB. The nominal DAC steps 0.78 LSB from 511 to 512
at ss_hot because the switches of bits 3 to 9 drop more than those of bits 0 to 2, which run 3
to 5% heavy there. The DAC's LSB at ss_hot is 131 nA against about 172 nA with the 320 nm unit,
because the longer unit's source-gate voltage is higher there and leaves its reference resistor
less, so K_DCO at the 6.4 GHz code falls from 0.63 to 0.42 MHz. At code 1023 at ss_hot the bits
carry 86% of the current that they carry with vring at 0.30 V (92% with the 320 nm unit, DAC
alone by hand), so their headroom there is smaller than before.

DAC area
--------

The area below is an estimate from the schematic, not a layout. Transistors are counted in
minimum devices (nfin·L/20 nm) at 2.43·10⁻³ µm² each, which is the kit's cell area per added
fin (INVx13 against INVx2, 0.81 and 0.216 µm wide by 0.27 µm, with 78 and 12 fins). The capacitors are taken as MOS
gates of 20 nm at the density of the kit's model at each capacitor's bias (an AC run at tt):
36.8 aF a fin for Cvbp (PMOS, 0.29 V source to gate), 54.9 aF for Cdec (NMOS at vring) and
65.6 aF for Cdelay (NMOS at vdd). ASAP7 has no capacitor device, so a MIM or metal capacitor
would change the last three rows.

=================================  ===========  ===================  ==================
part                               value        minimum devices      area (µm²)
=================================  ===========  ===================  ==================
fixed bias (4608 fins, 40 nm)      0.96 mA      9216                 22
ten bits (2560 nm sources, switch  1023 units   262364               638
and dump switch with gates)
fine reference and its start-up    6.7 µA       90160                219
diode (2560 nm)
reference, start-up, enable, rest  (n/a)        1588                 4
Cvbp, filter and hold (to vdd)     100 pF       2.72·10⁶             6600
Cvbf, the bits' filter (to vdd)    50 pF        1.36·10⁶             3300
Cdec (vring to vss)                3 pF         5.5·10⁴              133
Cdelay (power-on delay)            2 pF         3.0·10⁴              74
total                                                                about 10987
=================================  ===========  ===================  ==================

Cvbf is taken at Cvbp's density. The two filter capacitors are about 90% of the DAC's area,
which is about 105 µm on a side. The transistors alone take about 883 µm², of which the
2560 nm bit sources and the fine reference are about 856. With 320 nm sources the transistors
took about 83 µm² and the DAC about 10190 µm².
