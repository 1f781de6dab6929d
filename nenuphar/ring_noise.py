"""Ring phase noise from charge kicks and .noise at bias points"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import isf, measure_dco, phase, spice

KICK_NODE = "n2"
KICK_CHARGE = 1e-15
KICK_RAMP = 0.5e-12
KICK_FLAT = 1.5e-12
KICKS = 20
# A settle of 3 periods leaves about 0.01 ps of the amplitude's recovery in the delay, 2 periods about 0.04 ps
KICK_SETTLE = 3
KICK_WINDOW = 3
START_SETTLE = 1.5e-9
STEPS_PER_PERIOD = 200
BIAS_POINTS = 16
NOISE_POINTS_PER_DECADE = 10
NOISE_BAND = (1e4, 1e10)
# Taken as the white floor: above the flicker corner of every device here, below the
# frequencies where the devices' own internal nodes roll the noise off.
WHITE_FROM = 1e9
BOLTZMANN = 1.380649e-23


def log(text):
    print(text, file=sys.stderr, flush=True)


def run_timed(deck, folder):
    """spice.run for one deck, with the CPU minutes of its own ngspice process.

    The benches run several decks on threads at once, so the process's total of finished
    children can't be split between them.
    """
    folder = spice.prepare(folder)
    deck = Path(deck)
    log_path = folder / (deck.stem + ".log")
    with open(log_path, "w") as handle:
        child = subprocess.Popen(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdout=handle,
                                 stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text()
    problems = [line for line in text.splitlines() if spice._bad(line)]
    if child.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {child.returncode}"
        raise spice.SimulationFailed(f"{deck.name}: {detail.strip()} (log {log_path})")
    return (usage.ru_utime + usage.ru_stime) / 60


def subcircuit_devices(netlist, name, kinds="nN"):
    """Device or instance lines (split into words) of one subcircuit of the netlist."""
    devices, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in kinds and len(words) >= 5:
            devices.append(words)
    if not devices:
        raise spice.SimulationFailed(f"the netlist has no devices in {name}")
    return devices


def stage_lines(netlist, node=KICK_NODE):
    """The ring devices that drive one stage node, as a subcircuit ring_stage vdd vss vring in out.

    Copied from the netlist, so a resized stage is followed. A stage that depends on any
    other net (the NAND's foot) is refused.
    """
    body, gates = [], set()
    for words in subcircuit_devices(netlist, "dco_ring"):
        if words[1] != node:
            continue
        gates.add(words[2])
        body.append(words)
    if len(body) != 2 or len(gates) != 1:
        raise spice.SimulationFailed(f"dco_ring node {node} is not driven by one inverter")
    gate = gates.pop()
    allowed = {node, gate, "vring", "vdd", "vss"}
    lines = [".subckt ring_stage vdd vss vring in out"]
    for words in body:
        nets = words[1:5]
        if not set(nets) <= allowed:
            raise spice.SimulationFailed(f"dco_ring device {words[0]} reaches nets outside the stage: {nets}")
        renamed = [{node: "out", gate: "in"}.get(net, net) for net in nets]
        lines.append(" ".join([words[0], *renamed, *words[5:]]))
    lines.append(".ends ring_stage")
    return lines, gate


def kick_source(kicks, charge=KICK_CHARGE):
    """PWL current of trapezoid pulses into the kicked node, charge each."""
    height = charge / (KICK_FLAT + KICK_RAMP)
    points = ["0 0"]
    for start in kicks:
        corners = (start, start + KICK_RAMP, start + KICK_RAMP + KICK_FLAT, start + 2 * KICK_RAMP + KICK_FLAT)
        points += [f"{corners[0]:.6e} 0", f"{corners[1]:.6e} {height:.6e}", f"{corners[2]:.6e} {height:.6e}",
                   f"{corners[3]:.6e} 0"]
    return f"Ikick 0 xring.{KICK_NODE} pwl({' '.join(points)})"


def kick_run(values, folder, name, band, fine, vring, frequency, kicks=KICKS, charge=KICK_CHARGE):
    """One transient of the ring at a code with `kicks` charge kicks into one stage node.

    Returns the waveform columns, the kick times and the run's CPU minutes.
    """
    folder = spice.prepare(folder)
    vdd = values["vdd"]
    period = 1 / frequency
    first = START_SETTLE + KICK_WINDOW * period
    times = isf.kick_times(first, period, kicks, KICK_SETTLE + KICK_WINDOW)
    stop = math.ceil((times[-1] + (KICK_SETTLE + KICK_WINDOW + 1.5) * period) / 10e-12) * 10e-12
    max_step = period / STEPS_PER_PERIOD
    log(f"  {name}: band {band}, fine {fine}, {kicks} kicks of {charge * 1e15:.2f} fC, {stop * 1e9:.2f} ns "
        f"at {max_step * 1e12:.2f} ps")

    # Drive the code pins straight from sources and leave out ck's loads: the codes are
    # static here and the kicks are read on the ring's own nodes, and each device left
    # out saves time at every point.
    parts = [f".include {values['header']}", f".include {values['netlist']}", "vsupply vdd 0 {vdd}",
             ".options method=trap", ".options rshunt=1e10 noopiter"]
    for bit in range(6):
        parts.append(f"vband{bit} band{bit} 0 dc {vdd if (band >> bit) & 1 else 0:g}")
    for bit in range(10):
        parts.append(f"vfine{bit} fine{bit} 0 dc {vdd if (fine >> bit) & 1 else 0:g}")
    band_pins = " ".join(f"band{bit}" for bit in range(6))
    fine_pins = " ".join(f"fine{bit}" for bit in range(10))
    parts += [
        f"ven_dac en_dac 0 dc {vdd:g}",
        f"ven en 0 pwl(0 0 5p 0 10p {vdd:g})",
        f"Xdac vdd 0 en_dac {fine_pins} vring dco_dac",
        "* ring supply current sensed between the DAC and the ring",
        "Vring_sense vring vring_ring 0",
        f"Xring vdd 0 vring_ring en {band_pins} ck dco_ring",
        "Cvring vring 0 {cwire}",
        "Cck ck 0 {cwire}",
        kick_source(times, charge),
        f".ic v(vring)={vring:.4f}",
        f".nodeset v(xring.n1)={vring:.4f} v(xring.n2)=0 v(xring.n3)={vring:.4f} v(xring.ckb)={vdd:g} v(ck)=0",
        f".nodeset v(xdac.vref)={0.57 * vdd:.3f} v(xdac.vbp)={0.6 * vdd:.3f} v(xdac.sum)={vring:.4f}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran 0.1p {stop:.6e} 0 {max_step:.3g}",
        f"wrdata {name}.dat v(xring.n1) v(xring.{KICK_NODE}) v(xring.n3) v(vring) i(vring_sense)",
        "quit",
        ".endc",
    ]
    deck = spice.write_deck(folder / f"{name}.sp", f"* ring charge kicks {name}", parts)
    log(f"  ngspice {deck.name}")
    cpu = run_timed(deck, folder)
    data = measure_dco.read_columns(folder / f"{name}.dat", 6)
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    data = {key: column[keep] for key, column in data.items()}
    if data["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationFailed(f"{name}: stopped at {data['time'][-1]:g} s before {stop:g} s")
    return data, times, cpu


def sensitivity_from_run(data, kicks, charge=KICK_CHARGE):
    """Kick phases, phase shift per charge (rad/C), period and node charge a cycle.

    The node's charge a cycle is the ring's mean supply charge a period over its three
    nodes, taken before the first kick. It holds the crowbar share too, so it is an upper
    bound of q_max.
    """
    time = data["time"]
    quiet = time < kicks[0]
    vring = float(np.mean(data["v(vring)"][quiet & (time > kicks[0] / 2)]))
    edges = phase.crossings(time, data["v(xring.n3)"], vring / 2)
    node_edges = phase.crossings(time, data[f"v(xring.{KICK_NODE})"], vring / 2)
    delays = isf.lasting_delays(edges, kicks, KICK_SETTLE, KICK_WINDOW)
    phases = isf.kick_phases(node_edges, kicks)
    before = edges[(edges > kicks[0] / 2) & (edges < kicks[0])]
    if before.size < 4:
        raise phase.BadWaveform("too few edges before the first kick")
    period = float((before[-1] - before[0]) / (before.size - 1))
    span = (time >= before[0]) & (time <= before[-1])
    current = data["i(vring_sense)"][span]
    supply = abs(float(np.trapezoid(current, time[span]))) / (before[-1] - before[0]) * period
    values = isf.sensitivity(delays, period, charge)
    return dict(phases=phases, sensitivity=values, delays=delays, period=period, vring=vring,
                q_max=supply / 3, node_edges=node_edges)


def bias_points(data, node_edges, before, gate, points=BIAS_POINTS):
    """Stage voltages (in, out, vring) at `points` times over the last cycle of the kicked node before `before`."""
    time = data["time"]
    rising = node_edges[node_edges < before]
    if rising.size < 2:
        raise phase.BadWaveform("no whole cycle of the kicked node before the first kick")
    start, stop = rising[-2], rising[-1]
    at = start + (stop - start) * np.arange(points) / points
    return dict(phase=np.arange(points) / points,
                gate=np.interp(at, time, data[f"v(xring.{gate})"]),
                node=np.interp(at, time, data[f"v(xring.{KICK_NODE})"]),
                vring=np.interp(at, time, data["v(vring)"]))


def noise_deck(values, folder, name, subcircuit, sources, output_source, noise_input):
    """One .noise run of a current into a held node, sensed through a 0 V source.

    The default sparse solver is used because KLU breaks .noise.
    """
    start, stop = NOISE_BAND
    parts = [f".include {values['header']}", *subcircuit, *sources,
             "vsense out held 0", output_source,
             "hsense sense 0 vsense 1",
             ".options rshunt=1e10 noopiter",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=8",
             f"noise v(sense) {noise_input} dec {NOISE_POINTS_PER_DECADE} {start:g} {stop:g}",
             "setplot noise1",
             f"wrdata {name}.dat onoise_spectrum",
             "quit",
             ".endc"]
    deck = spice.write_deck(Path(folder) / f"{name}.sp", f"* noise current {name}", parts)
    cpu = run_timed(deck, folder)
    table = measure_dco.read_columns(Path(folder) / f"{name}.dat", 2)
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if frequency.size < 2 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise spice.SimulationFailed(f"{name}: no noise spectrum")
    return frequency, density ** 2, cpu


def stage_noise(values, folder, stage, bias):
    """Noise current spectra into the stage node at each bias point: frequency, (points, f) in A^2/Hz, CPU minutes."""
    folder = spice.prepare(folder)
    spectra = []
    frequency = None
    cpu = 0.0
    for index in range(bias["phase"].size):
        sources = ["vdd vdd 0 {vdd}",
                   f"vvring vring 0 dc {bias['vring'][index]:.6f}",
                   f"vin in 0 dc {bias['gate'][index]:.6f} ac 1",
                   "Xstage vdd 0 vring in out ring_stage"]
        frequency, density, used = noise_deck(values, folder, f"stage_{index:02d}", stage, sources,
                                              f"vheld held 0 dc {bias['node'][index]:.6f}", "vin")
        spectra.append(density)
        cpu += used
    return frequency, np.array(spectra), cpu


def dac_noise(values, folder, fine, vring):
    """Noise current spectrum of dco_dac into vring held at a voltage, at a fine code: frequency, A^2/Hz, CPU minutes."""
    folder = spice.prepare(folder)
    vdd = values["vdd"]
    sources = [f".include {values['netlist']}", "vdd vdd 0 {vdd}", f"ven en 0 dc {vdd:g}"]
    for bit in range(10):
        sources.append(f"vfine{bit} fine{bit} 0 dc {vdd if (fine >> bit) & 1 else 0:g}")
    pins = " ".join(f"fine{bit}" for bit in range(10))
    sources.append(f"Xdac vdd 0 en {pins} out dco_dac")
    return noise_deck(values, folder, f"dac_{fine}", [], sources, f"vheld held 0 dc {vring:.6f} ac 1", "vheld")


def split_white(frequency, density, white_from=WHITE_FROM):
    """White floor (mean above white_from) and the rest, of spectra over the last axis."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    high = frequency >= white_from
    if high.sum() < 2:
        raise ValueError(f"fewer than two spectrum points at or above {white_from:g} Hz")
    white = density[..., high].mean(axis=-1)
    return white, np.maximum(density - white[..., None], 0.0)


def stage_phase_noise(isf_phases, values, bias_phases, frequency, density, offsets, nodes=3):
    """One-sided phase noise S_phi (rad^2/Hz) at each offset, from the stage nodes' noise currents.

    values is the phase shift per injected charge (rad/C) at isf_phases, density the noise
    current spectra (A^2/Hz) at bias_phases (rows, over frequency). The white part counts
    the mean of sensitivity squared times the white density over the cycle, the flicker
    part the square of the mean of sensitivity times the flicker amplitude, and each of the
    nodes counts alike.
    """
    bias_phases = np.asarray(bias_phases, dtype=float)
    density = np.asarray(density, dtype=float)
    if density.ndim != 2 or density.shape[0] != bias_phases.size or density.shape[1] != np.size(frequency):
        raise ValueError("give one noise spectrum for each bias point")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise spectra must be finite and not negative")
    at = isf.interpolate(isf_phases, values, bias_phases)
    white, flicker = split_white(frequency, density)
    offsets = np.asarray(offsets, dtype=float)
    flicker_at = np.array([np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(row, 1e-60))))
                           for row in flicker])
    white_part = np.mean(at ** 2 * white)
    flicker_part = np.mean(at[:, None] * np.sqrt(flicker_at), axis=0) ** 2
    return dict(white=nodes * white_part / (2 * np.pi * offsets) ** 2,
                flicker=nodes * flicker_part / (2 * np.pi * offsets) ** 2)


def current_phase_noise(gain, frequency, density, offsets):
    """One-sided S_phi (rad^2/Hz) of a noise current into the DCO's control node, gain in Hz/A."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0) or not math.isfinite(gain):
        raise ValueError("the current noise and the gain must be finite")
    at = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, 1e-60))))
    return gain ** 2 * at / offsets ** 2


def dbc(s_phi):
    """Single-sideband phase noise L (dBc/Hz) of a one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def _fins(words):
    for word in words:
        if word.lower().startswith(("nfin=", "fins=")):
            return float(word.split("=")[1])
    raise spice.SimulationFailed(f"{words[0]} gives no fin count")


def driver_fins(netlist, subcircuit, nets):
    """Mean fins of the devices that drive each net of a subcircuit, in the order given."""
    devices = subcircuit_devices(netlist, subcircuit)
    fins = []
    for net in nets:
        drivers = [_fins(words) for words in devices if words[1] == net]
        if not drivers:
            raise spice.SimulationFailed(f"{subcircuit} has no device driving {net}")
        fins.append(sum(drivers) / len(drivers))
    return fins


def _subcircuit_heads(netlist):
    """Ports and default parameters of every subcircuit: name -> (ports, defaults)."""
    heads = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            heads[words[1].lower()] = (ports, defaults)
    return heads


def _resolved_fins(words, parameters):
    for word in words:
        if word.lower().startswith(("nfin=", "fins=")):
            value = word.split("=", 1)[1].strip("{}'").lower()
            value = parameters.get(value, value)
            try:
                return float(value)
            except ValueError:
                raise spice.SimulationFailed(f"{words[0]} has fins {value!r}, not a number") from None
    raise spice.SimulationFailed(f"{words[0]} gives no fin count")


def stage_fins(netlist, subcircuit, nets):
    """Mean fins of the devices that drive each net of a subcircuit, in the order given.

    A net may be driven by the subcircuit's own devices or from an output port of an
    instance, whose devices' fins are taken with the instance's parameters over the
    subcircuit's defaults.
    """
    heads = _subcircuit_heads(netlist)
    devices = subcircuit_devices(netlist, subcircuit)
    instances = subcircuit_devices(netlist, subcircuit, kinds="xX")
    fins = []
    for net in nets:
        drivers = [_fins(words) for words in devices if words[1] == net]
        for words in instances:
            nodes = [word for word in words[1:] if "=" not in word]
            name = nodes.pop().lower()
            if net not in nodes or name not in heads:
                continue
            ports, defaults = heads[name]
            if len(ports) != len(nodes):
                raise spice.SimulationFailed(f"{words[0]} has {len(nodes)} nodes for {name}'s {len(ports)} ports")
            parameters = {**defaults, **dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)}
            for node, port in zip(nodes, ports):
                if node == net:
                    drivers += [_resolved_fins(inner, parameters) for inner in subcircuit_devices(netlist, name)
                                if inner[1] == port]
        if not drivers:
            raise spice.SimulationFailed(f"{subcircuit} has no device driving {net}")
        fins.append(sum(drivers) / len(drivers))
    return fins


def instance_fins(netlist, subcircuit, instance):
    """The fins parameter of one instance in a subcircuit."""
    for words in subcircuit_devices(netlist, subcircuit, kinds="xX"):
        if words[0].lower() == instance.lower():
            return _fins(words)
    raise spice.SimulationFailed(f"{subcircuit} has no instance {instance}")


def transition_jitter(white_s_phi, offset, carrier, transitions=6):
    """rms jitter of one ring transition (s) from the ring's white phase noise at an offset.

    White S_phi = b/f^2 gives a period jitter variance of b/(2 f0^3), shared by the
    transitions of a period.
    """
    if not (white_s_phi > 0 and offset > 0 and carrier > 0):
        raise ValueError("white phase noise, offset and carrier must be positive")
    return math.sqrt(white_s_phi * offset ** 2 / (2 * carrier ** 3) / transitions)


def path_jitter(transition, ring_fins, stage_fins):
    """rms jitter (s) of a chain of stages, each scaled from a ring transition by its width.

    A stage's noise charge falls with its width, so the ring's per-transition jitter is
    scaled by the root of the ring's fins over the stage's. The stage's shorter delay is
    left out, which makes the figure high.
    """
    if not stage_fins or min(stage_fins) <= 0 or ring_fins <= 0:
        raise ValueError("every stage needs a positive fin count")
    return transition * math.sqrt(sum(ring_fins / fins for fins in stage_fins))


def measure_end(values, folder, target, band, fine, vring, kdco, lsb_current, offsets):
    """Ring and DAC phase noise of the DCO at one code (estimate).

    Returns the ISF figures, the one-sided S_phi of the ring's white and flicker parts and
    of the DAC's bias noise at the offsets, and the CPU minutes of the runs. The DAC's noise
    current into vring moves the frequency by K_DCO per LSB current.
    """
    folder = spice.prepare(folder)
    name = f"kick_{target / 1e9:.1f}ghz".replace(".", "g")
    data, kicks, cpu = kick_run(values, folder, name, band, fine, vring, target)
    found = sensitivity_from_run(data, kicks)
    stage, gate = stage_lines(values["netlist"])
    bias = bias_points(data, found["node_edges"], kicks[0], gate)
    frequency, spectra, used = stage_noise(values, folder / "stage", stage, bias)
    cpu += used
    ring = stage_phase_noise(found["phases"], found["sensitivity"], bias["phase"], frequency, spectra, offsets)
    dac_frequency, dac_density, used = dac_noise(values, folder / "dac", fine, vring)
    cpu += used
    gain = kdco / lsb_current
    dac = current_phase_noise(gain, dac_frequency, dac_density, offsets)
    gamma_dc, gamma_rms = isf.mean_and_rms(found["phases"], found["sensitivity"] * found["q_max"])
    carrier = 1 / found["period"]
    fins = [_fins(words) for words in subcircuit_devices(values["netlist"], "dco_ring") if words[1] == KICK_NODE]
    white_at = float(np.interp(math.log(1e6), np.log(offsets), np.log(ring["white"])))
    return dict(carrier=carrier, target=target, band=band, fine=fine, kicks=kicks.size, gamma_dc=gamma_dc,
                gamma_rms=gamma_rms, q_max=found["q_max"], ring_white=ring["white"], ring_flicker=ring["flicker"],
                dac=dac, gain=gain, cpu=cpu, ring_fins=max(fins),
                transition=transition_jitter(math.exp(white_at), 1e6, carrier), sensitivity=found["sensitivity"],
                phases=found["phases"])
