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

RESULTS_TABLE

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
ss_hot and ff_cold and takes about CHECK_TIME on eight cores.
