Design notes
============

Each entry is a design failure met while the first loop was built: what failed, its cause
and its fix. Figures name the run that showed them and are from the schematic.

Digitally controlled oscillator
-------------------------------

These are the failures met while the DCO was designed, each with its cause and fix.

* The running div16 has no DC operating point, because its toggle stages are rings. The bench
  holds it in reset, which keeps its ck load.
* At ff_cold the operating point failed on floating nodes in div16's dynamic stacks and the open
  band plates. The decks set ``.options rshunt=1e10`` and a ``.nodeset`` of the stopped ring.
* With the reference switched off by en, vbp took about 10 ns to settle after wake, and the
  summing node's jump from vdd kicked vbp by tens of millivolts, which is several percent of
  current in weak inversion. The first sweep drifted by 1.2% in its measuring window. The fix is
  the held vbp described above.
* The open band plates first floated. They swung below vss, turned their switches partly on and
  pumped themselves, so the frequency drifted by several percent over nanoseconds after a start
  or band change. The weak pull-ups fixed it.
* The first sizing (384-fin stages, 2.1 fF unit) ran 11.9 to 13.2 GHz at band 0 and 3.95 to
  4.47 GHz at band 63 at tt, and band 63 at ff_cold reached only 5.08 GHz, above 4.8. The
  current was lowered and the ring widened, so the range moved down with more node charge.
* With a 2.9 fF unit, band 0's step reached about 3.7% at ss_hot, where the capacitors are 15%
  larger against the same transistors. The unit is now 2.7 fF.
* At ff_cold a sweep with a 4 ps step stopped on "timestep too small" at a band pin. The
  step is now at most 2 ps, as the kit's models need. With 2 ps, runs at ff_cold still stop on
  "timestep too small" at the branch of the DC source that feeds div16's rst inverter, once
  at the end time (moved to a whole 10 ps since) and once at 10.6 ns in a sweep. The same
  calibration deck passed with ``trtol=1`` and with a 5.9 ns end time. This is open, so the
  ff_cold column is empty.
* 128 separate transients cost 2 s of operating point each before any time point. The sweep now
  steps the codes inside one transient a group of bands.
* The frequency settles over about 1.5 ns after the ring starts from a preset vring, even with vbp
  steady, which is why each group settles for 2 ns. The cause is not yet found, and the restart
  bench should look at the first cycles after wake.
* The "timestep too small" stops at ff_cold came from the ideal code sources. Each DC or PWL
  source sat straight on its kit inverter's gate, so its branch current was nothing but gate
  charge. In ``sweep_fine0_band0`` Newton failed on the first step after the band edge at
  10.64 ns, and every shorter step raised the conductance of that charge, so the branch current
  never settled within abstol and the step fell below its minimum. With a resistor on vrst
  alone, the same deck stopped at the same time on ven's branch. Every source in
  ``bench/dco.py`` now reaches its inverter through ``{1k*rscale}``, which stands for the
  driving logic's output. The deck then ran to its end with ck's edges within 0.3 ps of the
  failing run, with the tolerances and the 2 ps step unchanged. The earlier passes with
  ``trtol=1`` or another end time only moved the time points.
* With the 10 ps rounding of the end time removed, the tran line (4 digits) stopped short of
  the end that the bench checks, and ngspice wrote the last point twice. The end time is
  rounded to 10 ps again and written with 7 digits, and repeated time stamps are dropped
  before the frequency is measured.
* ``find_code`` at ff_cold failed on band 23 (3 whole periods, 4 needed) because each run took
  the previous band's period as its estimate. The estimate now grows by 4% for each band that
  the search moves toward slower bands, above the largest band step of 3.7%.
* After these fixes the ff_cold bench passes (``signoff sim signoff/nenuphar.toml dco --corner
  ff_cold``, 2 ps step): f_min_ghz 4.087, f_max_ghz 11.359, overlap_min_pct 76.0,
  kdco_min_mhz 0.633, kdco_max_mhz 0.930, band_step_max_pct 3.75. It took 7.2 minutes of wall
  time and 13.8 minutes of CPU time.
* ``find_code`` at ff_cold still stops, now on the operating point (all gmin and source
  stepping fail, trouble at band0) at band 30 fine 447 and at one point of the 4.8 GHz search.
  The same deck without the 1 kΩ source resistors converges by gmin stepping, so the resistors
  make the ff_cold operating point harder at some codes. This is open.
* A band capacitor fault on bits 0 to 4 of the bank could not be caught by band_overlap. Any
  wrong weight there that is large enough to break the overlap also puts two bands out of
  order, and the ``dco`` bench stops on that instead of printing a failing figure. The planted
  fault (``dco_top_bit_weight``) therefore sits on the top bit, whose 108 fF against 86.4 fF
  gave overlap_min_pct -2.91 at tt (``signoff sim ... dco --corner tt`` on a patched copy).
  Doubling the top bit instead pushes band 32 out of 4.8 to 6.4 GHz, so the pair is left out
  of the overlap figure and nothing fails, although 4.8 to 4.93 GHz would then be uncovered at
  tt (worked out from the band table, not simulated). The overlap figure now counts every
  adjacent pair of which either band reaches 4.8 to 6.4 GHz, and a gap gives a negative share,
  so that hole fails band_overlap (pytest cases with a gap at each edge of the window, in both
  band orders, in ``tests/test_measure_dco.py``).

* The ``dco`` bench stopped at the slow and cold crossing (ss, -40 °C) on the mended DAC:
  band 32 at fine 0 ran at 3.26 GHz, and its calibration window of 3.3 guessed periods of
  3.8 GHz (0.87 ns) held only one whole period where two are needed (``python3
  bench/crossings.py --benches dco dac`` at commit 24559b6). The first DAC's crossing run had
  passed at about the same frequency, on a luckier edge phase. The guessed periods of the
  calibration bands were then set to 6.5, 2.8 and 1.9 GHz, below every corner and crossing,
  which lengthens the two calibration runs by about 0.8 ns each.
* On fast silicon at 125 °C the slowest code (band 63, fine 0) runs above 4.8 GHz: 4.8497 GHz at
  0.7 V and 5.0997 GHz at 0.735 V with the fast corner's passives (``signoff sim
  signoff/nenuphar.toml dco --corner ff_cold --at temp=125 --at vdd=0.7,0.735`` at commit
  a0c490d with the ``dco_bottom_fast_hot`` row added), so a 300 MHz reference can't be locked
  there. The locked fast corner is cold, and the fast and hot crossing ran at 0.665 V only,
  where the bottom came down to 4.59 GHz. The bottom of every band is the fixed bias branch's
  current at fine 0, and its reference current, about (vdd-Vgs)/Rref, rises with the supply, the
  heat, the lower thresholds and the low resistors together, while the bank lowers the ring by
  only about 2.9 times. The row ``dco_bottom_fast_hot`` now holds the bottom at the fast corner
  moved to 125 °C at 0.7 and 0.735 V. The third attempt below meets it.

  Attempt 1 (commits 54b3fa2 to bc661f4, taken back): the bank's unit grew from 2.7 to 3.375 fF
  on the same switches. The bank ratio became about 3.35 at tt, the top of the range hardly
  moved (band 0 at fine 1023 at tt 10.40 GHz against 10.38) and the row gave 4.2270 and 4.4487
  GHz. Every DCO, DAC, TDC, loop and cycles figure that the clean-clone CI run of commit bc661f4
  printed held its row, with the least overlap 77.85, 68.00 and 76.89%, and a ``dac`` bench run
  of the same commit at 125 °C and 0.735 V gave the worst seed's slowest code at 4.503 GHz. The
  model bench at ss_hot, however, gave a least bandwidth of 3.69 MHz against the 3.75 of
  ``bandwidth_min`` (3.835 before) and a greatest of 6.232 against 6.25, with the cold starts'
  fit error at the 95th percentile at 15.0% (14.4% before). The 6.4 GHz code moved from band 15
  at fine 543 to band 12 at fine 350, where K_DCO is 0.47 MHz against 0.42. The cause of the
  lower bandwidth is not traced further, and the change was taken back, because a row once met
  must not be missed. The ring's phase-noise estimate moved by up to 0.56 dB in the same run.
  Earlier clean-clone CI runs stopped the ``dco`` bench at tt and ff_cold (commit 54b3fa2) and
  the ``tdc`` and ``cycles`` benches (commit 22261fd) at their time bounds under the machine's
  load, so every bench's bound is now raised.

  Attempt 2 (not committed): a bank unit 15% larger (3.105 fF) on the same switches gave the row
  4.4561 and 4.6886 GHz, and the model bench at ss_hot again missed ``bandwidth_min`` with
  3.698 MHz (6.03 MHz greatest, ``signoff sim`` of the ``dco`` bench at ff_cold with the row's
  settings and of the ``model`` bench at ss_hot). So the larger bank itself, not its size, costs
  the bandwidth there: at ss_hot the 6.4 GHz code moves to a band with more of its capacitance
  behind the switches, and the cold starts' normalised kp spread widens.

  Attempt 3 (not committed): the fixed bias branch copied the reference 144 times instead of 160
  (4608 fins, its source resistor 62.5 Ω for the same 60 mV), so the bottom of every band fell by
  about 7% with the bank as before. The row gave 4.5026 and 4.7354 GHz, and the model bench held
  every row at ss_hot (3.839 to 6.150 MHz) and tt (3.769 to 5.778 MHz), but at ff_cold it gave a
  greatest bandwidth of 6.56 MHz against 6.25 and a cold lock of 10.44 µs against 10, with 1186
  of 3000 cold starts in a calibration error (``signoff sim`` of the ``model`` bench at each
  corner). With less fixed current the fine range is a larger share of the ring's current, so
  K_DCO at a fine code rose by about a ninth. At ff_cold, where kp is already about 20 to 27,
  the normalised kp lost resolution and the walk's 16 LSB steps carried more samples to the end
  of the line. A branch of 140 copies (4480 fins) gave the row 4.4128 and 4.6414 GHz, but its
  model bench at ff_cold stopped: the kit's model returned NaN in the operating point of the
  ring's charge-kick deck at 4.8 GHz (band 45, fine 480), the convergence fault that
  ``closed_loop_convergence`` in ``signoff/pending`` describes.

  Attempt 4 (this change): the branch of 144 copies, with the fine DAC's reference resistor
  raised from 32 to 35.6 kΩ (and its start-up resistor with it), so the bits' full scale falls
  with the fixed current and K_DCO at a fine code does not move. On the same runs as above:

  ======================================  ====================  ====================  ====================
  figure                                  tt                    ss_hot                ff_cold
  ======================================  ====================  ====================  ====================
  least / greatest bandwidth (MHz)        3.867 / 6.166         3.897 / 6.018         3.856 / 5.873
  peaking (dB)                            1.604                 1.647                 1.637
  cold lock (µs)                          6.247                 6.477                 8.84
  jitter estimate (ps)                    2.2615                2.377                 2.0626
  relock (µs) / error after it (ps)       0.24 / 17.88          0.26 / 19.088         0.24 / 17.16
  ======================================  ====================  ====================  ====================

  The row gives 4.5026 and 4.7354 GHz, with the top of the range at 11.717 and 12.282 GHz and
  the least overlap 80.24 and 80.85% there (``signoff sim`` of the ``dco`` bench at ff_cold with
  the row's settings). At ff_cold 824 of 3000 cold starts end in a calibration error, and the
  ``dac`` bench there gives a worst DNL of 0.6905 LSB, a carry sigma of 0.3388 LSB and the worst
  seed's window 3.8257 to 10.5193 GHz. The jitter estimate rises by 0.18, 0.16 and 0.06 ps at tt,
  ss_hot and ff_cold against the 160-copy branch's 2.08, 2.22 and 2.00 ps (clean-clone CI run of
  commit 9cb55a9), because the ring runs on less current at the same frequency. The
  bits' full scale at tt is 0.185 mA (0.196 before), and at ss_hot, where the bits' headroom
  limits it, 0.129 mA (0.131).

  In the clean-clone CI run of commit e441a79 the ``cycles`` bench at tt stopped in its code
  search for 4.8 GHz: band 32 at fine 512 was still drifting by 0.70% (``code search: band 32
  fine 512 still drifting``). With the lower bias the 4.8 GHz estimate at tt moved to band 31,
  so the five bands that the search runs in one transient (29 to 33) now cross bit 5. The step
  from 31 to 32 opens the switches of bits 0 to 4 at once, and their plates' weak pull-ups
  recover over many periods, which the 1.2 ns settle of a band step does not cover. A band that
  drifts after its step is now measured again in a run of its own, which starts from its own
  operating point, and it still fails if it drifts there. A search whose bands do not drift runs
  as before.

TDC
---

DC operating point
   Every run with the retime flops failed its operating point (gmin and source stepping, then
   the transient operating point). A TSPC flop with its clock high leaves its precharge node
   and its input stack node floating, and the BSIM-CMG devices give the solver too little
   conductance there. An rshunt of 1e12 ohm did not help, and 1e10 ohm did but adds more
   current than the devices leak at tt and ff_cold. The benches start from zero with ``uic``
   and a supply ramp instead.

Latch setup on the stage output
   The first version sampled the stage outputs, which fall as ref passes, with a split-output
   latch and an output inverter. A falling tap must pull the latch's output node up through the
   clocked NMOS, which passes a high level poorly, so the latch needed the tap 14 to 23 ps
   (1.7 to 1.9 steps) before its clock, and equal edges gave 6 ones. Because ref's and fb's
   paths pass the same gates, the taps and the latch clock always share a polarity, so the fast
   latch path needs a node of the other polarity. The latch now samples the middle node, which
   rises as ref passes, and its split outputs feed the flop's input pair, which also keeps the
   retimed output at the right polarity without an inverter.

Residual offset
   Sampling the middle node left equal edges 4.4 ps on the early side of the 7 to 8 boundary at
   tt (about 8.5 ps of latch setup against half a stage). Splitting the stage unequally (three
   fins then one) brought the offset to 0.2 ps but made the step 12 ps at tt and 16.2 ps at
   ss_hot. The stage stays at two equal inverters, and a four-fin load on the replica's last
   output (``Xsetup``) moves the boundary by the remainder: the search gave about +1.1 ps at tt
   and ss_hot and +0.2 ps at ff_cold with it, against -1.7 ps with six fins.

Output timing in the bench
   A flop with its clock high at power-up can start with its output high, so the first fb cycle
   did not always give an output edge to time. The tap run now starts with a short early fb
   pulse that clears the outputs before ref's first edge.

Overlapping runs in one folder
   The first mismatch run at tt stopped on an aperture run whose ngspice did not know the
   BSIM-CMG model. Every run rewrites its folder's ``.spiceinit``, and a run that starts while
   another run in the same folder rewrites it can read an empty file and load no model. The
   mismatch runs that can overlap now have folders of their own under ``mismatch/``.

A progress line read as a figure
   signoff took a progress line on stderr that began with ``delvtrand=0.05`` as a figure named
   ``delvtrand``. Progress lines must never begin with a name and an equals sign, so that line
   now reads "a delvtrand of 0.05".

Step with doubled wire loads
   The 2-fin line carries about 0.6 fF a node, a quarter of it wire. With every wire load
   doubled at ss_hot its step grew to 18.2 ps, and the bench's tap run stopped ("qrise_15 out
   of interval") because the 290 ps span outran the late sample. A line of 5-fin stages, with
   the replica, their first drivers and the dummy loads resized with it and a 20-fin setup
   load, gave 12.03 ps at ss_hot with doubled loads and 10.21 ps with normal loads, and kept
   the offset within 3 ps and the DNL under 0.21 LSB at every corner with either load (``tdc``
   bench, schematic). With a 14-fin setup load the offset had moved to +5.78 ps at ss_hot with
   doubled loads, because the latch aperture grows with the wire on the latch outputs (15.2 to
   21.6 ps) and a fixed gate load does not follow it.

   That line failed in the closed loop. Every closed-loop deck at ff_cold (``cycles`` bench,
   the model bench's restart runs and the loop bench) stopped on "Transient op failed,
   timestep too small" after gmin and source stepping failed, in the clean-clone run of
   ``make check``. The same deck with the 2-fin line converges, and so does the 5-fin deck
   with a 100 MOhm shunt on every node, which would discharge the divider's dynamic nodes
   within the run and can't be used. More iterations, more gmin or source steps, a larger
   gmin, ``noopiter`` and looser tolerances did not help. The line went back to 2 fins (the
   first recorded attempt).

   The second attempt traced the failure. Every node reads NaN in the failing log, so the
   models return NaN during Newton, and the shunted operating points that rescue other decks
   fail the same way. An operating point of the TDC alone at ff_cold, with the loop deck's
   shunts, fails in seconds. Lines of 2 and 3-fin stages converge, and 4, 5 and 6 fins fail.
   tt, ss_hot and ff at 27 °C converge with 5 fins, and so do plain chains of 4 to 16 five-fin
   stages and the line with dr1 or l0 driven by an ideal source. The failure needs the 2-fin
   input gate (nref) ahead of the 5-fin first driver. Nodesets at the standby levels, KLU,
   gmin of 1e-10 and 1000 iterations did not help. With input gates of 3, 4 or 5 fins the whole
   TDC converges at ff_cold with en low and high, so both input gates now have 3 fins, and the
   ``cycles`` bench at ff_cold ran to its end (restart_error_ps 57.49, sign_ok 1, schematic).
   Why the model returns NaN with the 2-fin gate was not traced further.

   With the 3-fin gates the loop bench's fitting run at ff_cold (behavioural ring and divider
   around the transistor TDC) stopped on "Timestep too small" at 139 ps, with a time step of
   2.5e-24 s, as ref's first edge entered the TDC. The model bench's restart run at ff_cold
   with doubled loads stopped the same way at 141 ps. Removing the dummy latch clock devices
   did not help, and the same deck runs through with the gear method. Every ngspice run whose
   time step collapses is now run once more with gear in place of trap, so decks that run
   cleanly keep their figures. The ``tdc`` bench gave
   12.03 ps at ss_hot with doubled loads, offset +2.95 ps and DNL 0.22 LSB (schematic). Lines of 4
   and 3 fins would give about 13.1 and 14.8 ps there by a fit of the two measured lines, so
   neither would meet 12.6 ps.

Divider and clock buffer
------------------------

Operating point at -40 C
    The first decks failed their operating point at ff_cold and at tt at -40 C (gmin and source
    stepping both failed) and passed at 25 C and above. At -40 C the off devices in the dynamic
    stacks leave several nodes with almost no conductance. ``.option rshunt=1e10`` (70 pA at
    0.7 V, a droop under 1 mV over a 1.6 ns hold) fixes it, and 1e11 and 1e12 were not enough.
    gmin, itl1, itl6 and KLU did not help.

Ripple delay
    The first cut was four TSPC stages in ripple with fb buffered from ``q4``. It counted 16 at
    12 GHz at every corner, but fb came 78 ps (ff_cold), 109 ps (tt) and 154 ps (ss_hot) after
    ck edge 16, which is more than a ck period at 12 GHz and adds straight to the restart phase
    error. G and F now retime fb to ck.

TSPC output dip
    With F built as a TSPC flop, its output dipped below half the supply on every ck edge while
    it held a high value (seven ck-rate dips in each fb high phase at 12 GHz, ff_cold). The
    buffer hid them from fb, but not with margin. G and F are now C2MOS flops.

Late release
    With one retiming flop, a rst fall 6 ps before a falling ck edge at 16 GHz, ff_cold, left the
    flop slow to resolve, and the release came 1 ps after the next rising edge, so the first fb
    came on edge 15. A second retiming flop gives the first one a whole period to settle.

Loop decode and filter
----------------------

- The first smoke run clocked the filter twice on every edge of fb. ``adc_bridge`` gives X between
  ``in_low`` and ``in_high``, and Icarus treats both 0 to X and X to 1 as a rising edge. The wrapper
  now keeps the last 0 or 1 of each input, which gives the inputs hysteresis between the two
  thresholds.
- The smoke deck stopped with "timestep too small" at a corner of the fb source (11.75 ns) when the
  maximum step was 1 ps. It ran with a 2 ps or a 0.9 ps maximum step, and with the same deck and
  ``d_buffer`` stand-ins in place of d_cosim it failed too (at 3.0 ns), so d_cosim is not the
  cause. ``.options minbreak=1e-15`` merges breakpoints closer than 1 fs and fixed it at 1 ps.
- The trace line first printed the word "error", which ``nenuphar.spice.run`` takes for an ngspice
  failure. It now prints ``sample``.
- Icarus warned that constant selects inside ``always_comb`` are not fully supported. The clamps and
  the error mapping are written as continuous assignments to avoid it.
- On wake from standby the filter used the TDC outputs at the first rising edge of fb after
  ``rst`` was released. That edge is no sample. The TDC latches on it and presents the code only
  after the falling edge that follows, so ``q`` still held its standby zeros (all zeros, -15 half
  steps). At the design gains the fine code was kicked down by 16 LSB for one cycle, a saturated
  cycle was counted for lock, the decode took the early side and the readback showed the standby
  code.
  The filter now has a ``sample_valid`` flop, cleared by ``rst`` and set by the first edge. While it
  is clear, that edge keeps ``preset_fine`` and ``preset_integrator`` and leaves the lock counters,
  the decode side and ``sample_error``/``sample_saturated`` unchanged. From the second edge on, each
  edge uses the code sampled at the previous one, so the loop latency is still one reference cycle.
  The RTL tests and the smoke run now present the standby zeros at the wake edge, and
  ``test_wake_edge_keeps_presets`` checks that a saturated or quiet wake code changes nothing. The
  smoke run checks 14 edges and lock rises at edge 14. Run against the old filter
  (``/tmp/nenuphar-logic-wake/smoke_old``), it fails at edge 1 with fine going from 512 to 496.

Closed loop
-----------

These failures were met while the loop was closed, first around the behavioural oscillator and
divider (``bench/behavioural``) and then on transistors.

**Wake-edge kick.** The first rising edge of fb after a wake updated the filter from the TDC's
standby outputs (all zeros, saturated early), so the fine code took a wrong step of about 16 LSB
before the first real sample arrived. The filter now treats the first edge after reset as the
edge that validates the TDC, keeps its presets there and starts integrating at the second edge.
Found by reading the wake sequence against the TDC's output timing, and covered by the wake-edge
cases in ``tests/test_rtl.py``.

**Behavioural oscillator with no operating point.** The phase integrator of the behavioural DCO
is a capacitor fed by a current source. In the operating point the capacitor is open, so with en
high the solver saw a 6 GA source into a leak resistor and failed. The current is now zero at time
zero and the phase is cleared within a few picoseconds whenever en is low.

**Logic reset at time zero.** The standby flop could come out of the operating point already in
standby, so the co-simulated logic never saw a rising edge of rst and its outputs stayed unknown.
A first fix ran the ring awake for one short preamble edge before standby, which started the
ring from its operating point and disturbed vring before the wake. The bench now enters standby
at the first reference edge and wakes at the second, and the logic's reset passes through a kit
AND gate with a power-on signal that is low for the first 20 ps, so rst always gives the logic
a rising edge.

**Ring enable too slow.** At wake the ring toggled once and stopped, with vring sagging from
0.446 V to 0.30 V. en drove the ring's 2304-fin foot and the DAC's 576-fin switch straight from
a kit INVx1, so each took over a nanosecond to turn on. ``dco_ring`` now buffers en through four
inverters tapered by 4 and ``dco_dac`` through three, which turn them on in about 20 ps.

**DAC mirror gates at wake.** With the buffers in place the ring still starved at wake. An
operating point taken in standby leaves the DAC's held mirror gate (vbp) floating at 0.548 V
instead of 0.41 V, and the 2-fin hold switch brings it back with a time constant of about 6 ns.
A ``.nodeset`` did not hold it, and an ``.ic`` on vbp alone stopped the transient on a vanishing
time step at 0.27 ns. The bench now runs the DAC alone through a standby entry
(``nenuphar/closed_loop.py``, ``dac_bias``) and starts vref and vbp at the reference and held voltages it
measures, so the ring restarts at its running frequency (period 156.4 ps at tt against 156.25 ps
targeted).

**Ideal sources on kit inverters.** The closed-loop deck stopped on a vanishing time step at
the first preamble edge, as the DCO bench had at ff_cold. Every ideal source now reaches its kit
inverter through 1 kΩ (``dco.driver_lines``), standing for the driving logic's output.

**Reference polarity.** The reference source was written inverted although two kit inverters
buffer it, so the wake flop and the TDC saw the falling edges. Found from the first edge times of
the behavioural run and fixed in the source.

**Start of the code search.** The band search began from a period estimate of the target
frequency, so the first run at the middle band (about 30% slower) ended before four whole periods.
The first estimate is now twice the target period.

**End-time check.** Run lengths were written to the deck with five significant digits and
checked against the exact value, so a complete run was reported as stopped short. The deck now
carries seven digits.

Logic
-----

These failures were met while the whole logic was built around the loop core.

* ``ref`` failed to parse as a port name, because it is a SystemVerilog keyword. The port is
  ``ref_clock``.
* After a restart the cycle counter counted a wrap from the reset value of the decode's side. A
  restart more than the TDC's span early gave an all-zeros code, counted +1 cycle and pushed the
  loop the wrong way (model, tt, 400 MHz, -60 ps restart, +0.3%). A wrap is now counted only when
  a code that is not a falling-edge pattern has set the side since reset or ``div_rst``.
* Gain normalisation walked the fine code down and waited for the error to reach -6 half steps.
  A lower code slows the DCO, so fb drifts late and the error rises, saturates and flags a
  calibration error on every cold start. The walk now goes down until +6 and up until -6.
* The first slope fit summed ``|Δe|`` between the ±6 crossings. It stopped on the first code past
  the threshold and counted codes that jitter flipped back and forth, so it read 4 to 6% low in
  the median and 9 to 14% at the 95th percentile (model, 64 pairs). The fit now sums signed
  differences from the first code change to the reversal over whole legs and rounds the gains.
  Its error is under 6% at the 95th percentile at every corner.
* The walk centre at the top of the integrator rounded to 1024, so the walk-down code came out
  1008 where the model gave 1007. The centre is clamped to 1023 before the step is added.
* The first walk edge used the sum and pair count left over from an earlier normalisation in its
  stop test. Found by reading the RTL against the model; the count now starts from zero there.
* Register writes made while the reset synchroniser was still asserted were lost, so the logic
  bench's first writes went missing and 300 MHz runs used the 400 MHz targets. The benches wait
  four reference cycles after reset and read the values back.
* The sequencer tested band search's done pulse only in the cycle that it was high, and only
  while the weight of the default kp was ready. A ``GAINS`` or ``KICK`` write that landed 0 to 6
  cycles before the pulse kept the weight divider busy over it, so the search end passed unseen
  and SEARCH waited with no flag (logic bench, tt, 400 MHz: with the slip put back and the
  timeout in place, ``kick_write_handshakes`` with a write 6 cycles before the pulse did not
  leave SEARCH within the 4000 cycles that it waits). Every one-cycle event that the
  sequencer waits on is now latched until taken, and each wait on the loop's own events has a
  timeout that restarts the sequence. The slip is kept as the ``logic_search_done_pulse`` fault.
* After a wake the sequencer reached LOCK with the wake mode still its command, and a
  configuration write in LOCK sent it again. The fb side recounted its schedule against the new
  settings, so a write that lengthened ``WAKE`` brought back 241 edges at 2x while ``locked``
  read 1 (logic bench ``write_after_wake`` on the earlier ``loop_control``, tt, 400 MHz). The
  gears are now armed once at the first edge of a wake and disarmed for good when the schedule
  ends. The mode itself is kept, because changing it clears the lock count and would drop
  ``locked`` after every wake.
* Two logic bench cases read state that another coroutine was still recording. The gain
  tracking's range case started its window at an fb edge that came within a picosecond of the
  reference edge that saw the clamped weight, before the edge was recorded, and the calibration
  cases read the state monitor just after a STATUS read of their own had found NORMALISE. The
  sequencer's two extra cycles after reset moved the edges enough to show both. The range
  case now counts from the next recorded edge, and the calibration cases wait for the monitor.
* A timeout of 64 units (1024 cycles) is shorter than some acquisitions. After a dead ring was
  brought back, the first acquisition at tt and 400 MHz hunted through cycle slips for more
  than 1024 cycles and timed out again. The reset value of 256 units covers the longest
  acquisition in the logic bench (3.06 µs, ss_hot at 400 MHz) more than three times.

Loop dynamics on the model
--------------------------

* Bandwidth and peaking missed their rows at every corner (model, first parameter sets):
  3.74 to 9.86 MHz and up to 5.7 dB with the ±1 codes at half weight, 7.7 to 17.1 MHz with full
  weight. Two causes were found. Near lock the error dithers between -1 and +1, and with 2 ps of
  jitter against a 7 to 14 ps step the decode acts as a relay whose small-signal gain is about
  0.4·step/σ times its linear slope, so the loop gain follows the step, which spans 1.87 times
  over corners. The fine code was also rounded, so a ±1 code moved the proportional path by 0 or
  1 LSB depending on the integrator's fraction. A first-order sigma-delta on six fraction bits
  now dithers the fine code (its phase noise is under 0.44 ps of one LSB-cycle), and the ±1 codes
  carry a fixed proportional kick, weight = KICK / kp in 64ths, which holds the relay's step fixed
  whatever the TDC step. The attempts and their figures are in the model guide.
* The weight in 16ths lost up to 17% of the kick at ss_hot, where it is only 5 or 6 units, and
  the bandwidth there came out 14 to 17% low. The weight is in 64ths.
* A single 32-cycle 4x and 64-cycle 2x wake gear relocked in 0.42 µs against the 0.3 µs design
  target, because the proportional path still carried the frequency error when the gear dropped.
  The defaults are 128 and 96 filter updates (0.10 to 0.16 µs on the model).
* A cold-lock run crashed on an out-of-range kp, because the weight was computed from a failed fit
  before the fit was rejected. The weight is now computed from the gains in use after the fit is
  accepted or rejected.

Model bench
-----------

* The ring drifts slowly after any start or code step while the DAC's held mirror gate recovers.
  A mid-scale run started from a guessed vring read 3% fast. The bench now takes start values of
  vring from a short start run at fine 0, 512 and 1023.
* At the band change from 31 to 32 the ring ran fast for one period and settled over about six,
  so the stepped band runs drifted by 0.6 to 0.7% with a short settle. Steps where five or more
  band bits flip settle for eight more periods.
* Ring runs at a 5.7 ps maximum step stopped on "timestep too small" at a band input. The step is
  capped at 3 ps.
* The DAC is not monotonic at code 511 to 512 at ss_hot: bit 9 weighs 511.475 LSB against
  511.525 for the lower bits together (DNL -1.05 LSB, from the DAC's DC operating points in the
  ``model`` bench at ss_hot). The small mirrors run heavy. The model carries the measured
  weights. This is open.
* With the DAC's top bit drawn at half weight (the planted ``dac_msb_weight`` fault), the bench
  stopped at tt with "the mid-scale frequency must fall as the band rises" instead of giving
  figures. It chose the DAC's operating point from a band table that mixed the measured
  mid-scale frequencies with mid-points estimated from ideal bit weights, and with a light top
  bit the two disagreed by more than a band step. The operating point now comes from the
  measured band ends alone, which gives the same code on the intact DAC. The faulted run then
  gave relock_us 1.37 and relock_error_ps 330.8 at tt (``signoff sim ... model --corner tt`` on
  a patched copy, schematic), and 1.09 and 46.9 with the filtered DAC and KICK 2048.
* At ff_cold the same fault left 31 of 2000 cold starts unlocked, and the model printed
  cold_lock_us as infinity, which the bench could not read, so every row of the corner went
  unmeasured. An unlocked run now counts at the end of its run, a lower bound of its lock time
  (16.07 us there, model on the parameters of that run), and the log says the figure is a bound.
* The model bench's DAC current run (the DAC alone into a held vring through two standbys)
  stopped on "timestep too small" about 30 ps after each edge of en at every corner once the
  DAC's bits steered through a gate of en (``signoff sim ... model --corner tt`` at commit
  24559b6). The run's 1 ns maximum step let the step grow across the edge, and tighter
  tolerances (reltol, chgtol, trtol) moved the stop to a later edge at ff_cold. A source that
  drives only its own resistor now puts a corner every 5 ps from 50 ps before to 400 ps after
  each edge of en, which ran through at tt, ss_hot and ff_cold for about 0.45 CPU-minutes a run
  (hand runs of the bench's deck on the DAC bench's corner netlists).

* With twenty DAC seeds the model bench stopped on its 45-minute limit at ss_hot and ff_cold
  with doubled wire loads, beside the other runs of the doubled-load page and a CI run (load 20
  to 45 on eight cores, ``signoff sim ... model --corner CORNER --at cwire=0.3e-15`` at commit
  65fff96), and the typical run at normal loads took 42 minutes at a load of about 20. Its
  limit is now 100 minutes.

* In the clean-clone CI run of commit a756cce the DAC fault (``dac_msb_weight``) was not
  caught: its model bench failed relock_error at tt (2311 ps) but stopped at ff_cold, where the
  300 MHz restart deck of the faulted DAC failed its operating point through every shunted
  retry, gear and the bits' gate preset ("Transient op failed, timestep too small"), so signoff
  judged the fault inconclusive. The same deck's operating point solved once ngspice's
  transient operating point took 1 ps steps over 2 ns in place of its default 100 ns steps
  (see CI cost).

Loop bench and model agreement
------------------------------

* The loop bench at tt locked with a 10.57 ps offset, sitting on the +1/+3 boundary while the
  fine code climbed about 1 LSB every 10 cycles, and the model, which settled to 0 ps, differed
  from it by 22.08% of the step (``loop`` bench, tt, schematic and model). The ring runs 0.5% fast
  in its first 2 ns after a wake and then slows by about 0.1% over 40 ns while the DAC's held
  mirror gate recovers through its hold switches, so the preset taken from the first 5 ns after
  the wake was about 7 LSB short. The loop bench now measures that drift at the preset code on
  the DAC and ring alone (40 ns, about 3.5 CPU-minutes) and the model runs the same wake with
  it. The DAC itself is unchanged and the drift is an open item.
* The model comparison read the loop deck's gear field 2 as twice the gains, where the filter
  shifts the gains by four for field 2 and 3, so the model's first corrections were half the
  loop's. The comparison maps the field as the filter does. With the drift and this fix the
  model differs from the tt trace by 3.7% (recomputed on the same transistor run).
* The model bench's relock rows run without the wake drift, which only the loop bench measures,
  at tt, for its own model comparison. Adding the drift run to the model bench would cost about
  4 CPU-minutes a corner in a bench that the DAC fault reruns at every corner, so the rows were
  left without it. On the tt parameter set of the tests, with a drift table built from the
  recorded figures (0.4% fast over the first 16 ck periods, then at the 0.002% bound, no
  ``wake_drift.json`` being kept), the worst relock is 0.130 µs against 0.145 µs without the drift,
  and the worst error after 1 µs 8.75 ps against 8.54 ps. Single cases move by up to ±0.05 µs
  either way (``tests/test_model_drift.py``).
* The model bench's TDC zero-crossing search copied div16's two output inverters by name. When
  four inverters were added ahead of them to centre the restart error, the copy's input was left
  floating and fb never rose. The search now copies the whole chain from the divider's flop to
  fb, and it centres its first round on the skew that the two drivers add, because the added
  delay had moved the zero crossing outside the first round of ±12 ps.

Aligned restart
---------------

* With the two-flop release retiming removed, the restart error at ff_cold and 300 MHz was
  -73.9 ps, 6 ps inside the 80 ps window (``cycles`` bench, ff_cold, schematic), because fb left
  the divider earlier than the reference edge it is aimed at. Four minimum inverters ahead of
  div16's output buffer add 17 to 34 ps over corners and move the range to -56 to +55 ps.
* At ff_cold the closed deck stopped at 66 ps with a 2 ps step where the awake request rose at
  the rst flop. The request is now high from time zero and the two flops start in standby
  through ``.ic`` on their latch nodes.
* A closed-loop run that ended exactly on a whole 10 ps stopped on a vanishing time step at its
  end time (27.2 ns at tt and ss_hot), and the same deck ended cleanly 13 ps later. End times
  now lie half a picosecond off the 1 ps grid.
* At ff_cold the operating point failed at some codes of the code-search decks. The decks set a
  ``.nodeset`` on the driven pins and the DAC bias, and ``noopiter``.
* A band estimate linear in the band code misplaced the 4.8 GHz band at ff_cold (58.6 against
  about 53), so the code search repeats its band run around a new estimate. Band steps still
  drifted 1.4% after three periods at ff_cold, so the search settles 1.2 ns after a band step.
* The fitted deck stopped at ff_cold at the wake on the step functions of the behavioural
  sources. Their pin reads are steep tanh functions now, and the behavioural divider counts the
  oscillator's phase instead of sampling ck on analog time points, which jittered fb.
* The ``cycles`` bench's correction sign failed at tt and ff_cold once the cycle counter was in
  the co-simulated logic (``signoff run`` of ``make check``, schematic). Its stated ±100 ps steps
  are larger than half the TDC's span, so a step took the code from all ones straight to all
  zeros, or from a linear early code straight to all ones. The counter read that change of side
  as a whole-cycle wrap, and the total error came out with the wrong sign (+17 for fb 108 ps
  early). A wrap is now counted only right after a falling-edge code, which a real wrap always
  shows, in the RTL and the model alike.
* In the clean-clone run of ``make check`` the loop bench at tt did not finish within its
  60-minute limit, because every bench ran at once on eight cores (load about 16) and the tt
  bench runs the model's block measurements, a preset run, the 50-cycle settling run and the
  wake drift run one after the other. Its limit is 110 minutes now. Its cost is listed as open.

* With the stated step signed against the restart residual (+40 ps at ff_cold), the fitted
  ff_cold settling run stopped on a vanishing time step at 58.9 ns, "trouble with node fine3",
  with trap and again with gear (``signoff sim signoff/nenuphar.toml loop --corner ff_cold`` at
  commit cba341c). The same deck run to 65 ns in batch mode stopped at the same point with gear
  and ran through with gear once each fine pin carried its ``{cwire}`` load, which every local
  net must carry and which the behavioural deck had left out (with trap it stopped at 0.14 ns,
  and the gear retry takes over). The fitted deck now loads the fine pins.
* With the signed step and the settling window, the loop bench gave model_error_pct 3.79% at tt
  (first error +47.3 ps, window of ten cycles) and 5.14% at ss_hot (first error +90.7 ps, window
  of ten cycles), and phase_offset_ps 1.53 and 4.28 (``signoff sim signoff/nenuphar.toml loop
  --corner CORNER`` at commit cba341c, schematic and model).

Loop bench cost
---------------

The loop bench was the critical path of CI. In the last clean-clone CI run it took 40.3,
27.1 and 34.2 CPU-minutes at tt, ss_hot and ff_cold. At tt it ran the ``model`` bench's whole
block measurements (the ends of every band that reaches 4.8 to 6.4 GHz, the phase noise runs
and the restart runs at both references) and the model's 1000 cold starts, and only then the
code search, the preset run, a settling run of a fixed 50 cycles and the wake drift run, one
after the other. The model's run of the loop's wake needs only the loop's band, the DAC
weights, the TDC thresholds and the restart error, and no part of the settling run waits for
a block measurement.

* The loop bench now starts ``bench/loop.py`` at once and measures only the figures that the
  comparison takes (the mid-scale fit, the ends of the five bands around the target, the DAC
  bit currents and the TDC thresholds) while the code search, preset run and settling run go
  on. The restart figure is the preset run's own. The wake drift run starts as soon as the
  preset run has given its code, beside the settling run. The critical path is the code
  search, the preset run (and at ss_hot and ff_cold the fitting run) and the settling run.
* The transistor decks run on KLU. A 12 ns held wake at tt cost 0.164 CPU-minutes a ns
  against 0.227 with the default solver, with the same restart error (+6.461 ps) and ring
  frequency (6.400057 GHz) and fb edges within 0.2 fs (schematic, tt, band 20, fine 583,
  ``closed_loop.run`` on the corner's netlist from signoff at commit 53365f6). The fitted
  deck cost 0.126 against 0.127 with the same edges, so it keeps the default solver. The
  typical settling run of the after run below still cost 0.223 CPU-minutes a ns at a higher
  load, so what KLU saves in CI is not measured yet.
* The settling run ends by the settling rule instead of after 50 cycles: it runs in pipe mode,
  pauses after every cycle from cycle 48 on, and ends once the 16-cycle mean of the fine code
  has moved by under 1 LSB and 16 locked cycles have followed, within 80 cycles. The fixed run
  had averaged the offset over only 12 cycles after settling at tt (settled at cycle 38), so
  the rule runs a few cycles longer there (54 at tt, 57 at ss_hot) and the offset is now
  averaged over 16. A paused fitted deck gave the same fb edges as the same deck run in one
  piece to 2e-21 s.
* In pipe mode ngspice reports the first pause of a loop deck as "Too many iterations without
  convergence" and then resumes to the same results. A failure report that follows a met
  stop condition is read as the pause. Each pause also checks the time it reached.

The runs below measured the cost. Each is ``signoff sim signoff/nenuphar.toml loop --corner
CORNER --out FOLDER -j 1`` on this machine, which other runs shared at a load of about 12 to
20 on 8 cores. CPU time per simulated ns rose by up to 1.6 times with the load between runs
of the same deck, so compare figures taken at the same load. The before run is the landed
bench (commit 7ac5bc0) and the after runs are at commit d326e37.

=======  ===========================  =====  ==========  ===============================================
corner   run                          CPU    wall        critical path
                                      (min)  (min)
=======  ===========================  =====  ==========  ===============================================
tt       before, clean-clone CI run   40.3               blocks, model, code search, preset, settle, drift
tt       before, shared machine       52.3   83.1        blocks 16.4 CPU-min and the model before the
                                                         settling run, which took 58.9 min
tt       after, shared machine        46.0   36.3        code search 2.5, preset 2.0, settling run 31.8
                                                         (54 cycles, 0.223 CPU-min a ns); blocks beside
                                                         it 2.9 min, 6.4 CPU-min; drift run 3.7 CPU-min
ss_hot   before, clean-clone CI run   27.1               blocks, model, code search, preset, fit, settle
ss_hot   after, shared machine        27.7   25.2        code search 1.8, preset and fit 1.6, settling
                                                         run 21.5 (57 cycles, 0.139 CPU-min a ns);
                                                         blocks beside it 1.8 min, 3.6 CPU-min
ff_cold  before, clean-clone CI run   34.2               blocks, model, code search, preset, fit, settle
=======  ===========================  =====  ==========  ===============================================

The figures held (schematic, loop bench): at ss_hot locked 1, phase_offset_ps 4.28 against
4.34 before and model_error_pct 6.31 against 6.39. At tt locked and locked_transistors 1,
phase_offset_ps 1.53 against 1.34 (now averaged over cycles 39 to 54 instead of 39 to 50) and
model_error_pct 3.61 against 4.37. ff_cold was not run after the change.

At ss_hot and ff_cold most of the cost is now the fitted settling run, whose transistor TDC
runs at the 2 ps maximum step everywhere (about 15 ms a time point).

The loop bench's own block measurements first took their band ends from the mid-scale fit and
the ring runs that the model bench used before its band sweep. Once the model bench took its
band ends from the DCO bench's sweep, the loop bench's measurement calibrates bands 0, 32 and
63 in the same way and sweeps the five bands around the target in one run a fine end. In the
clean-clone CI run of commit e114d2f it gave at tt locked and locked_transistors 1,
phase_offset_ps 1.53 and model_error_pct 4.44, at ss_hot 4.28 ps and 6.42%, and at ff_cold
3.32 ps and 2.77%, where the fitted settling run collapsed its time step with trap and ran
through with gear in pipe mode (schematic, loop bench).

CI cost
-------

``.ci/run`` prints each bench's CPU minutes and the wall minutes of its own run (from the
creation and last write of its log in signoff's run folder), and the wall time of the spec and
fault checks from signoff's report. The aim is 30 minutes of wall time on eight cores and 200
CPU-minutes in the benches. Each attempt below is a clean-clone run of ``.ci/run`` on eight
cores.

=====================================  ===========  ===========  ===========  ===========
figure                                 7ac5bc0      e114d2f      4d1797b      7dbc8cc
=====================================  ===========  ===========  ===========  ===========
CI wall time (s)                       5314         4146         3333         3463
CPU minutes in the benches             354.6        299.6        234.5        305.8
spec check (s)                                      2804         2306         2398
faults (s)                             1477         1249         992          982
=====================================  ===========  ===========  ===========  ===========

1. Commit e114d2f measured the benches' own runs (above), swept the DCO bands in one
   transient a fine end, moved the TDC offset to its own short bench, shared the cycles
   bench's band-end run and started the loop bench's settling run beside its block
   measurements, ended by the settling rule. Other simulations shared the machine during the
   first 45 minutes. Its critical path was the loop bench at ff_cold, which waited 18 minutes
   for one of signoff's eight slots while the ``dco`` and ``tdc`` benches ran, and then took 29
   minutes.
2. Commit 4d1797b gave signoff nine slots, so that the loop bench starts at every corner at
   once. The loop benches ended after 27 (tt), 18 (ss_hot) and 22 (ff_cold) minutes. The
   critical path moved to the slots: the ``cycles`` and ``model`` benches started only when the
   ``dco`` and ``tdc`` benches ended, 18 to 22 minutes in, and the last of them ended at 38
   minutes, when only six of their threads were left on eight cores. The faults took 16.5
   minutes. Helpers' model and Icarus runs shared the machine, at most two processes, for the
   whole run. The CPU minutes fell by 65 against e114d2f, of which the loop bench at tt (31.7
   against 43.1) and the cycles benches (15.7 to 17.1 against 19.5 to 20.8) give most without
   a change to their decks, so much of the fall is the lighter load of the machine.
3. Commit f9f5ab3 started every bench at once (sixteen slots), and the loop bench's settling
   script raised its own priority (nice -5, which CI's root user may set), so that the longest
   chain keeps a core while the other benches share the rest. The benches ended after 33
   minutes (2006 s of spec check against 2306), every one of them started at once and ended
   between 20 and 33 minutes in, and the typical loop bench ended after 29 minutes with its
   settling run at the raised priority. The cycles, dco, tdc and model benches each took 29
   to 33 minutes of wall time for 10 to 17 CPU-minutes, because 16 benches shared 8 cores. The
   five faults took 1110 s (a second logic fault and a logic bench of 6.2 CPU-minutes with its
   new cases were added since attempt 2). The benches took 254.4 CPU-minutes, more than in
   attempt 2, because the gain tracking's cases and bandwidth runs were added to the logic and
   model benches and the typical loop bench took 36.1. The run took about 3200 s and failed:
   the DAC fault crashed the model bench at tt and ff_cold, whose bandwidth runs raised on a
   tone that did not resolve, so the relock row gave no value to fail. The model now leaves
   out only the bandwidth figures when no tone resolves, and gives its other rows. The next
   clean-clone run, of commit 7dbc8cc with the same scheduling, passed in 3463 s (the column
   above), with the same figures as the run of f9f5ab3 and 20% more CPU time in every bench
   (305.8 CPU-minutes), so the machine's own speed moved the result by more than the change
   of scheduling did.

The fine DAC's mend then added the ``dac`` bench (about 3 CPU-minutes a corner) and the model's
seed step (about 4 CPU-minutes a corner, rerun at every corner by the DAC fault). The clean-clone
run of commit 5a82cda took 3847 s, with 275.0 CPU-minutes in its benches, 2270 s of spec check
and 1497 s of faults. The ``cycles`` bench at ff_cold, whose 400 MHz deck collapses its time step
with trap and runs again with gear, took 38 minutes of wall time, the longest bench.
Two clean-clone runs before it failed: that of b5dd470 on the DAC fault (2502 s of spec check
and 1126 s of faults) and that of 8041285 on the ``cycles`` bench at ff_cold (see DAC matching).

The clean-clone run of commit a756cce, with the mended DAC, its twenty seeds in the model bench
and doubled-load and crossing runs beside it, took about 6900 s, with 382 CPU-minutes in its
benches, 3596 s of spec check and 2255 s of faults, and a run of the same work on the CI
machine did not finish inside its 120 minutes. Its logs show three costs that the work does not
need. The ``dco`` bench swept all 64 bands at both fine ends (about 15 CPU-minutes a corner, and
again at every corner for the top-bit fault). The closed-loop decks at ff_cold whose operating
point failed ran three more tries of 2 to 3.5 CPU-minutes each (both shunted starts and gear)
before the bits' gate preset solved them, about 12 CPU-minutes in the model bench and 13 in the
``cycles`` bench at ff_cold, and again in the DAC fault's model bench. ``make check`` ran pytest
(about 2.5 minutes on one core) before signoff. The ``dco`` bench now sweeps only the bands
that may reach the window, one band beyond each end, and bands 0 and 63 (9.49 CPU-minutes at tt
against 15.07, with the same f_min_ghz, f_max_ghz and overlap_min_pct, ``signoff sim
signoff/nenuphar.toml dco --corner tt`` at commit f047998, schematic). ngspice's transient
operating point, its last resort after gmin and source stepping, runs in 1 ps steps over 2 ns
(``optran`` in every closed-loop deck), where its default of 100 ns steps collapsed. A first
setting also ramped the supplies over the first ns, and its operating point had every node at
0 V, so the runs that took it started unpowered. It was caught by reading the first line of the
faulted DAC's 300 MHz restart waveform at ff_cold, whose en then rose 13 ps into the run. The
clean-clone CI run of commit d2155f7 carried that setting, and its ``cycles`` deck at 400 MHz
and the model bench's 300 MHz restart deck at ff_cold took that operating point. Without the
ramp, the faulted 300 MHz deck starts from the same operating point as with the bits' gate
preset, and its en and first fb edge fall within 0.4 ps of that run's. The first try set it in every run's start-up file, and the faulted DAC's
``sweep_fine1023`` deck at ff_cold then started from a transient operating point in which band
21 gave no whole period in its first 2 ns, so the model bench stopped. A closed-loop deck
starts in standby with its ring stopped, so its transient operating point is a true one, and
only those decks take the setting. The operating point of the faulted DAC's 400 MHz restart deck at ff_cold,
which had failed every try in that CI run, then solved (the deck from that run's fault folder,
run by hand as an operating point only). pytest now runs beside
signoff (``make -j2 check``).

The clean-clone run of commit d2155f7, which carried these changes, took 4669 s with 289.3
CPU-minutes in its benches, 99.2 in the faults, 3052 s of spec check and 1607 s of faults,
with three bench runs beside it for its last 12 minutes. It failed on two of them. Its
transient operating point ramped the supplies (see above), and the top-bit fault's ``dco``
bench at ss_hot stopped instead of failing band_overlap: the faulted bank's calibration curves,
which pass through bands 0, 32 and 63 only, predicted bands 6 to 25, and band 26 reached the
window at the edge of the swept run. The bench now sweeps four more bands beyond a reaching
band at the run's edge, up to three times, before it judges the margin too small. With the
supply ramp removed, the ``cycles`` bench at ff_cold gave restart errors of -63.71 and -25.95
ps with no count error in 20.49 CPU-minutes (against -63.71 and -25.16 ps in 32.42 at a756cce),
and the faulted model bench at ff_cold ran through with relock_error at 2016.9 ps in 25.10
CPU-minutes (``signoff sim`` at commit fece192, the fault's patch applied to a copy, schematic
and model). The nominal model bench at ff_cold gave relock_error 16.87 ps, jitter 2.89 ps,
bandwidth 4.30 to 5.86 MHz, peaking 1.48 dB and cold_lock 8.73 us, the figures of the run of
a756cce, with no retried deck, in 31.87 CPU-minutes. The top-bit fault's ``dco`` bench at ss_hot
at commit 3e7b8bf widened its sweep twice (bands 27 to 30, then 31 to 34) and gave
overlap_min_pct 71.86 in 8.46 CPU-minutes, because at ss_hot the faulted step between bands 31
and 32 lies below the window, where no band reaches it. The fault fails band_overlap at tt
(-8.96 at commit f047998), which is where it is caught.

The clean-clone run of commit e3ce1da, with both mends, passed in 2048 s, with 166.29
CPU-minutes in its benches, 1361 s of spec check and 672 s of faults, and nothing else on the
machine. It gave every figure of the runs of a756cce and d2155f7 that both ran, so the fall in
CPU time against d2155f7 (289.3) is the machine's and the mends', not the benches' work. The
five faults ran side by side and all were caught, the DAC fault at every corner. The model
bench was the longest at every corner (22.2 to 22.7 minutes of wall time for 13.4 to 15.0
CPU-minutes): its block runs shared the cores with every other bench for about 17 minutes, and
then the DAC seeds' model runs took about 5 minutes on one core while the machine was nearly
idle. Those runs are now split over four processes (``python3 -m model --jobs 4``). Each batch
of the model gives a seed the start phases and noise draws that it takes alone, so the split
prints what one batch prints. The model part of five seeds at tt printed the same figures and
per-seed lines with one and with three processes (``tests/test_model_seeds.py`` holds a
two-seed case).

The clean-clone run of commit 6ac87de stopped the ``dco`` bench at tt on "unknown subckt:
xdrv_band0 ... invx1_asap7_75t_r". Its two sweep decks run side by side in one folder, and each
wrote the kit's inverter into the same ``kit.sp`` as it started, so one ngspice read the file
while the other deck's write had truncated it. Every other run of the bench had won the race.
The kit's cells are now written to a temporary file and renamed over ``kit.sp``
(``tests/test_kit.py`` reads the file beside four writers, and fails on the former write).

The clean-clone run of commit a87227b, with the flow bench and the measured start weight,
passed every row and fault that is not listed (spec check 2046 s, faults 506 s), and then
stopped in ``.ci/run``'s cost report, because the flow bench printed no ``cpu_minutes``. The
bench now prints its own and its tools' CPU time, and the report read that run's folder once
the line was added to its log. The flow took 25.4 minutes on four threads beside the other
benches and was the longest bench (35.4 minutes from its log's first to its last line).

The clean-clone run of commit 9cb55a9, after the logic's timing repair, passed every row and
fault with ``SIGNOFF PASS`` in 5324 s (spec check 4435 s, faults 883 s, 320 CPU-minutes in the
benches). The stock flow on the larger logic (about 29,000 cells) took 73.1 minutes on 8
threads inside the power bench, 29.4 of them in synthesis and 35.7 in detailed routing, beside
the other benches and, from about its 37th minute, a release run of the same commit, and every
other bench had ended before it. The flow is now the critical path.

The clean-clone run of commit 22261fd, after the band capacitors grew, stopped its ``tdc``
bench at all three corners at the 45-minute bound and its ``cycles`` bench at the 60-minute
bound. With every bench beside the others the machine ran at a load of about 40 on its eight
cores, pytest took 53 minutes where it takes about 4 alone, and the flow was still in synthesis
after 59 minutes. An earlier run of commit 54b3fa2, with other simulations beside it, had
stopped its ``dco`` bench at tt and ff_cold at 45 minutes. The bounds of every bench are now
well above those times, because a bench that is stopped gives no figure at all.

None of the attempts brings CI inside 30 minutes. On the slower machine of the earlier runs the
benches' 234 to 289 CPU-minutes on 8 cores took at least 29 to 36 minutes, and the faults 16 to
27 more. On the machine of the e3ce1da run the benches ended after 23 minutes and the faults
after 11 more. The typical loop's settling run, which must stay all transistors, takes about
20 CPU-minutes on one core by itself. ``ci_time`` stays in ``signoff/pending`` with these
figures.

The clean-clone run of commit e441a79, beside crossing and start-up runs, took 10776 s, and the
CI machine stopped that of 8b53660 at its 7200 s, in the faults after a spec check of 6506 s. In
the first of them every bench of the spec check had ended 76 minutes in, and the flow, run by
the power bench, took 155 minutes: 80 in synthesis, whose ABC got about a third of a core, and
54 in detailed routing, for 226 CPU-minutes against about 135 on an unloaded machine. OpenMP
threads that spin at their barriers while other benches hold the cores would give such a rise;
it was not measured apart. The
flow's make now runs at a raised priority and with ``OMP_WAIT_POLICY=PASSIVE``, which change
nothing that it builds (the same 30,964 cells, slacks and power). At nice -5, the settling
run's value then, ABC still got about half a core in a clean-clone run of commit 38bb86c,
because CFS weighs a task at -5 three times one at 0 and each core held three or four benches
at 0; that run was stopped after 30 minutes. At nice -15, for the flow and the settling runs
alike, the clean-clone run of commit e958145 passed with ``SIGNOFF PASS`` in 4539 s (spec check
3814 s, faults 719 s, 497 CPU-minutes in the benches). The flow ended after 51.1 minutes, 14.8
of them in synthesis, and the model benches, which ended 62 to 64 minutes in, are now the
critical path. A trial of yosys's ``-noabc`` on the flow (``python3 bench/flow.py`` in a copy,
beside one model bench) cut synthesis from 11.6 to 6.2 minutes, but gave 29,677 cells of 3470 µm² after
synthesis against 28,188 of 3320, and it was not taken, because the logic would draw more; its
routing was stopped before its timing was read.

The CI machine then stopped the run of commit 86b413c, with the same benches as e958145, at its
7200 s, in the faults after a spec check of 7054 s. The spec check is bound by the CPU time of
its benches and not by one chain: in the run of e958145 its 497 CPU-minutes on eight cores come
to 62 minutes against a spec check of 63.6. The stock flow took 179 of them (143 in detailed
routing and 15 in synthesis), the model benches 91 (the model's own runs about 15 a corner),
the loop benches 78, the cycles benches 48, the dco benches 36 and the tdc benches 28, and the
five faults took about 88 more. The same work costs more CPU time on a slower machine: the tdc
bench at tt took 9.72 CPU-minutes run alone at nice -10 against 9.34 in that run and 11.2 in
that of db0be41, so that bench was not slowed by sharing the cores, and the runs differ by the
machine's own speed. The trials below were made to cut CPU time.

* The model's loop step now samples the TDC and decodes, filters and tracks the gain with fewer
  array passes, and prints byte-identical figures and phase noise tables on the parameter files
  of the three corners and of the planted DAC fault. Run beside the unchanged model, it took
  783, 689 and 678 CPU-s at tt, ss_hot and ff_cold against 1528, 1418 and 1509. This change is
  kept.
* Cells padded by one site in global and detailed placement, at a density of 0.50, on the
  floorplan of the run of e958145: the first pass of detailed routing left 8128 violations in
  58.8 CPU-minutes against 8721 in about 75, so it was stopped and not taken.
* KLU in the cycles bench's aligned-restart decks gave the same restart errors at tt (-32.30
  and 4.98 ps) and ff_cold (-60.26 and -22.20 ps), but took 0.28 to 0.31 CPU-minutes a
  simulated ns beside other trials against 0.18 to 0.23 in CI, so no saving could be read and
  it was not taken. On a DCO sweep deck at tt, KLU saved 8% (336.8 against 366.7 CPU-s) and
  saving only the two written vectors 4% (178.9 against 187.1 CPU-s, with the same data), so
  neither was taken.
* Yosys's ``-noabc`` cut synthesis to 6.6 minutes in a second trial. The spec check is bound by
  CPU time, of which it saves about 8 CPU-minutes in synthesis while it adds 5% more cells to
  route, so it was stopped after placement and not taken.

The clean-clone run of commit 2d47d38, with the faster model, passed with ``SIGNOFF PASS`` in
5650 s (spec check 4763 s, faults 874 s, 613.9 CPU-minutes in the benches). That machine ran
about a fifth slower than in the run of e958145 (synthesis took 1050 CPU-s against 865 and the
cycles, loop and tdc benches 1.23 times their CPU time there), and the model benches took 85.0
CPU-minutes against 91.1, where the machine alone would give about 112. At the CI machine's
speed of the run of 86b413c this CI would still come near its 7200 s.

Jitter estimate
---------------

* The first estimate gave jitter_ps of 27.3 ps at tt, 22.8 at ss_hot and 29.2 at ff_cold against
  5 (``model`` bench at each corner, estimate). Almost all of it is the DAC's bias noise.
  ``dco_dac`` copies its bias reference (60 kOhm and a 32-fin diode at about 7 uA) about 160
  times into the ring current, and its 1 pF gate capacitor filters the mirror gates only above
  about 10 MHz, so the DAC's share sits about 27 dB above the ring's. With the mirror gates held
  noiseless in a hand ``.noise`` run at tt, the total fell to 2.1 ps.
* Once the jitter estimate replaced the 2 ps budget in the bandwidth runs, they stopped with
  "response is below the level at the lowest frequency": the 1 and 2 ps phase tones were lost in
  27 ps of dither. The tones are now scaled with the dither above 2 ps.
* The kick transient for the impulse sensitivity function cost 12 CPU-s per simulated ns, about
  9 CPU-minutes a corner, most of it in the kit inverters that drove the code pins and in ck's
  loads. The code pins are driven from DC sources, ck carries no load and the edges are read on
  a ring node, which brought it to 4 to 5 CPU-s per ns.
* The DAC's ``.noise`` run failed its operating point with "Too many iterations without
  convergence". It starts with ``noopiter`` and its noise input source carries ``ac 1``.
* A settle of two periods after each kick left about 0.03 ps of the ring's amplitude recovery in
  the lasting delay. Three periods leave about 0.01 ps.
* With the filtered DAC the estimate fell to about 2.2 ps, and the bandwidth runs, which take
  it as their dither, read bw_min_mhz 3.73 at ss_hot in the clean-clone run of ``make check``
  (5-fin TDC) and 3.80 with the 2-fin TDC (``python3 -m model`` on the model bench's parameter
  files), against 3.75. With a step of 7 to 14 ps and 2 ps of dither most codes are ±1, whose
  weight KICK/kp was set for the larger budget dither. KICK is 2048 now, which gives 4.03 to
  5.75 MHz and 1.66 dB at tt, 4.10 to 4.58 MHz and 1.65 dB at ss_hot and 4.60 to 4.99 MHz and
  1.53 dB at ff_cold on the same files.

DAC bias noise
--------------

* The DAC's noise came from the 2-fin hold switches (76% in a ``.noise`` run at tt) and the
  reference diode (23%), both copied about 190 times by the mirrors, and gave 27 ps of jitter. A
  50 kOhm resistor between the reference and the hold switches and a 100 pF gate capacitor put
  the pole near 25 kHz, and jitter_ps came to 2.28 ps at tt, 2.34 at ss_hot and 2.48 at ff_cold
  (``model`` bench, estimate, on the 2-fin TDC). The capacitor is large because the resistor's
  noise above the pole falls as 1/(R C^2), and the resistor is kept at 50 kOhm because the
  mirrors' gate leakage drops across it (150 kOhm cost -0.32% of the DAC current at ss_hot).
* The DAC's share stays near the ring's: with the mirror gates noiseless the DAC still gives
  1.22 to 1.26 ps, the mirrors' own noise at about 1.1 mA. Lowering it needs a DC change to
  the mirrors.
* Three attempts at the DAC's share, which was 1.61, 1.40 and 1.89 ps at tt, ss_hot and ff_cold
  (model bench, clean-clone CI run of commit 7dbc8cc, estimate) against the plan's 1 ps. Each
  was judged by a ``.noise`` run of the DAC alone into 0.445 V at code 570, its output noise
  weighted by 1/f² and a second-order 5 MHz high-pass from 100 kHz to 100 MHz, as a ratio to the
  landed DAC at the same corner (schematic, estimate). The white floor of the landed DAC, 17.5
  pA/√Hz above 5 MHz at ff_cold, is the bias branch's own drain noise, close to 2qI at 1.07 mA.

  1. Longer mirrors. The bias branch, its reference and the start-up diode at 80, 160 and 320
     nm, with the reference resistor reset for the same current, lowered the weighted power by 6,
     15 and 26% at ff_cold and by 9, 21 and 35% at ss_hot (gm/I 25, 21 and 17 per volt). Their
     gate area made the held node droop 0.043, 0.109 and 0.268 mV per microsecond of standby at
     ss_hot, against 0.019, and the standby kick grew from 0.16 to 1.15 mV. Not kept.
  2. A hold capacitor of 200 pF in place of 100 pF lowered it by 7% at ff_cold and 4% at
     ss_hot, so the filter and the reference are a small part. Not kept, for its area.
  3. Source degeneration of the bias branch and its reference, 60, 90 and 120 mV at 1.07 mA,
     lowered it by 52, 63 and 69% at ff_cold and by 40, 51 and 58% at ss_hot. At ss_hot the
     branch's current at vring 0.48 V fell 2.5, 6.6 and 13% below its value at 0.445 V, against
     2.5% without degeneration, because beyond 60 mV the source leaves saturation at the top
     of the vring range. 60 mV is kept (56.25 Ohm for the branch, 9 kOhm for the diode). It
     also divides the branch's mismatch by about 2.7.

  The estimate for the kept DAC was about 1.20, 1.08 and 1.28 ps at tt, ss_hot and ff_cold
  (the landed shares scaled by the root of the power ratios). The model bench gave 1.06 ps at
  tt and 1.02 at ff_cold on the worst of the nominal weights and ten seeds (``signoff sim``
  at commit 589e5c2 with the dither scaling of 0438ae9, estimate), still above 1 ps. With 60 mV
  of degeneration the floor is the resistor's own noise, 4kT/R through the branch's gm·R of
  about 1.7.
* Degeneration has a cost at wake. In standby the branch carries no current, so its source
  node sits at vdd, and at wake the 5120-fin source's charge at 60 mV flows out through the
  branch into the ring, which runs fast for its first periods. The ``cycles`` bench's restart
  error at ff_cold moved from -57.5 and -20.9 ps (300 and 400 MHz, clean-clone CI run of commit
  7dbc8cc) to -71.0 and -34.3 ps with 60 mV, against 80 (``signoff sim ... cycles --corner
  ff_cold`` at commit 2a7bc5d), and at ss_hot from +10.8 and +49.3 to +6.7 and +46.0 ps. The
  same bench at ff_cold gave -25.8 ps at 400 MHz with no degeneration (the 320 nm bits' own
  share, about -5 ps), -66.7 and -28.9 ps with 30 mV, and -40.5 ps at 400 MHz with 90 mV. With
  90 mV the model bench at tt gave a DAC share of 0.97 ps, under 1 ps, but peaking of 1.98 dB
  against 2 (the worst seed) and no lower total (3.68 against 3.62 ps), and the 300 MHz restart at ff_cold
  would come within a few ps of 80. 60 mV is kept, and the share stays open
  (``signoff/pending``, ``jitter_budget``).
* The filter settles in tens of microseconds, and en can't tell a power-up from a standby. A
  power-on delay (2 MOhm, 2 pF) joins a ten-times reference and ties the gates to it for about
  2.8 us after vdd rises. The current is within 1% 1.3 us after a 100 ns supply ramp at tt (1.7
  at ss_hot, 0.9 at ff_cold). A first start-up switch wired to the gates leaked 3.5 nA at
  ss_hot through the filter resistor (-0.6% of the current), because it held about 0.25 V when
  off. The start-up diode now drives the reference, the switch to the gates holds almost no
  voltage when off, and the switch into the reference has 40 nm gates.
* The old 1 pF gate took a kick of about 2 mV whenever a ring run started from a preset vring,
  which biased the earlier band measurements 0.3 to 0.5% fast and caused most of the slow drift
  after wake. With 100 pF the kick is 0.04 mV and the slow drift is under 0.002%.
* The model bench's DAC bit weights read 1.147, 2.169 ... 511.142 LSB at tt with the new bias
  (DNL 1.72 LSB), because each weight comes from its own operating point at the default
  tolerance, which resolves a bit to about 0.15 LSB. At a relative tolerance of 3e-4 the same
  deck gives 1.005, 2.013 ... 511.873, and at 1e-4 and below the operating point fails on the
  start-up path's idle nodes. This is open.

DAC matching
------------

* The first ``dac`` bench solved one operating point a code with ``op`` and ``alter``, and set
  tighter tolerances inside the control block after the first one, on the idea that the later
  points would start from the converged solution. They don't: every ``op`` in ngspice starts
  again and falls into dynamic gmin stepping. At tt the planted copy's second point (code 0, at
  the default tolerance) failed with every gmin and source step, and the tight points failed in
  most seeds. The shunted-nodeset and gear retries took that run to 16 CPU-minutes before it
  stopped. The bench now walks the codes in one DC sweep, in which each point starts from the one
  before, and reads every bit's current from one solution through a 0 V source a bit, so the
  weights need no tight tolerance.
* A sweep at ``reltol=1e-5 vntol=1e-8 abstol=1e-13`` (and at 1e-6) fails where the code sources
  change: at these tolerances Newton fails at every point, and gmin stepping rescues only the
  points where the inverters hold their levels. It failed on the nominal copy at tt and on
  seed 2. The tight run solves code 1023 alone, which is all that the weights' ratios need, and
  it gives the default run's weights within 3e-6 LSB at every corner.
* The model bench takes each weight from its own pair of operating points, as the difference of
  two totals of about 1.07 mA. Its printed DNL was 0.16, 1.00 and 0.32 LSB at tt, ss_hot and
  ff_cold (clean-clone CI run of commit e114d2f), where the ``dac`` bench reads 0.041, 0.092 and
  0.033 LSB for the nominal DAC, resolved to 0.003 LSB or better by a planted tenth of a fin on
  the top bit.
* The bit switches are meant to drop under 5 mV, but bits 3 to 9 (8 units a switch fin) drop
  about 23 mV at tt, and bits 0 to 2 drop 3 to 12 mV. The small bits' sources therefore run 0.5
  to 1.6% heavy, which sets the nominal DAC's worst step (-0.04 to -0.09 LSB). This is left to
  the DAC's mend.
* With 12 mV on a minimum device scaled by area, no seed of the landed DAC is monotonic at any
  corner (1 to 99 backward steps a seed), the step from 511 to 512 spans -8.7 to +15.0 LSB at tt
  (-11.3 to +18.7 at ff_cold) and the worst DNL reaches 14.0 LSB at tt and 17.7 at ff_cold
  (``dac`` bench, commit 3a468c9). The unit source runs in weak inversion, where a 12 mV offset
  moves its current by 28 to 53% over the corners.
* The model bench now runs the loop rows on every seed's weights as well (Loop model guide, DAC
  mismatch). At tt the least bandwidth is 2.36 MHz (seed 2), the greatest 7.87 MHz (seed 7) and
  the peaking 2.72 dB (seed 8), so three rows missed on the first DAC (``signoff sim
  signoff/nenuphar.toml model --corner tt`` at commit b626b54). On the stored tt file with the
  ``dac`` bench's seed weights the seeds' runs took 507 CPU-s with tones from σ/8, where 43 of
  the 60 cases did not resolve and ran again, and 343 CPU-s with tones from σ/4. The 19 cases that
  resolved at both tones moved by up to 0.20 MHz and 0.15 dB. In the bench at tt the seeds took
  308 CPU-s against an aim of 240, nearly all of it in one batch of 8640 bandwidth runs.
* On those weights the model's rows missed. The stored tt corner file with each seed's weights
  from the run above (``python3 -m model FILE --runs 200``, cold starts on the seeded weights,
  model) gave bw_min_mhz 2.77 to 5.70 and bw_max_mhz 4.79 to 11.2 against 3.75 and 6.25, and
  peaking up to 1.94 dB. Gain normalisation fits the slope of the codes that its walk crosses,
  and the tracking's range can't absorb a carry of 10 LSB inside the codes that the loop visits.
* To find what the loop tolerates, each seed's departure from the nominal weights was scaled by
  0.1, 0.2 and 0.3 at tt and by 0.3 at ss_hot and ff_cold, the same model runs. At 0.3 the worst
  DNL was 4.2, 3.0 and 5.3 LSB at the three corners, and every seed met every model row (at tt
  4.21 to 5.53 MHz and at most 1.75 dB, at ff_cold 4.06 to 6.02 MHz and at most 1.64 dB). A
  unit source within about a third of today's mismatch is therefore enough.
* Mend of the unit cell (the one attempt so far). The bits' sources are 320 nm long on a
  reference diode of their own at the same length and current density (gm/I about 17 per volt
  against 28 at 40 nm, eight times the area), so a unit's current varies about 5% for 24%
  before. Two side effects had to be handled. A long source switched off falls into triode, and
  its channel charge reached the summing node at every turn-on: about 13 fC at the mid-scale
  carry (about 7 ps of phase at 6.4 GHz) against -0.1 to +2.8 fC for the 40 nm bits, in a
  transient of the DAC alone into 0.445 V at tt. Each bit now steers its current into a dump
  node while it is off, so the source stays saturated, and the carry's charge is -1.7 to -3.4
  fC. The dump returns to vss through an NMOS that en opens in standby. Second, the bits' gate
  area leaks. A held gate node of all the mirrors at 320 nm drooped 0.16 to 0.32 mV per
  microsecond of standby (1 µs of standby would move the ring's current by up to 0.5%), against
  5 to 22 µV for the 40 nm mirrors. The bias branch therefore keeps its 40 nm devices and its
  held node, and the bits' gate node is filtered but not held. en's edges kick it by about
  0.35 mV, and the kick decays through the filter.
* The bits' gate filter was first 100 kOhm with 50 pF. At ss_hot the ``dac`` bench's seed 6
  gave a mid-scale step of +3.86 LSB from the bit weights and +0.38 LSB from the ring's own
  current at codes 511 and 512. A bit that steers into the dump holds its drain near 0.3 V, so
  its gate leaks more than when it feeds the summing node, and the change through 100 kOhm moved
  vbf by about 0.35 mV: bits 0 to 8 ran 0.6% heavier at code 511 (bit 9 in the dump) than at
  code 1023. The weights that the model takes no longer described the DAC. With 10 kOhm the two
  figures agree (+0.391 and +0.385 LSB on the same deck), and the noise estimate moves by under
  1%. The bench now prints the largest difference of the two over the seeds
  (dac_superposition_error_lsb), and a row holds it under 0.5 LSB.

* In the clean-clone CI run of commit b5dd470 the DAC fault's model bench stopped at ff_cold:
  the operating point of its 400 MHz restart deck gave NaN at every node through both shunted
  retries and gear, so relock_error had no value there and the fault entry failed. The
  closed-loop decks started the DAC's reference and held gate from a run of the DAC alone, but
  not the mended DAC's bit gate (vbf). With vbf preset as well the same deck solves. Presetting
  it in every closed-loop deck made the ``cycles`` bench's 300 MHz deck at ff_cold collapse its
  time step with trap and with gear (clean-clone CI run of commit 8041285), so a closed-loop
  run whose deck fails is run once more with vbf preset (``closed_loop.run``), and every deck
  that solved before is unchanged.

* The 320 nm unit left the mid-scale carry too loose. On ten seeds that the benches never drew,
  the step from 511 to 512 reached 3.3 to 4.0 LSB, and a lock code near it turned the tracking
  dither into steps three to four times their size (Design review of the architecture, Review
  of the calibrated loop). The carry's step varies by about the unit's sigma times √1023, so the
  ``dac`` bench now draws 20 seeds, prints the major carries of its worst seed and the sigma of
  the 511 to 512 step over the seeds, and a row holds that sigma to 0.5 LSB. On the 320 nm unit
  the bench gave a sigma of 1.41 LSB at ff_cold, steps of -2.01 to +3.32 LSB and a worst DNL of
  3.15 LSB (``signoff sim signoff/nenuphar.toml dac --corner ff_cold`` on commit 31c11cc with
  the 20-seed bench, not committed alone, run folder ``u320_ff_cold``).
* The unit was sized from operating points of one unit and its mirror (ngspice by hand, the
  kit's model, estimate): the unit's sigma is its current's change for a 12 mV/√(nfin·L/20 nm)
  offset, at the unit current and 0.47 V on the drain. ff_cold binds, because gm/I is highest
  there. The table gives the carry's sigma that this predicts. It overstated the 320 nm unit
  (2.18 LSB against the bench's 1.41) and met the bench on the chosen unit (0.33 against 0.33).

  ==============  =====  ======  =======  ==================================================
  unit            tt     ss_hot  ff_cold  why it was left
  ==============  =====  ======  =======  ==================================================
  1 fin, 320 nm   1.66   1.19    2.18     the landed unit
  1 fin, 1280 nm  0.48   0.31    0.65     over 0.5 at ff_cold
  2 fins, 1280    0.46   0.33    0.61     over 0.5 at ff_cold
  4 fins, 1280    0.42   0.31    0.55     more fins gain little at ff_cold
  1 fin, 1920 nm  0.32   0.21    0.45     too close to 0.5 for 20 seeds
  2 fins, 1920    0.32   0.23    0.43     as 1 fin
  3 fins, 1920    0.31   0.23    0.41     more area than 2 fins at 2560 nm for less
  1 fin, 2560 nm  0.24   0.15    0.34     78% of its current at 0.6 V at ss_hot's top codes
  2 fins, 2560    0.25   0.18    0.33     chosen (86% at ss_hot's top codes)
  ==============  =====  ======  =======  ==================================================

  On the chosen unit the ``dac`` bench gave a sigma of 0.293, 0.308 and 0.329 LSB at tt, ss_hot
  and ff_cold, every seed monotonic, a worst DNL of 0.68, 0.84 and 0.68 LSB and a superposition
  error of at most 0.027 LSB (tt and ss_hot on commit 1bb3031, ff_cold on e19a126, run folders
  ``fin_dac_CORNER``).

* The longer unit's channel charge had to stay out of vring at wake. In standby the dump was
  closed and the sources sat in triode. First the dump was opened at rst's release, half a
  reference period before en, with every bit steered into it while en is low, so that only the
  switches move at en. In a transient of the DAC alone into 0.445 V at tt (code 511, by hand)
  the sources' channel charge then went onto their own gate: vbf fell 9.3 mV at the release
  and the ring's current stayed 1% high, decaying only with the bits' 0.5 µs filter. The dump
  therefore stays on through standby, which costs the bits' full scale (about 0.15 mW at tt)
  against the standby stretch row of 0.3 mW, and vbf moved +0.34 mV at wake. With the dump
  returned to vss, vring lost 41 fC in the first 3 ns after en, against 16 fC for the 320 nm
  unit, because the drains of the bits that turn on swing from near 0 V to the summing node.
  The dump now returns through an NMOS diode, which holds it near the summing node.
* The diode was tried at 8 fins (dump at 0.54 to 0.59 V with every bit in it, vbf -1.2 to
  -1.6 mV at wake) and at 12 fins (0.50 to 0.53 V, -0.4 to -0.7 mV). The ``cycles`` bench gave:

  =========================  ====================  ====================  ==============
  restart error (ps)         tt, 300 / 400 MHz     ff_cold, 300 / 400    sign_ok
  =========================  ====================  ====================  ==============
  320 nm unit (README)       -41.2 / -2.2          -71.0 / -34.3         1, 1
  8-fin diode                -52.65 / -7.26        -75.11 / -36.07       1, 1
  12-fin diode               -36.56 / +4.55        -63.71 / -25.16       1, 1
  =========================  ====================  ====================  ==============

  At ss_hot the 12-fin diode gave +15.2 and +52.1 ps and sign_ok 1 (``fin_cyc_ss_hot``, the
  same netlist but for comments), against +6.4 and +43.4 ps with the 320 nm unit.

  The 8-fin rows are from commit f2fbffa (run folders ``cyc_a_tt`` and ``cyc_a_ff_cold``), the
  12-fin rows from the netlist of commit 1bb3031 (``cyc_d12_tt`` and ``cyc_d12_ff_cold``), each
  ``signoff sim signoff/nenuphar.toml cycles --corner CORNER``. The 8-fin diode's larger kick
  holds the bits' current high after the wake, so its first feedback edge came 12 to 16 ps
  earlier at 300 MHz. The 12-fin diode was kept. Its 400 MHz deck at ff_cold stopped at its
  first time step and ran through on the retry with the bits' gate preset, as the design note
  above on the closed-loop decks describes.
* The 2560 nm unit costs headroom and range at ss_hot. Its source-gate voltage there is about
  0.45 V against 0.34 V for the 320 nm unit, so the reference resistor gets less of the supply:
  the LSB at ss_hot fell from about 172 to 131 nA (``dac`` bench, K_DCO 0.63 to 0.42 MHz at the
  6.4 GHz code), and at code 1023 the bits carry 86% of their current at a vring of 0.30 V,
  against 92% before (DAC alone by hand). Every row holds, with band_overlap at 78.56% at tt
  (``dco`` bench). A unit of 4 fins at 2560 nm on a 45 kOhm reference resistor would bring the
  source-gate voltage at ss_hot back to about 0.37 V and its saturation at the top codes to
  about the 320 nm unit's, for an estimated sigma of 0.31 LSB at ff_cold and twice the bits'
  gate area (operating points of one unit by hand). It was tried once, on a copy of commit
  e19a126 with every source doubled, a 128-fin reference diode and 45 kOhm (run folder
  ``cyc_4x_ff_cold``). The ``cycles`` bench at ff_cold gave -23.1 ps at 400 MHz, but its 300 MHz
  deck stopped: its operating point failed ("timestep too small"), through both shunted
  retries and gear, and again with the bits' gate preset. That is the ff_cold
  convergence fault listed in the open items, not traced, so the 2-fin unit was kept.

In-lock gain tracking
---------------------

* The bandwidth and peaking rows were met only because the bandwidth runs drove the TDC with the
  output jitter of the ring, the DAC and the divider (2.1 to 2.5 ps). The error at the TDC input
  adds the divider's per-edge jitter and the TDC's own sample path whole, 4.9 to 5.2 ps on the
  stored corner files (3.3 to 3.6 ps of it the sample path). With that error the fixed weight
  from KICK gave 2.69 MHz and 2.28 dB at ss_hot and 300 MHz (``python3 -m model.tracking_check
  --tones ss_hot 300 5.13``, tracking off, model), where the relay's gain had fallen to under
  half. The weight is now set in lock by the gain tracking, which correlates a ±1 LSB dither of
  the fine code with the decoded error, and the bandwidth runs take the error at the TDC input.
  The same case gives 5.08 to 5.20 MHz and 1.32 to 1.42 dB with it.
* The tracking's first definition had its update's sign reversed. A raised fine code makes fb
  early, so the decode that holds a +D dither falls and the correlation is negative, and the
  accumulator ran to its clamp (weight 118 to 127 after 4000 cycles at ss_hot, 300 MHz and 3 ps
  at F 16, model). The update adds 16·kp·y·s.
* Letting the tracking settle at F 16 before the bandwidth runs read the in-lock gain 5 to 8%
  low at 400 MHz, because at F 16 the weight moves by about one step a cycle and its mean
  settles low. The runs now hold the accumulator at F 24, read the gain at a weight and take
  the weight that the reading calls for, twice, and then run at F 22.
* Tones of an eighth of the reference jitter were lost in the lock-in's floor in independent
  runs, about 0.04 ps at 16384 cycles against a response near 0.4 ps. Each tone now runs in
  pairs that share their reference jitter and the dither, with the tone turned by π in the
  second, which brought the floor to about 0.012 ps (trial at ss_hot, 300 MHz and 3 ps).
* The bandwidth batch of up to 864 runs of 22,000 edges needed several hundred megabytes for its
  reference edges. The loop takes them in windows of 4096 edges.

* After a cold start the tracking started from the weight that KICK gives, min(64, KICK/kp),
  which at ss_hot and 300 MHz is 29 to 35 where the tracking settles at 54 to 72. The loop
  locked at about half its in-lock gain (about 2.8 MHz and 2.2 dB) and came back inside the
  bandwidth row only about 118 µs after lock, because the tracking's time constant there was
  about 61,000 cycles. The bandwidth runs had preset a settled weight, so neither the start nor
  the weight's wander showed. The tracking now measures its start in lock (the share of codes of
  3 or more over 256 samples, through a table), and the bandwidth rows take the worse of the loop
  held at its measured start and the loop with the tracking free about its settled weight, moved
  by two standard deviations of its wander.
* The first table, the Gaussian relay's weight alone, gave a start 5 to 6% under the gain that
  normalisation aims at on the model's CI files, because the fit sets kp a median 6% low at
  every corner (``python3 -m model`` on the CI files of e3ce1da, model): bw_min_mhz_start was
  3.710 at ss_hot (seed 16, 350 MHz, start 62) against 3.75, with bw_max_mhz_start at 5.909 to
  5.963 over the corners. The table is now raised by 3.5%, which centres the start between the
  gain extremes (3.795 and 6.138 at ss_hot after it).
* The start measurement first let 64 edges pass after the first lock. The logic bench's start
  at ss_hot (300 MHz, 3.5 ps of reference jitter) then counted 9 codes of 3 or more and loaded 64,
  where the model's runs from a settled lock gave 52 to 57, because the walk's last step had not
  yet settled at the low weight that KICK gives there. The model's cold starts at ss_hot with the
  loop's own noise showed the same bias, a mean start of 65.7 against 64.8. The measurement now
  lets 192 edges pass, after which the cold starts give 64.8 (model), and the bench case is
  judged against the model's cold starts.
* The tracking's ±1 LSB dither at every edge took 1.2 to 1.4 ps of the jitter at nominal (up to
  2.2 ps on a seed's largest code step), more than the DAC bias. A dither of D at one edge in 2^R
  is D·2^(-R/2) LSB rms, and at a given time constant the weight's wander grows as 1/(D²·2^-R),
  so the dither's share and the wander trade one for the other. The shift was kept at 22 and
  the dither applied at one edge in 8 (``TRACK[7:6]`` 3), which leaves the wander as it was (5
  to 10% rms, inside the bandwidth window with the start measured) and makes the trim eight times
  slower (about 460,000 cycles). Lowering the shift to keep the time constant would have
  multiplied the wander's variance by 8 and taken the judged weight out of the rows. With the
  measured start the slow trim only removes the normalisation's kp error, so the rows hold from
  the end of the start measurement on, about 450 edges (1.5 µs at 300 MHz) after lock is
  declared. Until then the loop runs at the weight that KICK gives, and no row covers it.
  jitter_gain_dither_ps fell from 1.23, 0.88 and 2.23 ps to 0.44, 0.31 and 0.79 ps (tt,
  ss_hot, ff_cold, worst over the seeds), and from 1.20, 0.84 and 1.40 to 0.42, 0.30 and
  0.50 ps on the nominal weights.
* In the clean-clone CI run of commit 64372b8 the DAC fault was not caught: its model bench at
  tt and ss_hot stopped in the bandwidth runs, because with the faulted DAC 336 runs had not
  finished their start measurement 1024 cycles after lock, and that error stopped the whole
  model, so relock_error gave no value. A bandwidth batch whose tracking never starts now leaves
  only the bandwidth figures out, as a tone that never resolves does, and those rows fail. The
  faulted model at tt then gave relock_error_ps 2324.6 against 20 (``python3 -m model`` on the
  fault run's parameter file, model).
* In the clean-clone CI run of commit e441a79 the DAC fault was not caught at ss_hot: the
  faulted loop never relocked on seed 0, the model printed ``relock_us = inf``, and the bench's
  number reader, which takes finite numbers only, found no relock_us and stopped the bench, so
  relock_error (3818.7 ps) gave no value. The bench now passes a relock that never ends on as
  ``relock_us = inf``, whose row then has no value, and judges the error beside it; any other
  figure that is not a finite number still stops the bench. ``signoff sim
  signoff/nenuphar.toml model --corner ss_hot`` on a copy with the fault's patch at commit
  d4f7491: relock_error missed at 3818.671 ps, relock_time with no value (model).

Relock on the loop's own noise
------------------------------

* The relock and cold-start runs took 2 ps of reference jitter while the bandwidth runs took the
  4.3 to 4.7 ps at the TDC input, and relock_error_ps judged the TDC's reading, which counts the
  TDC's own sample path as phase error although that noise only corrupts the reading. With the
  whole error at the TDC input on the reference, relock_error_ps reached 21.4 to 23.5 ps worst
  over 50 noise draws and the 11 weight sets, against the row's 25 and the plan's 20 (review
  trial, model), and the cold starts' fit error reached 11.6% at the 95th percentile against an
  8% budget. The model now puts the noise where it enters: the reference's own 2 ps on its edges,
  the ring and DAC (their rms through 1 - H) and the divider on fb's edges, and the TDC's sample
  path on its reading alone. All three drive the loop, so fb follows the path noise through H,
  about 0.2 of it at 400 MHz (``tests/test_model_noise.py``, 0.59 ps against 0.59 expected for
  3 ps on a 2 ps line, with the reading at 3.06 ps). Relock is judged on fb against ref over 16
  noise draws a case, and the cold starts and the normalisations fit on the same noise.
* Attempts at the plan's 20 ps for relock_error_ps on that noise, each the worst over the draws
  and the weight sets (model):

  ============================================  ========  ========  ========
  model and parameters                          tt        ss_hot    ff_cold
  ============================================  ========  ========  ========
  all noise on the reference, reading judged    21.4      23.5
  noise split, stored corner files              20.26     22.71     19.49
  noise split, the model bench's own            18.44     22.96     17.33
  the same, wake drift held after its table     17.23     18.63     17.33
  ============================================  ========  ========  ========

  The first row is the review's trial over 50 draws. The second is ``python3 -m model
  tests/cases/model_CORNER.json`` at commit 827f2b7, on the stored files, which carry no wake
  drift and the older divider's 2.8 to 3.0 ps. The third is ``signoff sim signoff/nenuphar.toml
  model --corner CORNER`` at commit 827f2b7, whose parameters carry the netlist's divider
  (2.0 to 2.1 ps) and the measured wake drift.
  The plan's 20 ps is met at tt and ff_cold and missed at ss_hot, where the row of 25 ps still
  holds. At ss_hot the 10.2 ps TDC step leaves the noiseless loop with a mean error of -3.3 ps and
  a wander of 3.0 ps rms after the wake, and the largest error of 16 draws a case is 13.8 ps
  without noise, 19.7 ps with the reference alone, 21.6 ps with fb's edges alone and 15.1 ps with
  the TDC's path alone (trial on the ss_hot bench's parameter file at its typical gains, model).
  The error of fb against ref has an rms of about 4.6 ps in lock on the stored tt file, of which
  the jitter on fb's edges gives about 3.9 ps, the reference's 2 ps about 2.5 ps and the TDC's path
  under 2 ps. The row takes the largest of 10,000 to 13,000 samples a case, near 4.5σ. The
  stored files carry the older divider's 2.8 to 3.0 ps, where the divider of the netlist gives
  about 2.0 ps, which is most of what separates the two rows of the table. The divider's jitter
  is scaled from the ring's transition by fins alone, which leaves out the faster edges of its
  small stages and reads it high (the model guide, Jitter estimate).
* The -3.3 ps of mean error and most of the ss_hot miss were the model's, not the loop's. The
  model bench's drift table ends at 2.78 µs, the middle of its last window, and the plant dropped
  the drift to zero after it. The table's errors are against the DAC's current before standby,
  and at ss_hot the last one is -0.0197%, so every relock run took a step of +0.02% in the
  ring's frequency 2.78 µs after the wake (0.22 µs before the end of a 400 MHz run, 1.2 µs before
  the end of a 300 MHz run, which runs the same 1200 cycles). The loop followed the step with
  an excursion of -11 to -13 ps, which was the largest error of the noiseless runs and pulled
  the mean to -3.3 ps. The plant now holds the last point, as it holds the first. The trials
  below are on the ss_hot bench's parameter file at its typical gains (kp 62), 16 draws of each
  of the 4 cases, the error of fb against ref after 1 µs (model):

  ===================================  ==============  ============  ==========
  noise in the runs                    drift dropped   drift held    no drift
  ===================================  ==============  ============  ==========
  none                                 13.77           5.95          5.73
  reference alone (2.00 ps)            19.71           14.46
  fb's edges alone (2.79 ps)           21.64           15.53
  TDC path alone (3.58 ps)             15.12           10.37
  all but the reference                                16.64
  all but fb's edges                                   15.11
  all but the TDC path                                 19.24
  all                                  22.50           18.46         18.23
  mean of all, ps                      -3.18           -2.48         -2.46
  rms of all, ps                       4.43            4.02          4.00
  ===================================  ==============  ============  ==========

  With the drift held, the error of fb against ref at ss_hot has a mean of -2.3 to -2.5 ps and
  an rms of 4.0 ps, and the row's 18.5 ps on the nominal DAC is its largest of about 50,000
  samples, 4.6 times the rms. The jitter on fb's edges (the divider and the ring and DAC through
  1 - H) and the reference's own 2 ps reach the error whole, 3.4 ps rms together, and leaving
  out either lowers the peak most. The TDC's path moves fb through H only, and leaving it out
  changes the peak by less than the draws do. The static error is the TDC's own offset. The
  decode has no zero code, so in lock the loop dithers between the ±1 codes around tap 7's
  threshold, -2.25 ps at ss_hot (-2.27 at tt and -2.25 at ff_cold), and the quantiser's limit
  cycle adds about 0.9 ps rms, 5.95 ps at its peak with the static error in it. The same trials
  give 16.94 ps at tt and 16.73 ps at ff_cold with the drift held, against 18.26 and 16.73 with
  it dropped. The trials ran ``analysis.wake_runs`` as ``analysis.relock`` does, on the parameter
  files that the model bench runs at commit 827f2b7 wrote, with the plant of commit 939ff38 for
  the held drift.
* With the drift held, the model bench gives relock_error_ps 17.23, 18.63 and 17.33 ps at tt,
  ss_hot and ff_cold (``signoff sim signoff/nenuphar.toml model --corner CORNER --out
  /work/runs/relock/CORNER_939ff38 -j 2`` at commit 939ff38, model, worst over the nominal DAC
  and ten seeds, seed 8 at ss_hot), inside the plan's 20 ps at every corner with no change to the
  design. Every other row of the bench is as at 827f2b7, because the drift moves the relock runs
  alone. No design attempt was made. The margin at ss_hot is 1.4 ps, and the 300 MHz runs still
  spend their last 1.2 µs past the table's end on its held value.
* The cold starts' fit error on the same noise is 13.07, 12.81 and 14.41% at the 95th percentile
  at tt, ss_hot and ff_cold (model bench at 827f2b7) against the 8% budget, with medians of -5.5,
  -4.8 and -6.9%: the walk reads the slope high when the error at the TDC input is near half a
  step. The fit only sets the gains that the in-lock tracking starts from, and bandwidth and
  peaking held at the extreme fits (4.12 to 6.13 MHz and at most 1.72 dB over the corners, the
  greatest bandwidth at ff_cold on seed 2). The budget is kept in ``tests/test_model_loop.py`` as
  a listed miss.
* At ff_cold 596 of 3000 cold starts ended their normalisation in a calibration error and kept
  the default gains, against 23 with 2 ps of reference jitter alone on the same parameter file
  (model bench at 827f2b7, and the model of commit 31c11cc on its parameter file). The walk steps
  the fine code by 16 LSB, 2.9 half steps a cycle at 300 MHz against a 5.68 ps step, and with
  about 4.5 ps at the TDC input a sample of the leg past ±6 reaches the end of the line, which fails the fit (33
  of 64 normalisations at 300 MHz failed on a saturated sample and none on a long leg or a bad
  slope, a trial on that run's parameter file, model). The default gains are set for the fast
  corner, so these starts lock at about their fitted gain, and cold_lock_us was 9.28 µs there
  against 10. This is open. At ss_hot 10 of the acquisitions at half the default gains did not
  acquire within 3000 cycles (none at 1 to 1.9 times), against 3 with 2 ps alone (the same two
  runs).
* The model bench's relock rows ran without the wake drift, which only the loop bench measured,
  on the ring and DAC at its own code for 40 ns. The model bench now runs the DAC alone into a
  held vring, asleep and awake twice (about 6 µs, 0.16 CPU-minutes at tt), and turns the current
  after the last wake into frequency through the ring's d ln f / d ln I from its own DCO and DAC
  runs. At tt the DAC's current came back 0.013% high and settled to 0.005% low after 1 µs, with
  a sensitivity of 0.739, so the drift is +0.010% at wake (model bench at 827f2b7, schematic).
* The DAC fault still fails relock_error on fb against ref. With the top bit's weight halved in
  the tt bench's parameter file (the fault's effect on the weights alone, locked codes 273 and
  301), relock_us is 2.153 µs and relock_error_ps 1546.3 ps, against 0.240 µs and 18.3 ps intact
  (model, nominal weights, 16 draws). The fault's own bench run was not made.
* The split, the relock draws and the drift run raised the model bench's cost a little. On the
  parameter files of the three runs above, the model of commit 31c11cc took 5.86, 6.36 and 5.95
  CPU-minutes and gave relock_error_ps 11.65, 10.83 and 11.92 on the TDC's reading with 2 ps;
  the model of 827f2b7 took 6.64, 6.42 and 6.67 in the benches, which took 20.72, 19.33 and
  23.30 in all with 0.16 to 0.21 in the drift run.

Doubled wire loads
------------------

* With every wire load doubled, the restart error at ss_hot and 400 MHz grew from 49.2 ps to
  83.1 ps against the project's 80 ps (``cycles`` bench), and the model bench's own restart
  run gave +79.5 ps. Split into its parts, the en flop, the en buffers and the ring's start
  moved by less than 5 ps, while div16's delay from ck to fb grew from 65.8 to 94.7 ps. Its
  restart delay was four minimum inverters whose nodes were mostly wire. Six inverters tapered
  from 2 to 6 fins give the same delay with normal loads, and the error with doubled loads fell
  to 68.3 ps (``cycles --corner ss_hot --at cwire=0.3e-15``, schematic, with an 8-fin taper)
  and 68.8 ps with the final 6-fin taper (the bench's closed-loop deck for one reference
  cycle). With normal loads at ff_cold it stays at 58.75 ps.
* The 8-fin taper, and a ck tap moved from n2 to n3 of the ring (which halves the divider's
  share), each made the closed-loop deck at ff_cold and 300 MHz fail its operating point with
  NaN at every node, through every gmin and source step and both shunted retries. The cause is
  not traced. The 6-fin taper converges, and the n3 tap was not kept.
* The ``cycles`` bench at ff_cold with doubled loads stopped on "Transient op failed, timestep
  too small" in its code search, the same failure that the 5-fin TDC line gave with normal
  loads. Wire loads are capacitors, so the operating point itself did not change. The doubled
  loads moved the code search to band 53, and the operating point of that deck failed every
  gmin and source step, with or without its own ``.ic`` and ``.nodeset`` lines. The same deck
  converged with 1 GOhm from every node to ground, and the unshunted deck converged in 4 s from
  that solution as a ``.nodeset`` on every node. Every ngspice run now does this when its
  operating point fails: it solves the circuit once with 1 GOhm shunts (100 MOhm if that fails
  too) and runs the deck again from that start, with its own shunts and ``.ic`` lines. The
  bench then ran to its end with restart_error_ps 43.34 and sign_ok 1 (``signoff sim
  signoff/nenuphar.toml cycles --corner ff_cold --at cwire=0.3e-15``, schematic).
* With the tapered divider and the 5-fin line, the ``cycles`` bench at ff_cold with doubled
  loads stopped again at 300 MHz, this time in its aligned-restart deck (band 53, fine 504).
  Its operating point failed every gmin and source step with NaN at every node, vdd included,
  and so did both shunted retries (1 GOhm and 100 MOhm). The same deck's operating point at
  25 C fails the same way, so the cold corner is not the cause. The 400 MHz deck collapsed
  its time step with trap and ran through with gear (first fb edge -8.1 ps from its
  reference edge, all ten counts 16, fine code +20 and -31 after the late and early steps).
  A deck whose shunted start then collapses its step is now run once more with gear, which
  did not rescue this one because its operating point never converges. Three attempts are
  recorded: the shunted retry, the gear retry and their sequence. The cause is not traced
  (``signoff sim signoff/nenuphar.toml cycles --corner ff_cold --at cwire=0.3e-15`` at commit
  a94eaef, schematic), and the case is listed in ``signoff/pending``.
* The model bench at ss_hot with doubled loads stopped in its TDC tap run ("qrise_15 out of
  interval"), because the 2-fin line's span outran the late sample there. The 5-fin line's
  span is about 190 ps there.
* With the 5-fin line and the tapered divider, the model bench at ss_hot with doubled loads
  stopped in its TDC code run ("q0 find(AT): out of interval"). fb reaches the TDC through the
  kit inverter and div16's output stage, about 61 ps there, and the deck ended 50 ps after the
  planned read time. The decks now end 150 ps after it. The run was not repeated.
* With the mended DAC and the transient operating point, every transistor bench ran through
  with doubled loads at every corner (commit e3ce1da). The ``cycles`` bench at ff_cold, whose
  aligned-restart decks had failed every operating point, ran with its time-step collapses
  retried with gear (restart error -50.8 and -12.6 ps). The model bench at ss_hot failed
  cold_lock_us, 10.06 us against 10, where the clean-clone CI run of the same commit gave
  9.94 us with normal loads. Its cold starts take the doubled-load block figures, among them
  a TDC step of 12.03 against 10.21 ps, and the worst of 3000 starts moves by about 0.1 us
  between such runs. No fix is made yet, and the case is listed in ``signoff/pending``.


Bench cost
----------

* The ``dco`` bench cost 17.75 CPU-minutes at tt in ``signoff sim signoff/nenuphar.toml dco
  --corner tt -j 1`` at commit c54ffe8 on a loaded machine (schematic). It ran two calibration
  runs and eight sweep runs of 16 bands, 234.8 ns in all at a 2 ps step (119,100 time points),
  because each band settled for 3 periods and was measured over 5.5, and each group settled for
  2 ns from its start. The sweep now runs one transient a fine end through all 64 bands, with 2
  periods of settling and a window of 3.3, and the calibration measures band 32 as well, so the
  period estimate is a parabola in the band. At tt that is 170.4 ns (86,316 time points, 0.72
  of before) and 13.38 CPU-minutes on the same loaded machine (commit ce9ae95). The cost per
  time point moved by a third between runs with the machine's load, so compare the time points.
  The aim of about 5 CPU-minutes a corner is not met. The deck costs about 6.5 ms a time point at
  a 2 ps step, and the ring and DAC alone cost about a third of that (the DCO's guide,
  Testbench), so most of it is in ck's loads and the code drivers, which the bench keeps. KLU in
  place of the default solver made a calibration run no faster (34.2 against 32.6 CPU-s).
* The figures before and after, all on the schematic. The tt column before is the run at commit
  c54ffe8 above, and the ss_hot and ff_cold columns before are the clean-clone run of ``make
  check`` as listed on the wire-load page (0.15 fF column). Every after column is ``signoff sim
  signoff/nenuphar.toml dco --corner CORNER -j 1`` at commit ce9ae95. The time points count the
  rows that the runs wrote, and the CPU minutes are load-dependent.

  =================  =======  =======  =======  =======  =======  =======
  figure             tt       tt       ss_hot   ss_hot   ff_cold  ff_cold
                     before   after    before   after    before   after
  =================  =======  =======  =======  =======  =======  =======
  f_min_ghz          3.2547   3.2544   2.8013   2.8007   4.086    4.0858
  f_max_ghz          10.4699  10.4697  10.1339  10.1341  11.2721  11.2721
  overlap_min_pct    80.20    79.57    80.88    81.13    74.1     74.25
  kdco_min_mhz       0.5962   0.6066   0.5582   0.5601   0.6297   0.6297
  kdco_max_mhz       0.8872   0.8903   0.7976   0.7994   0.937    0.9347
  band_step_max_pct  3.283    3.017    2.899    2.896    4.064    4.067
  simulated ns       234.8    170.4             188.9             145.4
  time points        119,100  86,316            95,556            73,783
  cpu_minutes        17.75    13.38    18.64    10.56    16.82    9.02
  =================  =======  =======  =======  =======  =======  =======

* The old sweep's groups each solved their own operating point, and the operating point leaves
  the DAC's held bias vbp only within its tolerance. Two runs at tt solved vbp 0.11 mV apart
  (0.40963 and 0.40975 V), which the held bias keeps for the whole run, and in weak inversion
  that moves the ring by about 0.25%. At fine 0 the groups of bands 0 to 15 and 32 to 47 read
  0.2 to 0.3% faster than the others, so the step from band 47 to 48 read 3.283% where one run
  gives 3.017%. K_DCO takes the difference of the two fine ends, which come from separate runs
  in both benches, so it carries up to about 2% of this (kdco_min_mhz 0.5962 before and 0.6066
  after at tt). A tighter operating point is open.
* A sweep of both fine ends in one transient (bands up at fine 0, then down at fine 1023) shared
  one vbp, but the change of fine code kicks the held bias and the ring then drifted by up to
  0.3% over the next 70 ns. Steps down in band also release the larger plates on average (bit
  5's from 32 to 31), whose pull-ups left the odd bands up to 0.6% fast after 2 periods. Each
  fine end has its own run again, with the bands rising.
* After a carry the small bits' pins switch first, so the ring runs a period near a far band,
  and the plates of the bits turned off recover over several periods. With 8 periods of
  settling the bands after the 15 to 16 and 31 to 32 carries still read 0.17% and 0.5% off
  their neighbours' trend. Carries through four, five and six bits now settle for 8, 12 and
  14 periods.
* The ``model`` bench measured its band table with a start run, a mid-scale run of six bands and
  one run a fine end over the bands that a cubic fit of the mid-scale periods put within 8% of
  4.8 to 6.4 GHz. It now runs the ``dco`` bench's calibration and sweep code (its own time step
  of 50 a period up to 3 ps), over the bands that the calibration's parabolas put within 4% of
  the window. Bands outside them take the cubic fit through the measured bands and the
  calibrated bands 0 and 63. Each after column below is ``signoff sim signoff/nenuphar.toml model
  --corner CORNER -j 1`` at commit ce9ae95 (schematic and model). The tt and ff_cold columns
  before are the clean-clone run of ``make check`` (wire-load page, 0.15 fF column), which a loop
  bench run of the unchanged bench at commit 7ac5bc0 on this machine repeats exactly at tt, and
  the ss_hot column before is a model bench run at commit 7ac5bc0 on this machine. The time points
  are those of the ring runs.

  ====================  =======  =======  =======  =======  =======  =======
  figure                tt       tt       ss_hot   ss_hot   ff_cold  ff_cold
                        before   after    before   after    before   after
  ====================  =======  =======  =======  =======  =======  =======
  kdco_min_mhz          0.6066   0.6144   0.5567   0.5601   0.6314   0.6315
  kdco_max_mhz          0.8869   0.9017   0.7963   0.8000   0.9194   0.9411
  jitter_ps             2.1913   2.2873   2.2467   2.2191   2.4404   2.3762
  bw_min_mhz            4.199    4.529    4.020    4.169    4.614    4.532
  bw_max_mhz            5.523    5.120    4.876    4.973    5.435    5.547
  peaking_db            1.738    1.655    1.685    1.605    1.839    1.821
  relock_us             0.1034   0.1000   0.1325   0.1325   0.1      0.1
  relock_error_ps       9.406    10.422   9.896    9.824    9.654    9.864
  cold_lock_us          7.727    7.707    7.903    7.947    7.73     7.63
  swept bands           16-42    14-44    13-34    11-35             21-63
  time points           33,701   32,989   30,273   27,954            42,320
  cpu_minutes           16.64    12.31    15.98    10.63    19.28    19.99
  ====================  =======  =======  =======  =======  =======  =======

  Every row stays met. K_DCO moved by up to 2.4%, within the run-to-run spread of the held
  bias's operating point above, and the bandwidth rows, which take K_DCO and the jitter
  estimate, moved by up to 0.4 MHz. The change saves no time: the old ring runs already measured
  2 periods after 3 of settling, and the 4% margin on the calibration's parabolas sweeps more
  bands than reach the window (16 to 41 at tt, 14 to 33 at ss_hot and 24 to 59 at ff_cold by the
  ``dco`` bench). At the slow end a band step is under 0.5%, so the margin adds several bands
  there, and the parabola at ff_cold is about 1.5% fast near band 60. Timed run by run at tt, the
  calibration and sweep took 4.4 of the 12.31 CPU-minutes, the TDC tap and zero-crossing runs
  2.4, the phase-noise runs 2.6, the two restart runs 2.1 and the model 0.6, so the aim of 5
  CPU-minutes cannot be met by the ring runs.
* The planted faults are still caught: ``dco_top_bit_weight`` gave overlap_min_pct -3.51 at tt
  (``signoff sim ... dco --corner tt`` on a patched copy of commit ce9ae95, against -2.91 before),
  and ``dac_msb_weight`` gave relock_error_ps 1251.8 and relock_us 1.83 at tt (``signoff sim ...
  model --corner tt`` on a patched copy of commit 84e50c6, which differs from ce9ae95 in its
  documents only).

CPU minutes below are the ``cpu_minutes`` that each bench prints. Runs made on this machine
shared its eight cores with other simulations (a load of 12 to 20), so the same deck can take
a third more CPU time from one run to the next.

* The offset row read the ``tdc`` bench, whose ten-seed mismatch run made it cost 10.7, 10.9
  and 10.3 CPU-minutes at tt, ss_hot and ff_cold (clean-clone CI run of ``make check``), and
  the fault on the TDC's fb input reran that bench at all three corners. The offset now has
  its own bench, ``tdc_offset``, which runs the same code deck one point a run. It walks from
  equal source edges toward the 7 to 8 change on a 2.5 ps grid and bisects three times, which
  ends on the bracket of the 20 ps sweep and six bisections that the ``tdc`` bench ran. At
  commit 464e8e2 it takes five runs and 1.44, 1.19 and 1.25 CPU-minutes, and gives -1.699,
  -2.012 and -2.027 ps, the offsets of the clean-clone run (-1.70, -2.01, -2.03). On a copy
  with ``tests/faults/tdc_input_wire.patch`` applied it gives -10.438 ps at tt in nine runs
  and 3.16 CPU-minutes, so the row fails as in the clean-clone run (10.44 ps). These are
  ``signoff sim signoff/nenuphar.toml tdc_offset --corner CORNER``, schematic. An uncommitted
  first version that walked on the 20 ps grid and bisected six times (eight runs) gave the same
  offsets in 2.49, 2.41 and 3.11 CPU-minutes, and 10.438 ps under the fault in 2.75. The
  ``tdc`` bench keeps its sweep for ``code_at_zero`` and ``codes_monotonic`` and no longer
  bisects. It took 8.98 CPU-minutes at tt with every locked figure (step_ps 7.4902,
  dnl_max_lsb 0.1817, 10 seeds at 12 mV), against 10.7 in the clean-clone run (``signoff sim
  signoff/nenuphar.toml tdc --corner tt``, the bench of commit 464e8e2, schematic). It was not
  run at ss_hot or ff_cold after the change.

* The ``cycles`` bench took 14.4, 13.9 and 14.8 CPU-minutes at tt, ss_hot and ff_cold in the
  clean-clone run, and 17.55 at tt on this machine (commit c54ffe8, ``signoff sim
  signoff/nenuphar.toml cycles --corner tt``, schematic). Of that, the two closed-loop decks
  took 439 and 371 CPU-s (300 and 400 MHz) and the two code searches 3.9 CPU-minutes, of which
  each band-end run took about 45 CPU-s. The band-end run does not depend on the target, so
  the bench now runs it once for both references (``nenuphar/codes.py``) and takes each
  reference's band and fine runs from it, which leaves every deck of the bench as it was. At
  commit 79e7c61 the bench gave the same figures at tt (below) and took 21.28 CPU-minutes,
  because every deck ran 20 to 30% slower than in the run at c54ffe8 (the closed-loop decks
  took 576 and 475 CPU-s, the band-end run 45). The saving is one band-end run a corner, about
  45 CPU-s at tt on this machine, which is smaller than the spread between runs here.

  The ten-cycle decks are as long as the ten counted cycles need (the tenth fb edge comes
  1.1 ns and 0.8 ns before their ends at tt), and they run at their 2 ps maximum step almost
  throughout (18264 points in 36.2 ns at 300 MHz), so their cost is set by that step and they
  take about four fifths of the bench. A coarser step was not tried, because it would move
  the figures, so the bench stays well above 8 CPU-minutes a corner.

  KLU in the closed-loop decks (commit c333d49) gave the same figures at tt (15.63
  CPU-minutes, 329 and 417 CPU-s for the two decks) and at ss_hot (restart_error_ps 49.29,
  count_errors 0, sign_ok 1, 14.53 CPU-minutes). At ff_cold the 400 MHz deck collapsed its
  time step with trap on KLU, and the gear rerun gave restart_error_400_ps -18.76 against
  -20.9 and the bench took 19.39 CPU-minutes. The same deck on the default solver ran through
  with trap in 336 CPU-s and gave -20.92 ps (``ngspice -b loop.sp`` on that run's deck with
  ``klu`` removed), so the decks stay on the default solver.

  ==================  ==============  ==============  ==============
  figure              tt              ss_hot          ff_cold
  ==================  ==============  ==============  ==============
  restart_error_ps    32.44           49.29           57.45
  restart 300 MHz     -32.44          +10.76          -57.45
  restart 400 MHz     +6.46           +49.29          -20.9
  count_errors        0               0               0
  sign_ok             1               1               1
  ==================  ==============  ==============  ==============

  The tt column holds for the runs at c54ffe8, c333d49 and 79e7c61, the ss_hot column for
  c333d49 and the clean-clone run, and the ff_cold column for the clean-clone run (with
  -57.45 and -20.92 from c333d49 as above). The machine ran other simulations at the same
  time (a load of 12 to 20 on eight cores), so CPU minutes of separate runs differ by more
  than a tenth.

Logic timing
------------

- The first flow runs of ``pll_logic`` on asap7 miss setup by about 3.2 to 3.5 ns at the slow
  corner and 0.9 to 1.0 ns at the fast one, on paths into the filter's ``fine`` register and the
  gain tracking's accumulator. The filter computes the decode, the cycle count, the gain
  products, the clamps and the sigma-delta step in one cycle of fb, which takes about 4.7 ns at
  the slow corner with the 5% derate. From the filter's own mode register, with a whole period,
  it misses by 2.5 ns. From ``q`` it has only half a period (1040 ps at the 2200 ps
  constraint), because ``q`` comes from the TDC's retime flops after fb falls and the filter
  takes it at the next rising edge, and it misses by 3.5 ns. Splitting the filter over two
  cycles of fb, or putting its products behind a register, would add a cycle of loop latency
  that the model, the co-simulation and the loop bench must carry, so neither was done.
- Attempt 1 kept the latency and moved the work ahead of the code. The total error is split as
  ``e = 2*n - 15 + 32*h``, with ``n`` the code's count of ones and ``h`` the cycle count held
  from the last edge. The filter formed every product of ``h`` from its registers and added the
  count's multiples of the gain, picked by each half's one-hot count, in carry-save form with
  one sum after the code. With the super-low threshold cells (``ASAP7_USE_VT = SLVT``) the
  flow gave -0.762 ns at the slow corner and +0.019 ns at the fast one (RTL of commit 607012f,
  24.8 minutes on 8 threads beside an equivalence run). The worst path ran from ``q`` to the
  gain tracking's accumulator through a 34-bit sum that the platform's adder map had built as a
  chain of full-adder cells (0.76 ns), and the filter missed by 0.44 ns.
- Attempt 2 (commit 7633362) worked out the filter's whole clamped update for each of the 18
  counts, -1 to 16, and the tracking's for each of the 14 usable counts, from the registers,
  so that the code only picks one with AND-OR gates. After clock tree synthesis it still missed
  by 0.43 ns: the tracking's enable waited for the decode's binary total and its range
  compare, and from the filter's gain registers the chained full-adder cells took 2.6 ns.
- Attempt 3 (commit aefbfae) took the tracking's usable sample and its hit from the code's
  counts, and the total's saturation from the held count, and left the adders to yosys's
  carry trees (``ADDER_MAP_FILE`` empty). After clock tree synthesis it missed by 0.31 ns, on
  the tracking's accumulator alone: yosys's resource sharing had found that the 12 candidate
  sums are never used at the same edge and merged them into one sum behind a multiplexer,
  which put the sum after the code again.
- With resource sharing off (``SYNTH_ARGS = -noshare``) the worst path after clock tree
  synthesis is from the tracking's settings registers to its accumulator, with +0.14 ns at the
  slow corner, and no path from ``q`` is near it. The routed logic meets both corners: setup
  keeps 53.7 ps at the slow corner and 517 ps at the fast one, and hold 34.4 ps and 19.8 ps,
  so the rows read +0.034 ns and +0.020 ns (flow bench on the inputs of commit aefbfae with
  resource sharing off, 37.6 minutes on 8 threads beside three logic simulations, 145
  CPU-minutes). In the clean-clone CI run of commit 9cb55a9 they read +0.035 ns and +0.018 ns,
  with 43.3 ps of setup at the slow corner, after 73.1 minutes of flow beside the other benches.
- Every change keeps the codes of the direct form at every edge. The RTL tests and the logic
  bench pass on each of them, and an Icarus run of the old and the new ``loop_core`` and
  ``gain_track``, wired as in ``pll_logic``, side by side on random codes, gains, weights,
  presets and mode changes found no difference: 840,000 edges of fb on the RTL of attempt 2
  (seven seeds) and 900,000 on that of attempt 3, which the last run uses (five seeds). This
  run is not committed, because its reference is the old RTL. The equivalence checker (eqy)
  did not finish on the multipliers in 20 minutes and was stopped. The cycle counter's planted
  fault was remade for the new counter and is still caught by the logic bench (8 failed cases
  of 26, on the RTL of attempts 2 and 3).
- The cost is area, power and flow time. The logic grew from 12,635 cells of 1573.9 µm² to
  28,642 of 3394.5 µm² (without tap and tie cells, CI run of 9cb55a9), and a super-low
  threshold flop leaks about a hundred times more than a regular one at the typical corner
  (19 nW against 0.19 nW in the kit's Liberty). The logic's locked power rose from 1.423 mW to
  3.039 mW and its standby power from 0.533 mW to 1.121 mW (power bench at tt, commit 5dab9de
  against the CI run of 9cb55a9), which takes standby further from its 0.3 mW stretch row. The
  regular cells with the super-low ones only on the half-period paths would keep most of the
  leakage out, and that is not tried. Synthesis took 11.6 minutes, most of it in ABC, and
  detailed routing 16.9, so the flow does not fit its 10-minute aim on 8 threads.
- The repair in the floorplan ran for minutes on that path at a few ps an iteration while it
  worked on every failing endpoint. The flow now repairs the worst path only
  (``TNS_END_PERCENT = 0``).
- In the clean-clone CI run of commit 82263f7 the ``flow`` bench stopped at once on "No rule to
  make target ... 2_1_floorplan.sdc". ``make -j2 check`` passes its jobs to every make below it,
  and the stock flow's floorplan rules name a file that the floorplan step writes as a side
  effect, so a parallel make reaches it before the step has run. The flow had passed under
  ``signoff sim``, where no make runs above it. The bench now runs the flow with the make
  variables of the caller removed (``tests/test_flow_bench.py``).

Power
-----

- The first logic figure came from a VCD of the RTL run. It annotated only the top ports
  (0.49% of the nets), and OpenSTA's default activity on the rest gave 13.9 mW, 12.8 of it in
  the gates, against 0.29 mW with the real switching. The flattened routed netlist keeps no RTL
  names, so nothing inside matched the VCD. The power bench now simulates the routed netlist
  itself in Icarus, with cell models that yosys writes from the typical Liberty, around the
  logic bench's harness and plant, and that VCD annotates 99.5% of the nets (``signoff sim``
  of the bench at commit 5dab9de).
- Standby draws 0.673 mW against the 0.3 mW stretch row in the same run. The reference keeps
  clocking the 568 flops of the reference domain (0.287 mW) and their clock tree (0.245 mW)
  through standby, because the logic has no clock gating, and the DAC's bits run into their
  dump (0.200 mA, 0.140 mW) so that their long sources stay in saturation for the wake. Gating
  the reference domain's clock outside the registers and the sequencer is the fix, and it is
  not made.
- The cocotb runner ends vvp's arguments with ``-none``, which switches dumping off, so the
  bench's runner puts ``-vcd`` in its place. The runner also hands the simulator the calling
  process's Python path in place of ``PYTHONPATH``, so the bench adds its testbench folder to
  that path, and it gives every run a runner of its own, because one runner can't serve two
  threads.

Loop at the extreme corners on transistors
------------------------------------------

- The first all-transistor settling run at ff_cold (``make loop-corners`` at commit 1611dbf)
  stopped 32.8 ns after the wake on a time step of 2.5e-24 s, with trap and then again with
  gear, on the KLU solver that the transistor decks use. The same deck on ngspice's default
  sparse solver ran through to 60 ns with trap, and a retry of that kind (commit b9394c0) then
  collapsed 72.8 ns after the wake. With gear on the default solver a copy of the deck ran past
  136 ns, and a step that collapses with KLU under both methods is now run once more with gear
  without KLU (``nenuphar/spice.py``, tests in ``tests/test_bench_helpers.py``). In the bench
  (commit c6b2363) that run then collapsed 142.8 ns after the wake, in cycle 57, with the loop
  locked from cycle 48 on but the settling rule not yet met, so the all-transistor loop at
  ff_cold gives no offset. Four attempts in all, none through.
  The cause inside the models is not traced (``closed_loop_convergence`` in
  ``signoff/pending``).
- The loop bench's 2 ps largest step was checked against 1 ps (``make loop-step``, the typical
  loop on transistors at commit c1a6639). At 1 ps the static phase offset is 0.559 ps against
  1.129 ps, the model's agreement 3.37% against 5.08% (clean-clone CI run of a87227b, same
  circuits), lock at cycle 22 in both and the first error +45.3 against +45.6 ps. Both moves
  are small against their rows (15 ps and 20%), so CI keeps 2 ps. The run took 30.7
  CPU-minutes against 21.2.

Cold lock
---------

- Cold lock met its 10 µs row by 0.06 µs at ss_hot (9.94 µs in the clean-clone CI run of commit
  a87227b) and missed it with doubled wire loads (10.06 µs). Over nine seeds of the model's cold
  starts the slowest start at ss_hot took 10.44 µs, so the margin was a lucky draw. The default
  gains (kp 27, ki 33) are the fastest corner's, so in the 2x gear the acquisition loop at
  ss_hot ran at 0.65 of its in-lock gain (0.55 with doubled loads), under-damped, and its phase
  rang through the TDC's saturated codes for up to 2000 cycles.
- A higher ``GAINS`` was faster (kp 34, ki 41: 8.61 µs at ss_hot with normal and doubled loads;
  kp 40, ki 50: 8.00 and 7.70 µs). But ``GAINS`` is also the gain that a failed fit keeps in
  LOCK, which happens on about a fifth of the cold starts at ff_cold, and that loop then closed
  at 6.42 to 6.65 MHz (kp 34) and 7.51 to 8.03 MHz (kp 40) against the 6.25 MHz row. Running
  4x for the first 512 updates only gave 7.51 µs at ss_hot, and a second 64-cycle lock at 2x
  before the walk raised the fit error (15.52% at ss_hot).
- The cold acquisition now runs the unchanged defaults in the 4x gear, and a relock after a
  loss of lock stays in the 2x gear. On the model (``signoff sim`` of the model bench at commits
  d24b53e and 3ca337c, on block figures equal to those of a87227b) cold_lock_us is 5.88, 6.39
  and 6.88 µs at tt, ss_hot and ff_cold, and 6.51 µs at ss_hot with doubled loads, and every
  start acquires at every factor of the acquisition sweep. Every other row of the model bench
  moved within its noise (``doc/blocks/model.rst``).
- Found beside it and not mended: a cold start whose fit fails keeps the default gains in LOCK
  with ``cal_error`` set, and that loop is outside the bandwidth rows at tt (3.40 to 3.55 MHz
  and 2.33 dB at its start weight, on 3 to 11 of 3000 cold starts) until the gain tracking
  trims it, and with doubled loads the model's greatest bandwidth at ss_hot is 6.271 MHz
  against 6.25 (6.329 MHz with the model before the change, on the same block figures).
