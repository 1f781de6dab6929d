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
| `div16` | `analog/div16.sp` | four TSPC divide-by-two stages with a retimed output, preset by `rst` so that the first `fb` edge comes on the 16th `ck` edge after release |
| `tdc` | `analog/tdc.sp` | 16-stage delay line, split-output TSPC latches clocked by `fb` through an 8-stage replica, TSPC retime flops on `fb`'s falling edge |
| `clkbuf` | `analog/clkbuf.sp` | tapered inverter buffer into the 20 fF input of the link clock driver |
| `loop_core` | `rtl/loop_core.sv` | mid-rise thermometer decode and proportional-integral loop filter with one cycle of latency, gears, hold, clamp and lock count |

The block guides are in `doc/blocks/`, the design review in `doc/design_review.rst` and the
design failures met on the way in `doc/design_notes.rst`.

## Results

Every figure is from the schematic (no analog block is drawn). Each one names the bench that
made it, run by `signoff sim` at the corner of its column (the ff_cold `cycles` figures come from
the same script run by hand with signoff's corner settings). The model and the logic's own benches are not
built yet, so no model figure is given.

| figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| lowest band, fine 0 (GHz) | at most 4.8 | 3.257 | 2.805 | 4.087 | `dco` |
| highest band, fine 1023 (GHz) | at least 6.4 | 10.514 | 10.159 | 11.359 | `dco` |
| least band overlap (%) | at least 30 | 80.1 | 80.9 | 76.0 | `dco` |
| K_DCO over bands in range (MHz/LSB) | | 0.61 to 0.87 | 0.56 to 0.80 | 0.63 to 0.93 | `dco` |
| TDC step (ps) | at most 14 | 9.86 | 13.67 | 7.31 | `tdc` |
| TDC span (ps) | | 157.8 | 218.8 | 117.0 | `tdc` |
| TDC zero-crossing offset (ps) | | 0.79 | 1.07 | 0.16 | `tdc` |
| TDC DNL, 10 seeds at 12 mV (LSB) | at most 0.5 | 0.123 | 0.148 | 0.124 | `tdc` |
| divider toggles at (GHz) | | 20 | 20 | 20 | `div16` |
| whole loop locked on transistors | locked | locked after 20 cycles, held 20 more | not run | not run | `loop` |
| static phase offset at the TDC (ps) | at most 15 | 9.57 | not run | not run | `loop` |
| cycles with a wrong count after restart | 0 | 0 | 0 | 0 | `cycles` |
| correction sign after restart | right | right | right | right | `cycles` |
| restart delay at 300 / 400 MHz (ps) | | 383 / 316 | 418 / 355 | 355 / 298 | `cycles` |

The loop run starts from the locked band and fine code at 6.4 GHz (400 MHz reference) and wakes
from standby on a reference edge, in the wake gear. The bench aims at a 40 ps phase error from
the restart delay of a short run before it, and the first edge of the settling run came 30.4 ps
late, so the restart delay moved by about 10 ps between the two runs.
`doc/lock_transient.png` shows its phase error and fine code, and `doc/dco_bands.png` the band
ranges from the ss_hot run of the `dco` bench. The restart delay is large because the divider
retimes its release by two ck periods. It is listed in `signoff/pending`.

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

`make lock` takes about half an hour of one core. `make check` runs every bench at tt,
ss_hot and ff_cold, and is estimated at about an hour on eight cores.
