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
| `pll_logic` | `rtl/pll_logic.sv` and the modules beside it | decode, cycle counter, proportional-integral filter with a sigma-delta fine code, band search, gain normalisation, lock detection, sequencer with standby and wake, 16 registers |
| model | `model/` | sampled z-domain loop at the reference rate, bit-exact with the logic's datapath, the plant of the logic bench |

The block guides are in `doc/blocks/` (the logic's register map is in `doc/blocks/logic.rst`,
the model's equations in `doc/blocks/model.rst`), the design review in
`doc/design_review.rst` and the design failures met on the way in `doc/design_notes.rst`.

## Results

No analog block is drawn, so every circuit figure is from the schematic. Each figure names the
bench that made it. Unless a note says otherwise, it comes from the `signoff run` of
`make check` on a clean clone at the end of this work, which ran every bench at the corner of
its column. Model figures come from the model run on the block figures that the same `model`
bench measured at the corner.

### Blocks (schematic)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest band, fine 0 (GHz) | at most 4.8 | 3.257 | 2.805 | 4.087 | `dco` |
| highest band, fine 1023 (GHz) | at least 6.4 | 10.514 | 10.160 | 11.335 | `dco` |
| least band overlap (%) | at least 30 | 80.1 | 80.9 | 76.0 | `dco` |
| K_DCO over bands in range (MHz/LSB) | | 0.61 to 0.88 | 0.56 to 0.80 | 0.63 to 0.95 | `model` |
| DAC DNL, largest (LSB) | | 0.40 | 1.05 | 0.29 | `model` |
| TDC step (ps) | at most 14 | 9.86 | 13.67 | 7.31 | `tdc` |
| TDC span (ps) | | 157.8 | 218.8 | 117.0 | `tdc` |
| TDC zero-crossing offset with the loop's drivers (ps) | | 0.73 | 0.73 | 0.79 | `model` |
| TDC zero-crossing offset, the TDC bench's own drivers (ps) | | 0.79 | 1.07 | 0.16 | `tdc` |
| TDC DNL, 10 seeds at 12 mV (LSB) | at most 0.5 | 0.123 | 0.148 | 0.124 | `tdc` |
| cycles with a wrong count after restart | 0 | 0 | 0 | 0 | `cycles` |
| correction sign after a ±100 ps step | right | right | right | right | `cycles` |
| restart error at 300 / 400 MHz (ps) | at most 80 | -20.8 / +8.1 | +16.3 / +55.0 | -56.3 / -18.5 | `cycles` |

The restart error is the first fb edge after a wake against its reference edge, with an
unshifted reference. Its limit is the project's own `restart_error` row. The correction signs
at tt and ff_cold come from `signoff sim signoff/nenuphar.toml cycles --corner tt,ff_cold` after
the cycle counter's last change (the clean-clone run before it gave the wrong sign there, see
`doc/design_notes.rst`).

### Closed loop (schematic)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| settling run | | all transistors | fitted oscillator and divider, transistor TDC | fitted oscillator and divider, transistor TDC | `loop` |
| locked and held | locked | after 22 cycles | after 22 cycles | after 20 cycles | `loop` |
| static phase offset at the TDC (ps) | at most 15 | 10.42 | 1.12 | 2.10 | `loop` |
| model against loop after the step (%) | at most 20 | 3.7 | 5.70 | 7.22 | `loop` |

The settling run wakes the loop from codes preset from the fb period measured on the same
deck, with the reference moved by a stated 40 ps at the wake edge, and averages the offset
only once the 16-cycle mean of the fine code moves by under 1 LSB. The loop bench at tt ran
past its time limit in the clean-clone run, so its figures come from
`signoff sim signoff/nenuphar.toml loop --corner tt` on the final circuits with the earlier
loop filter (no fine-code modulator), and its model agreement from a run before four inverters
were added to the divider's output, recomputed with the drift and shown in
`doc/lock_transient.png`. After a wake the ring runs 0.5% fast and slows by about 0.1% over 40 ns while the DAC's held
mirror gate recovers, so the tt loop started about 7 LSB short of its locked code and settled
on the +1/+3 boundary within its 50 cycles. The model agreement at tt (3.7%) was recomputed on
that run's trace with the measured drift. `doc/lock_transient.png` shows the loop's phase error
and fine code with the model's run on the same wake.

### Loop dynamics (model)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| least bandwidth, 300 to 400 MHz (MHz) | at least 3.75 | 4.59 | 4.18 | 4.93 | `model` |
| greatest bandwidth, 300 to 400 MHz (MHz) | at most 6.25 | 5.31 | 4.93 | 5.49 | `model` |
| peaking (dB) | at most 2 | 1.59 | 1.65 | 1.51 | `model` |
| relock after a wake with ±0.3% (µs) | at most 1 | 0.103 | 0.108 | 0.100 | `model` |
| phase error after relock (ps) | at most 25 | 7.95 | 8.21 | 8.27 | `model` |
| cold lock, 1000 starts at each reference end (µs) | at most 10 | 7.69 | 7.92 | 7.61 | `model` |
| gain normalisation error, 95th percentile (%) | 8 (budget) | 5.57 | 5.36 | 5.85 | `model` |

The bandwidth is measured on the quantised loop with 2 ps rms of reference jitter and a phase
tone of 1 to 2 ps, after gain normalisation. The 2 ps is the plan's budget, because the jitter
estimate is not built yet. These figures are from `python3 -m model FILE --runs 1000` on the
parameter files that the `model` bench wrote in the clean-clone run, after the cycle counter's
last change, which moved only the ff_cold cold lock (7.99 µs before).

### Logic (RTL in Icarus, no corner)

| figure | limit | value | bench |
|---|---|---|---|
| failed cases of 13, closed around the model | 0 | 0 | `logic` |
| cases where calibration can't succeed and is flagged | at least 1 | 2 | `logic` |
| outputs unknown after reset | 0 | 0 | `logic` |

The cases are cold start at 300 and 400 MHz with the slowest and fastest parameter sets,
the phase swept through half a cycle with the reference's falling edge moved by ±150 ps, wake
with ±0.3% frequency error, two calibrations that can't succeed, loss of lock and relock,
reset in every state of the sequencer, and the register map.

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

`make lock` takes about 50 minutes of CPU, most of it on one core. `make check` runs every
bench at tt, ss_hot and ff_cold, the logic bench once and the logic fault, and took about
70 minutes on eight cores in its last clean-clone run. `make model` runs the model bench at the three corners, and `make logic`
the logic bench alone.
