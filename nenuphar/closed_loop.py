"""Closed-loop deck for the loop and cycles benches"""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cosim, dco, kit, measure_tdc, phase, restart, spice, tdc

ROOT = Path(__file__).resolve().parent.parent

INVERTER = "INVx1_ASAP7_75t_R"
REFERENCE_DRIVER = ("INVx2_ASAP7_75t_R", "INVx3_ASAP7_75t_R")
FLOP = "DFFHQNx1_ASAP7_75t_R"
AND_GATE = "AND2x2_ASAP7_75t_R"
KIT_CELLS = [INVERTER, *REFERENCE_DRIVER, FLOP, AND_GATE]
EDGE = 20e-12
# The reference is high at time zero and falls here, which releases rst. The wake edge
# follows half a period later.
RELEASE = 0.1e-9
POWER_ON = 20e-12
FINE_BITS = 10
# DAC nodes that the DAC-alone run gives: reference, held bias gate, bits' gate. The
# closed-loop decks start from the first two, and from the bits' gate too in a second try.
BIAS_NODES = ("vref", "vbp", "vbf")
HELD_NODES = ("vref", "vbp")
TAPS = 16
DIVISION = 16
# blocks of pll_analog, each on its own supply in the power bench's decks
ANALOG_CELLS = ("dco_dac", "dco_ring", "div16", "tdc", "clkbuf")
SPLIT_CORE = "pll_analog_split"
FEED_SOURCE = "vfeed"

# The fine-code register fields are in 1/64 LSB (kp) and 1/4096 LSB (ki) per half step.
KP_UNIT = 1 / 64
KI_UNIT = 1 / 4096

# reference of the loop bench's runs, as CI runs it unless told otherwise
REFERENCE_VARIABLE = "LOOP_REFERENCE_MHZ"
DEFAULT_REFERENCE_MHZ = 400.0
REFERENCE_RANGE_MHZ = (300.0, 400.0)


@dataclass
class Setup:
    """One closed-loop run: what stands for each block, and the stimulus."""

    mode: str                   # transistors, or behavioural (oscillator and divider)
    f_ref: float
    band: int
    fine: int
    vring: float
    cycles: int                 # reference cycles simulated after the wake edge
    phase_step: object = 0.0    # seconds that every edge after the wake edge moves, or (edge, seconds) pairs
    kp: int = 67
    ki: int = 61
    gear: int = 0
    lock_count: int = 16
    max_step: float = 2e-12
    fband: tuple = (0.0, 0.0)   # behavioural oscillator: band ends at fine 0 and 1023
    start_phase: float = 0.25   # behavioural oscillator: cycles from en to the first rising ck edge
    delay_cycles: float = 0.2   # behavioural divider: ck edge 16 to fb, in ck cycles
    integrator: int = None      # preset integrator in 1/64 LSB, fine * 64 when not given
    extra_save: list = field(default_factory=list)
    klu: bool = False           # KLU in place of the default sparse solver
    supplies: bool = False      # every analog block on a supply source of its own
    awake: bool = True          # False holds the standby request, so the ring never starts


@dataclass
class Stop:
    """Ends a settling run at the cycle that rule(fine codes, lock flags) gives, checked from cycle first on.

    Cycles count the feedback edges after wake from 0. The run is paused after each cycle's
    reference edge from first on, and setup.cycles bounds it.
    """

    first: int
    rule: object


def reference(given=None):
    """Reference frequency (Hz) from a value in MHz, else from $LOOP_REFERENCE_MHZ, else 400 MHz.

    A value that is not a number, or lies outside the specification's 300 to 400 MHz, fails.
    """
    text = given if given is not None else os.environ.get(REFERENCE_VARIABLE, "")
    if isinstance(text, str) and not text.strip():
        text = DEFAULT_REFERENCE_MHZ
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"reference {text!r} is not a frequency in MHz") from None
    low, high = REFERENCE_RANGE_MHZ
    if not low <= value <= high:
        raise ValueError(f"reference {value:g} MHz is outside {low:g} to {high:g} MHz")
    return value * 1e6


def gains(alpha, step, kdco, f_dco, f_ref):
    """Register fields kp and ki for a proportional gain alpha and beta = alpha^2/4.

    One LSB of fine code moves the feedback edge by kdco / f_dco of a reference period
    each cycle. A half step of the TDC is step / 2.
    """
    moved = kdco / f_dco / f_ref
    per_lsb = moved / (step / 2)
    kp = alpha / per_lsb
    ki = alpha ** 2 / 4 / per_lsb
    fields = (round(kp / KP_UNIT), round(ki / KI_UNIT))
    if not (0 < fields[0] < 256 and 0 < fields[1] < 256):
        raise ValueError(f"gains kp {kp:.3g} and ki {ki:.3g} LSB per half step do not fit their fields")
    return fields


def tdc_step(values, folder):
    """Mean TDC step at this corner, from one tap-delay transient."""
    bench = tdc.Bench(dict(values, dir=str(spice.prepare(folder))))
    times, _, _ = bench.taps()
    return measure_tdc.step_and_span(times)[0]


def dac_bias(values, folder, setup):
    """The DAC's reference, held mirror-gate and bit-gate voltages in standby, from a run of
    dco_dac alone: {node: V} over BIAS_NODES.

    The DAC runs with en high until its mirror gates settle on the reference, then en falls
    and the gates are held with the kick of the standby entry. An operating point taken in
    standby would leave them floating at another level and starve the ring at wake, so the
    closed-loop decks start from these voltages. The bits' gate is not held, but without
    its voltage the operating point of some ff_cold decks fails with NaN at every node.
    """
    deck = dac_alone_deck(values, folder, setup)
    found = spice.run(deck, Path(deck).parent, expect=[f"dac_{node}" for node in BIAS_NODES], quiet=True)
    return {node: found[f"dac_{node}"] for node in BIAS_NODES}


def dac_alone_deck(values, folder, setup, en_source=None, control=None, name="dac_bias", extra=()):
    """Deck of dco_dac alone into vring held at setup.vring, at fine code setup.fine.

    en_source is the source behind en's kit inverter, so its level is en's inverse, and
    control the lines of the .control block. Both default to dac_bias's standby entry.
    extra holds further element lines of the deck.
    """
    folder = spice.prepare(folder)
    vdd = values["vdd"]
    if en_source is None:
        en_source = f"pwl(0 0 100p 0 {100e-12 + EDGE:.4e} {vdd:g})"
    if control is None:
        control = ["tran 1p 400p 0 2p",
                   *[f"let dac_{node} = v(xdac.{node})[length(time) - 1]" for node in BIAS_NODES],
                   f"print {' '.join(f'dac_{node}' for node in BIAS_NODES)}"]
    kit.cells([INVERTER], folder / "kit.sp")
    lines = [
        f".include {values['header']}",
        f".include {values['netlist']}",
        f".include {folder / 'kit.sp'}",
        "vsupply vdd 0 {vdd}",
        f"vring vring 0 {setup.vring:.4f}",
        *dco.driver_lines("en", en_source),
    ]
    for bit in range(FINE_BITS):
        lines += dco.driver_lines(f"fine{bit}", f"dc {0.0 if (setup.fine >> bit) & 1 else vdd:g}")
    fine = " ".join(f"fine{bit}" for bit in range(FINE_BITS))
    lines += [
        *extra,
        f"Xdac vdd 0 en {fine} vring dco_dac",
        ".options method=trap rshunt=1e10",
        ".control",
        *control,
        ".endc",
    ]
    title = "* DAC bias held in standby" if name == "dac_bias" else f"* DAC alone, {name}"
    return spice.write_deck(folder / f"{name}.sp", title, lines)


def supply_node(cell):
    return f"vdd_{cell}"


def supply_source(cell):
    return f"vsupply_{cell}"


def supply_currents():
    """Probes of the split core's deck: each block's supply, the kit drivers' vdd and the ring's feed."""
    return [f"i({supply_source(cell)})" for cell in ANALOG_CELLS] + ["i(vsupply)", f"i(v.xpll.{FEED_SOURCE})"]


def split_supplies(text, name=SPLIT_CORE):
    """pll_analog's netlist with each block's vdd on a port of its own (supply_node), in place of vdd.

    The DAC reaches vring through a 0 V source (FEED_SOURCE), whose current is the ring stages'
    share of the DAC's supply. A line that is not a block instance and names vdd fails, and so
    does a block that is missing or placed twice.
    """
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    lines, placed, inside = [], [], False
    for line in joined:
        words = line.split("$")[0].split()
        lowered = [word.lower() for word in words]
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        if lowered[0] == ".subckt" and lowered[1] == "pll_analog":
            if lowered.count("vdd") != 1:
                raise ValueError("pll_analog's ports do not name vdd once")
            ports = [word for port in words[2:] for word in
                     ([supply_node(cell) for cell in ANALOG_CELLS] if port.lower() == "vdd" else [port])]
            lines.append(" ".join([".subckt", name, *ports]))
            inside = True
            continue
        if lowered[0] == ".ends" and inside:
            lines += [f"{FEED_SOURCE} vring_feed vring 0", f".ends {name}"]
            inside = False
            continue
        cell = lowered[spice.cell_position(words)] if lowered[0].startswith("x") and len(words) > 2 else None
        if cell in ANALOG_CELLS:
            nodes = lowered[1:spice.cell_position(words)]
            if nodes.count("vdd") != 1 or (cell == "dco_dac" and nodes.count("vring") != 1):
                raise ValueError(f"{words[0]}: not one vdd pin{' and one vring pin' if cell == 'dco_dac' else ''}")
            renamed = {"vdd": supply_node(cell), **({"vring": "vring_feed"} if cell == "dco_dac" else {})}
            lines.append(" ".join(renamed.get(word.lower(), word) if 0 < index < spice.cell_position(words) else word
                                  for index, word in enumerate(words)))
            placed.append(cell)
            continue
        if "vdd" in lowered:
            raise ValueError(f"{words[0]} names vdd, which has no block to go with")
        lines.append(line)
    if inside or sorted(placed) != sorted(ANALOG_CELLS):
        raise ValueError(f"pll_analog places {placed}, not each of {', '.join(ANALOG_CELLS)} once")
    return "\n".join(lines) + "\n"


def write_split_core(folder):
    """Write split_supplies of analog/pll_analog.sp into the run folder."""
    source = ROOT / "analog" / "pll_analog.sp"
    path = Path(folder) / f"{SPLIT_CORE}.sp"
    path.write_text(f"* {SPLIT_CORE}: written by nenuphar/closed_loop.py from analog/pll_analog.sp\n"
                    + split_supplies(source.read_text()))
    return path


def bias_presets(dac, bias, nodes=HELD_NODES):
    """The .ic terms that start instance dac's bias nodes from dac_bias's voltages."""
    return " ".join(f"v({dac}.{node})={bias[node]:.4f}" for node in nodes)


def wake_time(setup):
    """Source time of the wake edge, half a period after the release edge."""
    return RELEASE + 0.5 / setup.f_ref


def offsets(phase_step, cycles):
    """Move of each running reference edge (1 to cycles), from a step or from (edge, move) pairs.

    A pair moves its edge and every later one until the next pair. A single number moves
    every edge after the wake edge.
    """
    pairs = [(1, phase_step)] if isinstance(phase_step, (int, float)) else sorted(phase_step)
    if not pairs or any(edge < 1 for edge, _ in pairs):
        raise ValueError("a phase step starts at reference edge 1 or later")
    moved = np.zeros(cycles)
    for edge, move in pairs:
        moved[edge - 1:] = move
    return moved


def reference_edges(setup):
    """Rising-edge times of the reference source: the wake edge, then the running edges with their moves."""
    period = 1 / setup.f_ref
    wake = wake_time(setup)
    running = wake + period * np.arange(1, setup.cycles + 1) + offsets(setup.phase_step, setup.cycles)
    return np.concatenate([[wake], running])


def reference_source(setup, vdd):
    """PWL points of the reference source, which two kit inverters buffer.

    It is high at time zero, falls at the release edge and rises at the wake edge. Each
    later falling edge comes half a period before its rising edge.
    """
    period = 1 / setup.f_ref
    edges = reference_edges(setup)
    points = [(0.0, vdd), (RELEASE - EDGE / 2, vdd), (RELEASE + EDGE / 2, 0.0)]
    for index, rise in enumerate(edges):
        if index > 0:
            fall = rise - period / 2
            points += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vref ref_src 0 pwl({text})"


def stop_time(setup):
    """End of the run: room for the last feedback edge's residual and a step either way.

    The end is put half a picosecond off the digital side's 1 ps grid. Two runs that ended
    on a whole 10 ps stopped there on a vanishing time step, and the same deck ran through
    to an end 13 ps later.
    """
    stop = reference_edges(setup)[-1] + 0.3 / setup.f_ref
    return (math.floor(stop / 1e-12) + 0.5) * 1e-12


def wake_lines(vdd, awake=True):
    """Standby control: rst from a flop on the inverted reference, en from a flop on the reference.

    The awake request is already high at time zero. The rst flop takes it at the release
    edge, a falling reference edge while the ring is still stopped, and the en flop takes
    rst's fall at the next rising edge, the wake edge. Both flops start in standby (rst
    high, en low) through .ic on their latch nodes, because an operating point can leave a
    flop in either state. A request that rose after time zero stopped the ff_cold deck on a
    vanishing time step at the rst flop's master with a 2 ps step. The logic's reset also
    passes a kit AND gate with a power-on signal that is low for the first 20 ps, so the
    logic always sees rst rise.
    """
    high, low = f"{vdd:g}", "0"
    return [
        "* standby and wake",
        *dco.driver_lines("awake", "dc 0" if awake else f"dc {vdd:g}"),
        f"Xref_n ref vdd 0 ref_n {INVERTER}",
        f"Xrst_flop ref_n awake rst vdd 0 {FLOP}",
        f"Xen_flop ref rst en vdd 0 {FLOP}",
        f".ic v(xrst_flop.sh)={low} v(xrst_flop.ss)={high} v(xrst_flop.mh)={low} v(xrst_flop.ms)={high}",
        f".ic v(xen_flop.sh)={high} v(xen_flop.ss)={low} v(xen_flop.mh)={low} v(xen_flop.ms)={high}",
        "Cref_n ref_n 0 {cwire}",
        "Crst rst 0 {cwire}",
        "Cen en 0 {cwire}",
        *dco.driver_lines("por_done", f"pwl(0 {vdd:g} {POWER_ON:.4e} {vdd:g} {POWER_ON + EDGE:.4e} 0)"),
        f"Xlogic_rst rst por_done vdd 0 logic_rst {AND_GATE}",
    ]


def deck(setup, values, folder, paused=False, presets=HELD_NODES):
    """Write the closed-loop deck and build the logic for it.

    Returns the deck's path, its end time, the ck node and the commands that write its
    results. A paused deck leaves the analysis and those commands to the pipe-mode run.
    """
    folder = spice.prepare(folder)
    vdd = values["vdd"]
    kit.cells(KIT_CELLS, folder / "kit.sp")
    program = cosim.build(folder / "logic", {
        "kp": setup.kp,
        "ki": setup.ki,
        "gear": setup.gear,
        "lock_count": setup.lock_count,
        "preset_fine": setup.fine,
        "preset_integrator": setup.fine * 64 if setup.integrator is None else setup.integrator,
        "trace": 1,
    })

    lines = [
        f".include {values['header']}",
        f".include {values['netlist']}",
        f".include {folder / 'kit.sp'}",
    ]
    if setup.mode == "transistors" and setup.supplies:
        lines.append(f".include {write_split_core(folder)}")
        lines += [f"{supply_source(cell)} {supply_node(cell)} 0 {{vdd}}" for cell in ANALOG_CELLS]
    elif setup.mode == "transistors":
        lines.append(f".include {ROOT / 'analog' / 'pll_analog.sp'}")
    elif setup.mode == "behavioural":
        lines += [f".include {ROOT / 'bench' / 'behavioural' / name}"
                  for name in ("dco_behavioural.sp", "div16_behavioural.sp")]
    else:
        raise ValueError(f"unknown closed-loop mode {setup.mode!r}")
    lines += ["vsupply vdd 0 {vdd}", ".options method=trap minbreak=1e-15 rshunt=1e10" + (" klu" if setup.klu else "")]

    # reference through a real driver
    lines += [
        "* reference",
        reference_source(setup, vdd),
        "Rref ref_src ref_in {1k*rscale}",
        f"Xref1 ref_in vdd 0 ref_b {REFERENCE_DRIVER[0]}",
        f"Xref2 ref_b vdd 0 ref {REFERENCE_DRIVER[1]}",
    ]

    lines += wake_lines(vdd, setup.awake)

    # band code through kit inverters
    lines.append("* band")
    for bit in range(6):
        lines += dco.driver_lines(f"band{bit}", f"dc {0.0 if (setup.band >> bit) & 1 else vdd:g}")

    # analog core
    fine = " ".join(f"fine{bit}" for bit in range(FINE_BITS))
    band = " ".join(f"band{bit}" for bit in range(6))
    taps = " ".join(f"q{bit}" for bit in range(TAPS))
    lines.append("* analog core")
    if setup.mode == "transistors":
        core, supplies = (SPLIT_CORE, " ".join(map(supply_node, ANALOG_CELLS))) if setup.supplies else ("pll_analog", "vdd")
        lines += [f"Xpll {supplies} 0 ref en rst {band} {fine} {taps} fb out {core}", "Clink out 0 {20f*cscale}"]
        ring_node, ck_node = "xpll.vring", "xpll.ck"
    else:
        low, high = setup.fband
        lines += [
            f"Xosc vdd 0 en {band} {fine} ck phase dco_behavioural fband_low={low:.6e} fband_high={high:.6e} "
            f"start_phase={setup.start_phase:.4f}",
            f"Xdiv vdd 0 phase rst fb div16_behavioural delay_cycles={setup.delay_cycles:.5f}",
            f"Xtdc vdd 0 ref fb en {taps} tdc",
            "Cck ck 0 {cwire}",
            # The fine pins carry their wire load, as every local net does. Without it the
            # fitted ff_cold settling deck stopped on a vanishing time step at a fine-code
            # change, with trap and with gear.
            *[f"Cfine{bit} fine{bit} 0 {{cwire}}" for bit in range(FINE_BITS)],
        ]
        ring_node, ck_node = None, "ck"

    # logic
    # The first node of a vector is its most significant bit.
    inputs = " ".join(["fb", "logic_rst", *[f"q{bit}" for bit in reversed(range(TAPS))]])
    digital_in = " ".join(["fb_d", "rst_d", *[f"q{bit}_d" for bit in reversed(range(TAPS))]])
    outputs = ["locked", *[f"fine{bit}" for bit in reversed(range(FINE_BITS))]]
    lines += [
        "* logic",
        ".model logic_in adc_bridge (in_low={0.43*vdd} in_high={0.57*vdd} rise_delay=1p fall_delay=1p)",
        f"Alogic_in [{inputs}] [{digital_in}] logic_in",
        cosim.model_card("logic_core", program, "1p"),
        f"Alogic [{digital_in}] [{' '.join(name + '_n_d' for name in outputs)}] logic_core",
        ".model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)",
        f"Alogic_out [{' '.join(name + '_n_d' for name in outputs)}] [{' '.join(name + '_n' for name in outputs)}] logic_out",
    ]
    for name in outputs:
        lines.append(f"Xlogic_{name} {name}_n vdd 0 {name} {INVERTER}")

    if ring_node:
        bias = dac_bias(values, folder / "bias", setup)
        dac = ring_node.replace("vring", "xdac")
        lines.append(f".ic v({ring_node})={setup.vring:.4f} {bias_presets(dac, bias, presets)}")

    saved = ["ref", "fb", ck_node, "en", "rst", "locked", *setup.extra_save]
    probes = [f"v({node})" for node in saved] + (supply_currents() if setup.supplies else [])
    stop = stop_time(setup)
    results = [
        f"wrdata loop.dat {' '.join(probes)}",
        "let end_time = time[length(time) - 1]",
        "print end_time",
    ]
    lines += [
        f".save {' '.join(probes)}",
        f".tran 1p {stop:.6e} 0 {setup.max_step:.3g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        # The transient operating point, ngspice's last resort after gmin and source stepping,
        # takes 1 ps steps over 2 ns. Its default 100 ns steps collapsed on some decks at
        # ff_cold, which then needed three more failed tries. The ring is stopped in standby
        # here, so that run ends at a true operating point. The supplies must not ramp in it,
        # because with a ramp it returned every node at 0 V.
        "optran 1 1 1 1p 2n 0",
        *([] if paused else ["run", *results]),
        ".endc",
    ]
    title = f"* nenuphar-clock closed loop, {setup.mode}, {values['corner']}, {setup.f_ref / 1e6:.0f} MHz"
    return spice.write_deck(folder / "loop.sp", title, lines), stop, ck_node, results


def read_waves(path, names):
    """Columns of a wrdata file with a single time scale."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationFailed(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise spice.SimulationFailed(f"{path} is garbled")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if f"v({name})" not in columns]
    if missing:
        raise spice.SimulationFailed(f"{path} has no column for {', '.join(missing)}")
    return columns["time"], {name: columns[f"v({name})"] for name in names}


def trace(log_text):
    """The logic's per-cycle trace: time, fine code, locked flag and decoded sample."""
    rows = []
    for line in log_text.splitlines():
        if line.startswith("cosim "):
            words = line.replace(":", "").split()
            record = {"time": float(words[1]) * 1e-12}
            # Unknown values print as x before the first reset
            for key, value in zip(words[3::2], words[4::2]):
                record[key] = int(value) if value.lstrip("-").isdigit() else None
            rows.append(record)
    if not rows:
        raise spice.SimulationFailed("the logic printed no trace")
    return rows


def _log(text):
    sys.stderr.write(f"{text}\n")
    sys.stderr.flush()


def pause_times(setup, first):
    """Pause times for cycles first to the last but one, 0.3 period after each cycle's reference edge."""
    edges = reference_edges(setup)
    return [float(edges[cycle + 1] + 0.3 / setup.f_ref) for cycle in range(first, setup.cycles - 1)]


def rows_after(text, wake):
    """Trace rows of the logic after the wake edge, from ngspice's output."""
    return [row for row in trace(text) if row["time"] > wake]


def run(setup, values, folder, stop=None):
    """Run one closed-loop deck; returns time, waves, edges and the logic trace after the wake edge.

    The wake sequence is checked on the way: rst must fall once, after the release edge
    and before the wake edge, and en must rise once, after the wake edge. With a Stop the
    run ends at the first cycle that its rule gives, which is returned as "stopped" (None
    when the run went to its end).
    """
    path, end, ck_node, results = deck(setup, values, folder, paused=stop is not None)
    wake = wake_time(setup)
    ended = {}
    if stop is None:
        # Some ff_cold decks of the mended DAC fail their operating point with NaN at every
        # node unless the bits' gate starts from the DAC-alone run too, while others then
        # collapse their step, so the preset is the second try.
        try:
            found, cpu = spice.run_timed(path, folder, end_time=end)
        except spice.SimulationFailed as first:
            _log(f"  {Path(folder).name}: {first}; again with the bits' gate preset")
            path, end, ck_node, results = deck(setup, values, folder, presets=BIAS_NODES)
            found, cpu = spice.run_timed(path, folder, end_time=end)
    else:
        # end the run at the rule's cycle
        def done(text):
            rows = rows_after(text, wake)
            cycle = stop.rule([row.get("fine") for row in rows], [row.get("locked") for row in rows])
            ended.update(cycle=cycle)
            state = "rule not met" if cycle is None else f"rule met at cycle {cycle + 1}"
            _log(f"  {Path(folder).name}: {len(rows)} cycles, fine {rows[-1].get('fine') if rows else None}, "
                 f"locked {rows[-1].get('locked') if rows else None}, {state}")
            return cycle is not None

        pause = spice.Pause(pause_times(setup, stop.first), done, results)
        found, cpu = spice.run_timed(path, folder, end_time=end, pause=pause)
    simulated = found["end_time"]
    _log(f"  {Path(folder).name}: {simulated * 1e9:.2f} ns simulated, {cpu / 60:.2f} CPU-minutes, "
         f"{cpu / 60 / (simulated * 1e9):.3f} CPU-minutes a ns")
    saved = ["ref", "fb", ck_node, "en", "rst", "locked"]
    time, waves = read_waves(Path(folder) / "loop.dat", saved)
    vdd = values["vdd"]

    # check the wake sequence
    released = phase.crossings(time, waves["rst"], vdd / 2, rising=False)
    enabled = phase.crossings(time, waves["en"], vdd / 2)
    if released.size != 1 or not RELEASE < released[0] < wake:
        raise spice.SimulationFailed(f"rst fell at {released} s, not once between the release and wake edges")
    if enabled.size != 1 or not wake < enabled[0] < wake + 0.25 / setup.f_ref:
        raise spice.SimulationFailed(f"en rose at {enabled} s, not once just after the wake edge")

    after = lambda edges: edges[edges > wake]  # noqa: E731
    return {
        "time": time,
        "waves": waves,
        "wake": wake,
        "release": float(released[0]),
        "enable": float(enabled[0]),
        "ref_edges": after(phase.crossings(time, waves["ref"], vdd / 2)),
        "fb_edges": after(phase.crossings(time, waves["fb"], vdd / 2)),
        "ck_edges": after(phase.crossings(time, waves[ck_node], vdd / 2)),
        "trace": rows_after((Path(folder) / "loop.log").read_text(), wake),
        "stop": end,
        "stopped": ended.get("cycle"),
        "cpu_s": cpu,
        "simulated_s": simulated,
    }


def cycle_records(result, setup):
    """One record a feedback edge after wake: edge time, phase error, and the logic's codes after that edge.

    Each edge is paired with the trace line that the logic printed at it, which must lie
    within a quarter period.
    """
    period = 1 / setup.f_ref
    edges = result["fb_edges"]
    errors = restart.cycle_errors(result["ref_edges"], edges, period, result["wake"])
    rows = result["trace"]
    stamps = np.array([row["time"] for row in rows])
    records = []
    for edge, error in zip(edges, errors):
        if stamps.size == 0:
            raise spice.SimulationFailed("the logic printed no trace after wake")
        nearest = int(np.argmin(np.abs(stamps - edge)))
        if abs(stamps[nearest] - edge) > period / 4:
            raise spice.SimulationFailed(f"no trace line at the feedback edge at {edge:.4e} s")
        row = rows[nearest]
        records.append({"time": float(edge), "error": float(error), "fine": row.get("fine"),
                        "locked": row.get("locked"), "sample": row.get("sample")})
    return records


def settling_run(setup, values, folder, stop=None):
    """Wake the loop from its presets with the setup's phase step and return one record a cycle.

    The same records come from the transistor, fitted or model runs, so they can be
    compared cycle by cycle. A run ended by a Stop keeps the cycles up to the one its rule
    gave, and the records must give the rule that same cycle.
    """
    result = run(setup, values, folder, stop)
    records = cycle_records(result, setup)
    cycle = result["stopped"]
    if cycle is not None:
        if len(records) < cycle + 1:
            raise spice.SimulationFailed(f"the run stopped at cycle {cycle + 1} with {len(records)} feedback edges")
        records = records[:cycle + 1]
        again = stop.rule([record["fine"] for record in records], [record["locked"] for record in records])
        if again != cycle:
            raise spice.SimulationFailed(f"the logic's trace ended the run at cycle {cycle + 1}, its records at {again}")
    return records, result
