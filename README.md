# nenuphar-clock

nenuphar-clock is an all-digital PLL for the forwarded clock of a die-to-die link. It
multiplies a 300 to 400 MHz reference by 16 into a 4.8 to 6.4 GHz clock with a 5 MHz loop,
on the ASAP7 predictive FinFET models at 0.7 V ±5% and -40 to 125 °C. Between bursts the link
puts the PLL into standby. The ring stops, the band, fine and integrator codes are kept, and on
wake the ring and the divider restart aligned to a reference edge, so the loop starts next to
lock.

```
             +-----------------------------------------------------------+
  ref ------>| tdc: 16-stage line, split-output TSPC latches on fb,      |
             |      TSPC retime flops on fb's falling edge               |
             +------------------------------+----------------------------+
                                            | q[15:0]
             +------------------------------v----------------------------+
             | loop_core (SystemVerilog): tdc_decode -> loop_filter (PI) |
             +-------+---------------------------------+-----------------+
                     | band[5:0]                       | fine[9:0]
             +-------v-------+   vring   +-------------v---+
             | dco_ring      |<----------| dco_dac         |
             | 3 stages,     |           | binary current  |
             | 6-bit SC bank |           | DAC, bias branch|
             +-------+-------+           +-----------------+
                     | ck
          +----------+-----------+
          |                      |
   +------v-----+         +------v------+
   | clkbuf     |         | div16 TSPC  |<---- rst
   +------+-----+         +------+------+
          |                      | fb
   link clock driver             +----> tdc, logic
```

## Blocks

| block | file | function |
|---|---|---|
| `dco_ring` | `analog/dco_ring.sp` | three-stage inverter ring on the starved supply `vring`, 6-bit switched-capacitor band bank on each stage, `en` stops it in a known state, level restorer to full-swing `ck` |
| `dco_dac` | `analog/dco_dac.sp` | binary PMOS current DAC (10 bits) and a fixed bias branch into `vring` |
| `div16` | `analog/div16.sp` | four TSPC divide-by-two stages and a retimed output, preset by `rst` and released while the ring is stopped, so the first `fb` edge comes on the 16th `ck` edge after the ring restarts |
| `tdc` | `analog/tdc.sp` | 16-stage delay line, split-output TSPC latches clocked by `fb` through an 8-stage replica, TSPC retime flops on `fb`'s falling edge |
| `clkbuf` | `analog/clkbuf.sp` | tapered inverter buffer into the 20 fF input of the link clock driver |
| `pll_logic` | `rtl/pll_logic.sv` and the modules beside it | decode, cycle counter, proportional-integral filter with a sigma-delta fine code, band search, gain normalisation, lock detection, sequencer with standby, wake and timeouts, in-lock gain tracking, 20 registers |
| model | `model/` | sampled z-domain loop at the reference rate, bit-exact with the logic's datapath, the plant of the logic bench |

The block guides are in `doc/blocks/` (the logic's register map is in `doc/blocks/logic.rst`,
the model's equations in `doc/blocks/model.rst`, the logic's place and route in
`doc/blocks/flow.rst`), the design review in
`doc/design_review.rst` and the design failures met on the way in `doc/design_notes.rst`.

## Results

No analog block is drawn, so every circuit figure is from the schematic. Each figure names the
bench that made it. Every figure below comes from the clean-clone CI run of commit e441a79
(`signoff run signoff/nenuphar.toml` inside `make check`), in which signoff runs each bench at
tt, ss_hot and ff_cold, unless the text names another run. In that run the `cycles` bench at tt
stopped in its code search (a band still drifting after its step); the search was mended in
commit 2efc32c, and that bench's tt figures come from `signoff sim` at 2efc32c.
The model bench's loop figures come from the model run on the block figures that the same
bench measured at the corner.

### Blocks (schematic)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest band, fine 0 (GHz) | at most 4.8 | 2.989 | 2.565 | 3.754 | `dco` |
| lowest band, fine 0, fast process at 125 °C, 0.7 / 0.735 V (GHz) | at most 4.8 | | | 4.503 / 4.735 | `dco` |
| highest band, fine 1023 (GHz) | at least 6.4 | 9.718 | 9.208 | 10.648 | `dco` |
| least band overlap, every pair that touches 4.8 to 6.4 GHz (%) | at least 30 | 78.0 | 71.5 | 75.9 | `dco` |
| K_DCO over bands that may reach 4.8 to 6.4 GHz (MHz/LSB) | | 0.60 to 0.85 | 0.44 to 0.62 | 0.72 to 1.07 | `model` |
| fine DAC's worst DNL, 20 seeds at 12 mV scaled by area (LSB) | at most 4 | 0.66 | 0.78 | 0.69 | `dac` |
| sigma of the 511 to 512 step over the 20 seeds (LSB) | at most 0.5 | 0.293 | 0.296 | 0.339 | `dac` |
| fine DAC's monotonic seeds, of 20 | | 20 | 20 | 20 | `dac` |
| worst seed's steps at 127, 255, 511 and 767 (LSB) | | 0.95, 0.77, 0.34, 0.77 | 0.83, 0.69, 0.22, 0.69 | 1.00, 0.76, 0.31, 0.76 | `dac` |
| DCO's slowest / fastest code, worst seed (GHz, estimate) | at most 4.8 / at least 6.4 | 3.04 / 9.70 | 2.59 / 9.26 | 3.83 / 10.52 | `dac` |
| TDC step (ps) | at most 14 | 7.49 | 10.21 | 5.68 | `tdc` |
| TDC span (ps) | | 119.8 | 163.4 | 90.8 | `tdc` |
| TDC zero-crossing offset, the TDC bench's own drivers (ps) | at most 8 | -1.70 | -2.01 | -2.03 | `tdc_offset` |
| TDC DNL, 10 seeds at 12 mV (LSB) | at most 0.5 | 0.182 | 0.186 | 0.142 | `tdc` |
| cycles with a wrong count after restart | 0 | 0 | 0 | 0 | `cycles` |
| correction sign after a ±100 ps step | right | right | right | right | `cycles` |
| restart error at 300 / 400 MHz (ps) | at most 80 | -32.3 / +5.0 | +13.4 / +52.6 | -60.3 / -22.2 | `cycles` (tt: `signoff sim` at 2efc32c) |

The fixed bias branch copies the reference 144 times, and the fine DAC's full scale is scaled
with it, which covers the range on fast silicon at 125 °C, where the slowest code is fastest
(the second row; `doc/design_notes.rst`).

The restart error is the
first fb edge after a wake against its reference edge, with an unshifted reference. Its limit and the TDC offset's are rows of the project's own
configuration, and so are the DAC's. The DAC's unit source is 2 fins at 2560 nm, so the
mid-scale carry's step varies by about 0.3 LSB over the seeds, where the 320 nm unit gave
1.41 LSB at ff_cold. Every bit steers into the dump while en is low, and the dump stays on
through standby, so the long sources never leave saturation and their channel charge stays out
of vring at wake (`doc/blocks/dco.rst`, `doc/design_notes.rst`).

### Closed loop (schematic)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| settling run | | all transistors | fitted oscillator and divider, transistor TDC | fitted oscillator and divider, transistor TDC | `loop` |
| locked and held | locked | after 22 cycles | after 23 cycles | after 24 cycles | `loop` |
| static phase offset at the TDC (ps) | at most 15 | 0.81 | 4.77 | 2.29 | `loop` |
| first error after the wake and the stated step (ps) | | +45.9 | +93.3 | -62.2 | `loop` |
| model against loop over the settling window (%) | at most 20 | 6.46 | 17.57 | 3.32 | `loop` |

The settling run wakes the loop from codes preset from the fb period measured on the same
deck, with the reference moved by a stated 40 ps at the wake edge against the restart residual
measured on the same deck, so that the two add, and ends by the settling
rule: once the 16-cycle mean of the fine code moves by under 1 LSB, it averages the offset over
16 more cycles. With the DAC's mirror
gates filtered, the ring no longer drifts slowly after a wake, and the typical offset fell from
9.7 ps to 1.3 ps. `doc/lock_transient.png` shows the typical run's
phase error and fine code with the model's run on the same wake.

### Loop dynamics (model)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| least bandwidth, 300 to 400 MHz, worse of the start and the tracking free (MHz) | at least 3.75 | 3.87 | 3.90 | 3.86 | `model` |
| greatest bandwidth, same (MHz) | at most 6.25 | 6.17 | 6.02 | 5.87 | `model` |
| peaking, same (dB) | at most 2 | 1.60 | 1.65 | 1.64 | `model` |
| least / greatest bandwidth with the tracking free (MHz) | | 4.17 / 5.81 | 3.95 / 5.89 | 4.11 / 5.65 | `model` |
| relock after a wake with ±0.3% (µs) | at most 1 | 0.240 | 0.260 | 0.240 | `model` |
| phase error of fb against ref after relock, worst of 16 noise draws (ps) | at most 25 (20 planned) | 17.88 | 19.09 | 17.16 | `model` |
| cold lock, 1000 starts at each of 300, 350 and 400 MHz (µs) | at most 10 | 6.25 | 6.48 | 8.84 | `model` |
| gain normalisation error, 95th percentile (%) | 8 (budget) | 14.46 | 16.04 | 15.24 | `model` |

Every model run carries the loop's own noise. The reference's own jitter (2 ps, stated) and
the divider, ring and DAC jitter move fb against ref, and the TDC's line, replica and drivers
(3.3 ps a sample) reach only its reading. The bandwidth is measured on the quantised loop at
the lowest and highest gains that 1000 cold starts on the same noise fit at each of 300, 350
and 400 MHz, with the smallest phase tone that resolves (up to 2.5 ps), twice: held at the
start weight that the gain tracking measures in lock, and with the tracking free about its
settled weight, the lowest-gain case's weight moved two standard deviations of its spread
down and the highest-gain case's two up.
The rows take the worse of the two. The start is measured over 192 settling edges and 256
samples after lock is declared, and until then the loop runs at the weight that KICK gives
(`start_measurement_window` in `signoff/pending`). Relock is judged on fb against ref, as the worst of 16 noise draws a case, with the
ring's drift after a wake that the bench measures from the DAC alone.

Every row but cold lock and the fit error is the worst over the nominal DAC weights and the
DAC's twenty mismatch seeds, on which the model runs gain normalisation, bandwidth, peaking,
jitter and relock again (`doc/blocks/model.rst`, DAC mismatch). Cold lock acquires at four times
the default gains (`doc/blocks/logic.rst`), and the fit error on the real noise is over its 8%
budget at every corner (`normalisation_noise` in `signoff/pending`).

### Jitter (estimate)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| rms jitter, 100 kHz to 100 MHz, worst of the nominal DAC and twenty seeds (ps) | at most 5 (stretch 4) | 2.26 | 2.38 | 2.06 | `model` |
| rms jitter on the nominal DAC weights (ps) | 2.5 (plan) | 2.23 | 2.37 | 2.03 | `model` |
| rms error at the TDC input (ps) | | 5.13 | 5.38 | 4.80 | `model` |
| reference jitter in every model run (ps, stated) | | 2.0 | 2.0 | 2.0 | `model` |
| ring phase noise at 1 MHz from 6.4 GHz (dBc/Hz) | -85 (plan) | -84.42 | -83.87 | -84.43 | `model` |
| ring phase noise at 1 MHz from 4.8 GHz (dBc/Hz) | -87 (plan) | -86.67 | -86.19 | -87.45 | `model` |

These figures are from the clean-clone CI run of commit e441a79. The shares of each source
are in `doc/datasheet.rst`, and `doc/phase_noise.png` plots them at ff_cold.

### Estimated layout and crossings (schematic)

No analog block is drawn, so the layout is estimated by doubling every wire load to 0.3 fF
(`doc/wire_loads.rst`, every transistor bench at commit e3ce1da against the clean-clone CI run
of the same commit). With doubled loads the TDC step at ss_hot grows to 12.03 ps (12.6 ps kept
for layout), the restart error at ss_hot to 73.9 ps (80 ps row), and the highest band at ss_hot
runs at 9.64 GHz, 1.51 times 6.4 GHz. The carry's sigma and the DAC's DNL do not move. The
typical loop on transistors locks and holds with a static phase offset of 2.62 ps and the model
within 2.92% of it. In those runs cold lock at ss_hot took 10.06 µs against 10 (9.94 µs with
normal loads). With the cold acquisition at four times the default gains, the model on the same
doubled-load figures gives 6.51 µs, but its greatest bandwidth at ss_hot becomes 6.271 MHz
against 6.25 (model bench with 0.3 fF at commit 3ca337c), and it is listed in `signoff/pending`. Each block's shortest bench (`dco`, `dac`,
`tdc`, `tdc_offset`, `div16`) also ran at five crossings of the specification's ranges at commit
2efc32c, fast process at 125 °C and 0.735 V included; only the `dac` bench at slow and cold
stopped, on a failed operating point in one seed's deck (`doc/crossings.rst`). The doubled-load
runs were on the 160-copy bias branch and have not been made again since.

### Power and area (tt)

| figure | limit | value | source |
|---|---|---|---|
| locked at 6.4 GHz from 400 MHz, every block and the logic (mW) | at most 32 | 3.989 | `power`, schematic and routed logic |
| of it, the analog blocks / the logic (mW) | | 0.950 / 3.039 | `power` |
| standby with the reference running (mW) | at most 0.3 (stretch) | 1.254 (missed) | `power`, schematic and routed logic |
| analog area, estimated from the netlists (µm²) | | 11,627 | `nenuphar/area.py` |
| logic cell area, stock flow (µm²) | | 3,479 | `flow` |

The power and the logic's area are from the clean-clone CI run of commit e958145, and the
analog area from `make area` at e441a79. The power by block and the area by block are in
`doc/datasheet.rst`. In standby the reference keeps clocking the logic's reference domain, which
has no clock gating, the logic's super-low threshold cells leak, and the DAC's bits run into
their dump, so the stretch row is missed (`standby_power_stretch` in `signoff/pending`).

### Logic (RTL in Icarus, no corner)

| figure | limit | value | bench |
|---|---|---|---|
| failed cases of 26, closed around the model | 0 | 0 | `logic` |
| cases where calibration can't succeed and is flagged | at least 1 | 2 | `logic` |
| outputs unknown after reset | 0 | 0 | `logic` |
| violations after detailed routing, stock flow on asap7 | 0 | 0 | `flow` |
| worst slack at the slow corner, 5% derate (ns) | at least 0 | 0.035 | `flow` |
| worst slack at the fast corner, 5% derate (ns) | at least 0 | 0.018 | `flow` |
| derate applied, early and late (%) | at least 5 | 5.0 | `flow` |

The cases are cold start at 300 and 400 MHz with the slowest and fastest parameter sets,
the phase swept through half a cycle with the reference's falling edge moved by ±150 ps, wake
with ±0.3% frequency error, two calibrations that can't succeed, loss of lock and relock,
reset in every state of the sequencer, the register map, nine of the in-lock gain tracking
(its start weight measured in lock with each corner's parameters, and with saturated samples
in the measurement, the tracked weight returning from 0.7 and 1.3 times its settled value, its
state through standby and wake, its freeze outside LOCK and when switched off, and its range
clamp), and four
of the sequencer (a KICK write landing in each cycle around every handshake, a plant that never
gives quiet cycles and a ring that never runs, register writes in LOCK after a wake, and LOCK and
standby held past the timeout before a relock). These figures are from the clean-clone CI run
of commit e958145. The flow's figures come from the stock OpenROAD flow on the asap7 super-low
threshold cells (`doc/blocks/flow.rst`): the logic routes with no violation in 30,964 cells of
3478.9 µm² and meets setup and hold at both corners, because the filter and the gain tracking
work out their update for every count of the TDC code from their registers, and the code,
which has half a period of fb, only picks one. The flow took 51.1 minutes in that run, at raised priority beside
every other bench, against its 10-minute aim (`flow` in `signoff/pending`). The stock
flow's LVS fails as installed, and no check stands in for it.

### Faults

Five deliberate test bugs are planted by `signoff run`, each in a copy of the project, and each
must turn a passing row into a failing one.

| fault | patch | row that must fail |
|---|---|---|
| the cycle counter counts each wrap the wrong way | `tests/faults/logic_cycle_direction.patch` | `logic_bench` |
| the sequencer sees band search's done pulse only in its own cycle | `tests/faults/logic_search_done_pulse.patch` | `logic_bench` |
| the DAC's top bit drawn at the weight of the bit below | `tests/faults/dac_msb_weight.patch` | `relock_error` |
| the top band capacitor 25% heavy | `tests/faults/dco_top_bit_weight.patch` | `band_overlap` |
| 1 fF of unmatched route capacitance on the TDC's fb input | `tests/faults/tdc_input_wire.patch` | `tdc_offset` |

## Sign-off

The project is judged by `signoff`, which must be installed on the machine (`signoff help`
describes it). It runs every bench at the corners of the specification and holds each figure to
its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is listed in `signoff/pending`, which is the one list of what is not met yet.

You need ngspice 45 with the kit's BSIM-CMG model compiled for it, the ASAP7 kit under
`$PDK_ROOT/asap7`, Icarus Verilog, Verilator and Python 3.11 with the packages in
`requirements.txt`. Then run:

```
make lock     # the whole loop on transistors at the typical corner, plots doc/lock_transient.png
make check    # pytest and signoff run signoff/nenuphar.toml (side by side with -j2), then prints signoff/pending
```

`make lock` takes about 46 minutes of CPU and 36 minutes of wall time on a shared machine, most
of it in the settling run on one core. `make loop-corners` runs the loop bench with every block
on transistors at ss_hot and ff_cold, one run at a time, and `make loop-step` the typical loop
bench at a 1 ps largest step. `make check` runs every
bench at tt, ss_hot and ff_cold, the logic bench once and the five faults, each fault at every
corner of its row. The clean-clone CI run of commit e958145 took 76 minutes on eight cores,
12 of them in the faults, with 497 CPU-minutes in the benches; the stock flow, run by the
power bench at raised priority, ended after 51 minutes, and the longest bench was the model
bench at ff_cold (64 minutes). `make model`
runs the model bench at the three corners, `make logic` the logic bench alone, `make
phase-noise` the model bench at ff_cold and the phase noise plot, `make wires` every transistor
bench with doubled wire loads against a baseline run, `make crossings` each block's
shortest bench at the crossings of the specification's ranges, `make flow` the stock flow on the
logic, `make power` the power bench and `make area` the analog area estimate.
