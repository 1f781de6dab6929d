"""Fine DAC netlist copies with threshold offsets, and the DAC bench's operating points"""

import re
import sys
import threading
from pathlib import Path
from typing import NamedTuple

import numpy

from . import dco, kit, measure_dac, measure_dco, spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "decks"
TOP = "dco_dac"
OPENED = "dco_dac_open"
FINE_BITS = measure_dac.FINE_BITS
FINE_TOP = measure_dac.FINE_TOP
INVERTER = dco.INVERTER
TARGET = 6.4e9

# Mismatch: fixed seeds, shared with the model bench, and 12 mV on a minimum device
# (1 fin at 20 nm), scaled as 1/sqrt(nfin L / 20 nm) on a larger one
SEEDS = tuple(range(20))
SIGMA_VT = 12e-3
MINIMUM_LENGTH = 20e-9

# Tolerances of the second nominal run, which solves code 1023 alone, because at these
# tolerances the sweep fails where the code sources change.
TIGHT = "reltol=1e-5 vntol=1e-8 abstol=1e-13"
CODES = (FINE_TOP, 0, measure_dac.MIDSCALE, measure_dac.MIDSCALE + 1)
# Resolution check: one tenth of a fin added to the top bit's source moves the mid-scale
# step by about 0.1 LSB
PLANTED_FINS = 0.1
RESOLUTION_LSB = 0.05

SLOTS = threading.Semaphore(2)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def progress(text):
    print(text, file=sys.stderr, flush=True)


def simulate(deck, folder, **options):
    """One ngspice run, never more than two at a time over the whole bench."""
    with SLOTS:
        return spice.run(deck, folder, **options)


def spice_number(text):
    """A SPICE number with its scale suffix (40n, 1.5e-16, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


class Device(NamedTuple):
    path: str
    nfin: float
    length: float

    @property
    def sigma(self):
        return SIGMA_VT / (self.nfin * self.length / MINIMUM_LENGTH) ** 0.5


def _parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            found[name.lower()] = value
    return found


class Netlist:
    """The dco_dac hierarchy as signoff gives it, for copies with threshold offsets and opened outputs.

    In the copy, every bit instance and the fixed bias device drive their own pin in place of
    the summing node, so that a 0 V source on each pin measures its current inside one
    operating point. The copy is the same circuit as long as those sources are in place.
    """

    def __init__(self, path):
        self.headers, self.bodies = spice.subcircuits(path)
        if TOP not in self.bodies:
            raise SystemExit(f"no {TOP} subcircuit in {path}")
        self.devices = self._walk(TOP, "", {})
        self.groups = self._groups()

    _child = staticmethod(spice.cell_position)

    def _value(self, text, name, scope):
        match = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
        if match:
            key = match.group(1).lower()
            if key not in scope:
                raise SystemExit(f"{name}: parameter {key} has no value")
            text = scope[key]
        try:
            return spice_number(text)
        except ValueError:
            raise SystemExit(f"{name}: can't read {text!r} as a number") from None

    def _scope(self, child, words):
        defaults = _parameters(self.headers[child])
        defaults.update(_parameters(words[self._child(words) + 1:]))
        return defaults

    def _walk(self, name, prefix, scope):
        """Every transistor under name in netlist order, with its fins and length."""
        found = []
        for words in self.bodies[name]:
            kind = words[0][0].lower()
            if kind == "n":
                path = prefix + words[0].lower()
                given = _parameters(words[5:])
                if "nfin" not in given or "l" not in given:
                    raise SystemExit(f"{path}: a transistor needs nfin and l")
                nfin = self._value(given["nfin"], path, scope)
                length = self._value(given["l"], path, scope)
                if nfin <= 0 or length <= 0:
                    raise SystemExit(f"{path}: nfin {nfin:g} and l {length:g} must be positive")
                found.append(Device(path, nfin, length))
            elif kind == "x":
                child = words[self._child(words)].lower()
                if child not in self.bodies:
                    raise SystemExit(f"{name}: {words[0]} instances {child}, which the netlist lacks")
                found += self._walk(child, prefix + words[0].lower() + ".", self._scope(child, words))
        return found

    def _groups(self):
        """Each opened element of the top and its group: bit<k> for a bit instance, bias for the fixed branch."""
        groups = {}
        for words in self.bodies[TOP]:
            nodes = [word.lower() for word in words[1:self._child(words)]] if words[0][0].lower() == "x" \
                else [word.lower() for word in words[1:5]]
            if "sum" not in nodes:
                continue
            kind, element = words[0][0].lower(), words[0].lower()
            if kind == "c":
                continue
            if kind == "x":
                fine = [int(node[4:]) for node in nodes if re.fullmatch(r"fine\d+", node)]
                if len(fine) != 1:
                    raise SystemExit(f"{TOP}: {words[0]} drives sum but takes {len(fine)} fine pins")
                groups[element] = f"bit{fine[0]}"
            elif kind == "n" and nodes[0] == "sum" and nodes[1] == "vbp":
                groups[element] = "bias"
            elif kind == "n" and "vring" in (nodes[0], nodes[2]):
                continue
            else:
                raise SystemExit(f"{TOP}: {words[0]} on the summing node is neither a bit, the fixed bias "
                                 "nor the output switch")
        named = sorted(set(groups.values()))
        wanted = sorted([f"bit{bit}" for bit in range(FINE_BITS)] + ["bias"])
        if named != wanted:
            raise SystemExit(f"{TOP}: the summing node is driven by {', '.join(named)}, not by ten bits and a bias")
        return groups

    def parameter(self, element, name):
        """Value of a parameter of a top-level instance, given or by default."""
        for words in self.bodies[TOP]:
            if words[0].lower() == element.lower() and words[0][0].lower() == "x":
                scope = self._scope(words[self._child(words)].lower(), words)
                if name.lower() not in scope:
                    raise SystemExit(f"{words[0]} has no parameter {name}")
                return spice_number(scope[name.lower()])
        raise SystemExit(f"{TOP} has no instance {element}")

    def top_bit(self):
        """The one instance that draws the top bit, in which the resolution check plants its change."""
        found = [element for element, group in self.groups.items() if group == f"bit{FINE_BITS - 1}"]
        if len(found) != 1:
            raise SystemExit(f"the top bit is drawn as {len(found)} instances, not one to plant a change in")
        return found[0]

    def offsets(self, seed):
        """One threshold offset a transistor, netlist order: zero for the nominal copy (seed None)."""
        if seed is None:
            return numpy.zeros(len(self.devices))
        sigmas = numpy.array([device.sigma for device in self.devices])
        return numpy.random.default_rng(seed).standard_normal(len(self.devices)) * sigmas

    def write(self, path, offsets, grow=None):
        """Write the opened hierarchy with a delvtrand on every transistor, each instance its own copy.

        grow maps a top-level instance to (parameter, amount) to add to that parameter, the
        planted change of the resolution check. Returns the path.
        """
        if len(offsets) != len(self.devices):
            raise ValueError(f"{len(offsets)} offsets for {len(self.devices)} transistors")
        grow = {name.lower(): change for name, change in (grow or {}).items()}
        draws = iter(offsets)
        grown = set()
        out = []

        def emit(name, unique, prefix, top_level):
            lines = []
            for words in self.bodies[name]:
                words = list(words)
                kind = words[0][0].lower()
                element = words[0].lower()
                if kind == "n":
                    if any(word.lower().startswith("delvtrand=") for word in words):
                        raise SystemExit(f"{name}: {words[0]} already has a delvtrand")
                    if top_level and element in self.groups:
                        words[1] = f"out_{element}"
                    words.append(f"delvtrand={next(draws):.6g}")
                elif kind == "x":
                    position = self._child(words)
                    child = words[position].lower()
                    if top_level and element in self.groups:
                        words[1:position] = [f"out_{element}" if word.lower() == "sum" else word
                                             for word in words[1:position]]
                    if top_level and element in grow:
                        parameter, amount = grow[element]
                        scope = self._scope(child, words)
                        if parameter not in scope:
                            raise SystemExit(f"{words[0]} has no parameter {parameter} to grow")
                        value = spice_number(scope[parameter]) + amount
                        words = [word for word in words if not word.lower().startswith(f"{parameter}=")]
                        words.append(f"{parameter}={value:.9g}")
                        grown.add(element)
                    words[position] = f"{child}__{prefix}{element}"
                    emit(child, words[position], f"{prefix}{element}_", False)
                lines.append(" ".join(words))
            header = list(self.headers[name])
            if top_level:
                ports = [word for word in header if "=" not in word]
                header = ports + ["sum"] + [f"out_{element}" for element in self.groups] + \
                    [word for word in header if "=" in word]
            out.append("\n".join([f".subckt {unique} {' '.join(header)}"] + lines + [f".ends {unique}", ""]))

        emit(TOP, OPENED, "", True)
        if next(draws, None) is not None:
            raise SystemExit("not every offset was placed")
        if set(grow) != grown:
            raise SystemExit(f"no top-level instance {sorted(set(grow) - grown)[0]} to grow")
        Path(path).write_text("* dco_dac with threshold offsets and opened outputs, written by the bench\n"
                              + "\n".join(out))
        return Path(path)


SWEEP_STEP = 0.05


def state_sources(vdd, codes):
    """Fine code sources that walk through the codes as ctl goes 0, 1, 2 ...

    A source at 0 V drives its pin high through the kit inverter. Between two codes every
    changed source moves in straight steps, so each point of the DC sweep starts from the
    solution of the one before, where a fresh operating point a code can fail.
    """
    lines = ["vctl ctl 0 0"]
    for bit in range(FINE_BITS):
        # one code still needs two points, because pwl takes no fewer
        walk = list(codes) if len(codes) > 1 else list(codes) * 2
        points = ", ".join(f"{index}, {0 if (code >> bit) & 1 else vdd:g}" for index, code in enumerate(walk))
        lines += [
            f"Bfine{bit} fine{bit}_src 0 v=pwl(v(ctl), {points})",
            f"Rfine{bit} fine{bit}_src fine{bit}_in {{{dco.SOURCE_RESISTANCE}*rscale}}",
            f"Xdrv_fine{bit} fine{bit}_in vdd 0 fine{bit} {INVERTER}",
        ]
    return lines


def sweep_deck(values, netlist, copy, kit_path, vring, codes, options=None):
    """Deck lines for one DC sweep through the codes with every opened element's current written out."""
    elements = list(netlist.groups)
    pins = " ".join(f"out_{element}" for element in elements)
    fine = " ".join(f"fine{bit}" for bit in range(FINE_BITS))
    columns = " ".join(f"i(vm_{element})" for element in elements)
    lines = [
        f".include {values['header']}",
        f".include {copy}",
        f".include {kit_path}",
        "vsupply vdd 0 {vdd}",
        f"vvring vring 0 {vring:.6f}",
        *dco.driver_lines("en", "dc 0"),
        *state_sources(values["vdd"], codes),
        f"Xdac vdd 0 en {fine} vring sum {pins} {OPENED}",
        *[f"vm_{element} out_{element} sum 0" for element in elements],
        ".options rshunt=1e10",
    ]
    if options:
        lines.append(f".options {options}")
    return lines + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"dc vctl 0 {len(codes) - 1} {SWEEP_STEP}",
        f"wrdata sweep.dat {columns} i(vvring)",
        "quit",
        ".endc",
    ]


def state_currents(data, netlist, codes):
    """{code: {group: current}} at each code's point of the sweep, with the ring's current as 'ring'.

    Every code must have exactly one point of the sweep at its index, or the sweep stopped short.
    """
    sweep = data["v-sweep"]
    found = {}
    for index, code in enumerate(codes):
        rows = numpy.flatnonzero(numpy.abs(sweep - index) < SWEEP_STEP / 100)
        if rows.size != 1:
            raise spice.SimulationFailed(f"the sweep has {rows.size} points at code {code}, not one")
        row = int(rows[0])
        currents = {}
        for element, group in netlist.groups.items():
            currents[group] = currents.get(group, 0.0) + float(data[f"i(vm_{element})"][row])
        currents["ring"] = float(data["i(vvring)"][row])
        found[code] = currents
    return found


class Bench:
    def __init__(self, values):
        self.values = values
        self.folder = spice.prepare(Path(values["dir"]) / "dac")
        self.kit = kit.cells([INVERTER], self.folder / "kit.sp")
        self.netlist = Netlist(values["netlist"])

    def stream(self, name):
        """A folder of its own for each run, because runs beside each other rewrite .spiceinit."""
        return spice.prepare(self.folder / name)

    # delvtrand reaches the DAC's unit device
    def offset_check(self):
        folder = self.stream("check")
        text = (DECKS / "dac_delvtrand.sp").read_text().replace("@header@", self.values["header"])
        deck = spice.write_deck(folder / "dac_delvtrand.sp", "delvtrand check on the DAC unit", [text])
        found = simulate(deck, folder, expect=["vsg_base", "vsg_offset", "ratio"])
        shift = found["vsg_offset"] - found["vsg_base"]
        progress(f"a delvtrand of 12 mV moves the unit source's gate voltage at 0.2 uA by {shift * 1e3:.2f} mV "
                 f"and its current at a fixed gate by {100 * (found['ratio'] - 1):+.1f}%")
        if abs(abs(shift) - SIGMA_VT) > 1e-3:
            raise SystemExit(f"a delvtrand of 12 mV moved the unit source's threshold by {shift * 1e3:.2f} mV")
        return found["ratio"]

    # short ring run for the operating point and the ring's gain
    def ring(self):
        folder = self.stream("ring")
        with SLOTS:
            code = dco.find_code(self.values, TARGET, folder, log_to=progress)
        progress(f"6.4 GHz code: band {code.band}, fine {code.fine_exact:.2f}, vring {code.vring:.4f} V, "
                 f"K_DCO {code.kdco / 1e6:.4f} MHz/LSB")
        return code

    # nominal DCO's slowest and fastest codes, the window's ends
    def window(self):
        folder = self.stream("window")
        steps = [(dco.BANDS - 1, 0, 1 / 1.6e9, dco.FIRST_SETTLE), (0, FINE_TOP, 1 / 8e9, dco.FIRST_SETTLE)]
        with SLOTS:
            slowest, fastest = dco.measure_sequence(self.values, folder, "window_ends", steps, dco.GUESS_VRING,
                                                    quiet=True)
        for result in (slowest, fastest):
            dco.settled(result, "window ends")
        progress(f"DCO ends: {slowest['f'] / 1e9:.3f} GHz at band {dco.BANDS - 1} code 0, "
                 f"{fastest['f'] / 1e9:.3f} GHz at band 0 code {FINE_TOP}")
        return slowest["f"], fastest["f"]

    # one copy's sweep through the codes
    def run(self, tag, seed, vring, codes, options=None, grow=None):
        folder = self.stream(tag)
        offsets = self.netlist.offsets(seed)
        copy = self.netlist.write(folder / f"dco_dac_{tag}.sp", offsets, grow=grow)
        lines = sweep_deck(self.values, self.netlist, copy, self.kit, vring, codes, options)
        deck = spice.write_deck(folder / f"dac_{tag}.sp", f"* fine DAC operating points, {tag}", lines)
        path = folder / "sweep.dat"
        path.unlink(missing_ok=True)
        simulate(deck, folder, quiet=True)
        if not path.is_file():
            raise spice.SimulationFailed(f"{deck.name}: no sweep written")
        data = measure_dco.read_columns(path, len(self.netlist.groups) + 2)
        return state_currents(data, self.netlist, codes), offsets


def bit_steps(states, off_states=None):
    """Each bit's current step from the all-on and all-off points of a sweep (the off point
    from another sweep where given)."""
    on = [states[FINE_TOP][f"bit{bit}"] for bit in range(FINE_BITS)]
    off = [(off_states or states)[0][f"bit{bit}"] for bit in range(FINE_BITS)]
    return measure_dac.bit_steps(on, off)


def carry_direct(states, lsb_current):
    """Step of the ring's whole current from code 511 to 512 in LSB, from two points of the sweep."""
    middle = measure_dac.MIDSCALE
    return (states[middle + 1]["ring"] - states[middle]["ring"]) / lsb_current


def device_table(netlist, offsets):
    return [{"device": device.path, "nfin": device.nfin, "l_nm": device.length * 1e9,
             "sigma_mv": device.sigma * 1e3, "delvtrand_mv": float(offset) * 1e3}
            for device, offset in zip(netlist.devices, offsets)]
