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
the model's equations in `doc/blocks/model.rst`), the design review in
`doc/design_review.rst` and the design failures met on the way in `doc/design_notes.rst`.

## Results

No analog block is drawn, so every circuit figure is from the schematic. Each figure names the
bench that made it. Every figure below comes from the clean-clone CI run of commit 5a82cda
(`signoff run signoff/nenuphar.toml` inside `make check`), in which signoff runs each bench at tt, ss_hot and ff_cold. The
model bench's loop figures come from the model run on the block figures that the same bench
measured at the corner.

### Blocks (schematic)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest band, fine 0 (GHz) | at most 4.8 | 3.244 | 2.765 | 4.084 | `dco` |
| highest band, fine 1023 (GHz) | at least 6.4 | 10.492 | 9.966 | 11.404 | `dco` |
| least band overlap (%) | at least 30 | 80.5 | 78.6 | 76.7 | `dco` |
| K_DCO over bands in range (MHz/LSB) | | 0.63 to 0.93 | 0.53 to 0.75 | 0.68 to 1.04 | `model` |
| fine DAC's worst DNL, 10 seeds at 12 mV scaled by area (LSB) | at most 4 | 1.99 | 1.59 | 2.50 | `dac` |
| fine DAC's monotonic seeds, of 10 | | 4 | 6 | 4 | `dac` |
| DCO's slowest / fastest code, worst seed (GHz, estimate) | at most 4.8 / at least 6.4 | 3.29 / 10.45 | 2.80 / 9.97 | 4.16 / 11.27 | `dac` |
| TDC step (ps) | at most 14 | 7.49 | 10.21 | 5.68 | `tdc` |
| TDC span (ps) | | 119.8 | 163.4 | 90.8 | `tdc` |
| TDC zero-crossing offset, the TDC bench's own drivers (ps) | at most 8 | -1.70 | -2.01 | -2.03 | `tdc_offset` |
| TDC DNL, 10 seeds at 12 mV (LSB) | at most 0.5 | 0.182 | 0.186 | 0.142 | `tdc` |
| cycles with a wrong count after restart | 0 | 0 | 0 | 0 | `cycles` |
| correction sign after a ±100 ps step | right | right | right | right | `cycles` |
| restart error at 300 / 400 MHz (ps) | at most 80 | -41.2 / -2.2 | +6.4 / +43.4 | -71.0 / -34.3 | `cycles` |

The restart error is the
first fb edge after a wake against its reference edge, with an unshifted reference. Its limit and the TDC offset's are rows of the project's own
configuration, and so are the DAC's. The DAC's worst DNL was 14.0, 10.2 and 17.7 LSB before its
unit sources were made 320 nm long. The 60 mV of source degeneration that lowers the DAC bias's
noise moved the restart error at ff_cold from -57.5 to -71.0 ps (`doc/design_notes.rst`).

### Closed loop (schematic)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| settling run | | all transistors | fitted oscillator and divider, transistor TDC | fitted oscillator and divider, transistor TDC | `loop` |
| locked and held | locked | after 21 cycles | after 23 cycles | after 25 cycles | `loop` |
| static phase offset at the TDC (ps) | at most 15 | 3.91 | 3.84 | 1.82 | `loop` |
| first error after the wake and the stated step (ps) | | -40.7 | +85.7 | -71.9 | `loop` |
| model against loop over the settling window (%) | at most 20 | 5.93 | 4.48 | 2.05 | `loop` |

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
| least bandwidth, 300 to 400 MHz (MHz) | at least 3.75 | 4.41 | 4.38 | 4.46 | `model` |
| greatest bandwidth, 300 to 400 MHz (MHz) | at most 6.25 | 5.30 | 5.18 | 5.84 | `model` |
| peaking (dB) | at most 2 | 1.56 | 1.52 | 1.50 | `model` |
| relock after a wake with ±0.3% (µs) | at most 1 | 0.100 | 0.133 | 0.103 | `model` |
| phase error after relock (ps) | at most 25 | 11.65 | 10.83 | 11.92 | `model` |
| cold lock, 1000 starts at each of 300, 350 and 400 MHz (µs) | at most 10 | 7.68 | 8.02 | 7.56 | `model` |
| gain normalisation error, 95th percentile (%) | 8 (budget) | 6.11 | 5.50 | 6.77 | `model` |

The bandwidth is measured on the quantised loop with the in-lock gain tracking running, at
the lowest and highest gains that 1000 cold starts fit at each of 300, 350 and 400 MHz, with
the rms error at the TDC input (4.3 to 4.7 ps) as reference jitter and the smallest phase tone
that resolves (up to 1.14 ps). The model prints the gains it judged and the tone.

Every row but cold lock and the fit error is the worst over the nominal DAC weights and the
DAC's ten mismatch seeds, on which the model runs gain normalisation, bandwidth, peaking, jitter
and relock again (`doc/blocks/model.rst`, DAC mismatch). The first DAC's seeds missed bandwidth
and peaking (`doc/design_notes.rst`, DAC matching).

### Jitter (estimate)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| rms jitter, 100 kHz to 100 MHz, worst of the nominal DAC and ten seeds (ps) | at most 5 (stretch 4) | 3.62 | 2.50 | 3.31 | `model` |
| rms jitter on the nominal DAC weights (ps) | 2.5 (plan) | 2.40 | 2.40 | 2.38 | `model` |
| rms error at the TDC input (ps) | | 4.54 | 4.66 | 4.30 | `model` |
| ring phase noise at 1 MHz from 6.4 GHz (dBc/Hz) | -85 (plan) | -84.84 | -84.56 | -85.50 | `model` |
| ring phase noise at 1 MHz from 4.8 GHz (dBc/Hz) | -87 (plan) | -87.38 | -86.97 | -87.98 | `model` |

The shares of each source are in `doc/datasheet.rst`, and `doc/phase_noise.png` plots them at
ff_cold.

### Estimated layout and crossings (schematic)

No analog block is drawn, so the layout is estimated by doubling every wire load to 0.3 fF.
With doubled loads every row that ran holds at every corner. The TDC step at ss_hot grows to
12.03 ps (12.6 ps kept for layout), the restart error at ss_hot to 71.5 ps, and the highest
band at ss_hot runs at 10.02 GHz, 1.565 times 6.4 GHz. The typical loop on transistors locks
and holds with a static phase offset of 2.44 ps. The `cycles` bench at ff_cold stops at
300 MHz with doubled loads, because its closed-loop deck has no operating point there (listed in
`signoff/pending`). Each block's shortest bench (`dco`, `tdc`, `tdc_offset`, `div16`) also ran
at the four crossings of the specification's ranges, with no miss. The runs, with their commits
and commands, are in `doc/wire_loads.rst` and `doc/crossings.rst`.

### Logic (RTL in Icarus, no corner)

| figure | limit | value | bench |
|---|---|---|---|
| failed cases of 22, closed around the model | 0 | 0 | `logic` |
| cases where calibration can't succeed and is flagged | at least 1 | 2 | `logic` |
| outputs unknown after reset | 0 | 0 | `logic` |

The cases are cold start at 300 and 400 MHz with the slowest and fastest parameter sets,
the phase swept through half a cycle with the reference's falling edge moved by ±150 ps, wake
with ±0.3% frequency error, two calibrations that can't succeed, loss of lock and relock,
reset in every state of the sequencer, the register map, and five of the in-lock gain tracking
(the tracked weight returning from 0.7 and 1.3 times its settled value, its state through
standby and wake, its freeze outside LOCK and when switched off, and its range clamp), and four
of the sequencer (a KICK write landing in each cycle around every handshake, a plant that never
gives quiet cycles and a ring that never runs, register writes in LOCK after a wake, and LOCK and
standby held past the timeout before a relock). These figures are from
`signoff sim signoff/nenuphar.toml logic` with the final logic.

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
make check    # pytest, then signoff run signoff/nenuphar.toml, then prints signoff/pending
```

`make lock` takes about 46 minutes of CPU and 36 minutes of wall time on a shared machine, most
of it in the settling run on one core. `make loop-corners` runs the loop bench at ss_hot and
ff_cold at 400 MHz and at every corner at 300 MHz, one run at a time. `make check` runs every
bench at tt, ss_hot and ff_cold, the logic bench once and the five faults, each fault at every
corner of its row. The clean-clone CI run of commit 7dbc8cc took 58 minutes on eight cores,
16 of them in the faults, with 306 CPU-minutes in the benches. `make model`
runs the model bench at the three corners, `make logic` the logic bench alone, `make
phase-noise` the model bench at ff_cold and the phase noise plot, `make wires` every transistor
bench with doubled wire loads against a baseline run, and `make crossings` each block's
shortest bench at the crossings of the specification's ranges.
