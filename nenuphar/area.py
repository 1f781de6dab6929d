"""Analog block area from the schematics"""

import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
BLOCKS = ("dco_ring", "dco_dac", "div16", "tdc", "clkbuf")
TOP = "pll_analog"

# Kit files behind the cell, thickness and sheet constants
CELL_LEF = "$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
CELL_NETLIST = kit.LIBRARY
EXTRACTED = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"

# Transistors
FIN_PITCH = 27e-9           # FIN.S.1, exact vertical fin pitch (ASAP7 PDK Design Rule Manual, Table 3.3.1)
GATE_PITCH = 54e-9          # GATE.S.1, exact horizontal gate pitch, the contacted gate pitch (Table 3.4.1)
GATE_LENGTH = 20e-9         # GATE.W.1, exact gate width (Table 3.4.1), so a longer channel is a stack of gates
CELL = "INVx1_ASAP7_75t_R"  # the kit cell whose layout the devices follow
CELL_WIDTH = 0.162e-6       # SIZE of INVx1_ASAP7_75t_R in the kit's cell LEF, three gate pitches
CELL_HEIGHT = 0.270e-6      # same SIZE, the 7.5-track row of ten fin pitches
COLUMN_FINS = 3             # nfin=3 on each of the cell's two single-gate devices in the kit's CDL

# Every device is drawn as in the kit's inverters: columns of up to three fins under one gate,
# each a gate pitch wide and half the row high, and two more columns for the diffusion breaks
# at its ends. This gives the footprint of every INV cell of the kit exactly. On a wide device
# the columns alone come to 1.67 times the fin-gate area, for the gap between the n and p fins,
# the rails, contacts and local wiring.
COLUMN = GATE_PITCH * CELL_HEIGHT / 2
BREAK_COLUMNS = round((CELL_WIDTH - GATE_PITCH) / GATE_PITCH)
OVERHEAD = COLUMN / (COLUMN_FINS * FIN_PITCH * GATE_PITCH)

# Capacitors
VACUUM_PERMITTIVITY = 8.854e-12  # F/m
PERMITTIVITY = 2.7               # textbook relative permittivity of a low-k intermetal dielectric, the kit gives none
METAL_WIDTH = 18e-9              # M1.W.1, minimum width, which holds for M2 and M3 (Table 3.12.1)
METAL_SPACE = 18e-9              # M1.S.1, minimum side-to-side space, as for M2 and M3 (Table 3.12.1)
METAL_THICKNESS = 36e-9          # thickness of M1 and M2 in the kit's extracted cell netlists
MOM_LAYERS = 3                   # fingers on M1 to M3, the layers of Table 3.12.1

# Sidewall coupling only, per layer one gap of the metal pitch. Fringing would add some.
MOM_DENSITY = (MOM_LAYERS * VACUUM_PERMITTIVITY * PERMITTIVITY * METAL_THICKNESS
               / (METAL_SPACE * (METAL_WIDTH + METAL_SPACE)))
# Capacitors from a node to a supply rail are MOS gates, the rest metal fingers
# A filter or decoupling capacitor sits on a DC node, where a gate holds about four times the
# fingers' density. 36.8 aF a fin is the least of the kit's gate densities at the DAC's
# capacitor biases (an AC run at tt, DAC area in the DCO guide).
RAILS = ("vdd", "vss")
GATE_CAPACITANCE = 36.8e-18
MOS_DENSITY = GATE_CAPACITANCE / (COLUMN / COLUMN_FINS)

# Resistors
# The kit has no resistor layer. A resistor is taken as minimum gate lines on the gate pitch,
# at the gate's own sheet, so a real high-sheet layer would take less.
GATE_SHEET = 7.14           # ohm per square, median R w / l of the Gate_1 parasitics in the kit's extracted cell netlists

# The tt corner's passives. cwire marks a wire load, which takes no area of its own.
TYPICAL = {"cscale": 1.0, "rscale": 1.0}
WIRE = "cwire"

MODEL = re.compile(r"[np]mos_\w+")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<suffix>meg|[tgkmunpf])?[a-z]*"
                   r"|(?P<name>[a-z_]\w*)|(?P<operator>[-+*/()]))")
WORD = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")


class AreaError(RuntimeError):
    """A netlist that the estimate can't read, or a value it can't resolve."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list = field(default_factory=list)       # (where, words)


@dataclass
class Tally:
    devices: int = 0
    fins: float = 0.0
    fin_gates: float = 0.0      # fins times the gates in series of each device
    columns: float = 0.0        # gate columns of the drawn devices, diffusion breaks included
    capacitance: float = 0.0    # F between signal nodes, metal fingers, wire loads left out
    gate_capacitance: float = 0.0   # F from a node to a rail, MOS gates
    resistance: float = 0.0     # ohm

    def add(self, other):
        self.devices += other.devices
        self.fins += other.fins
        self.fin_gates += other.fin_gates
        self.columns += other.columns
        self.capacitance += other.capacitance
        self.gate_capacitance += other.gate_capacitance
        self.resistance += other.resistance

    @property
    def transistor_area(self):
        return self.columns * COLUMN

    @property
    def capacitor_area(self):
        return self.capacitance / MOM_DENSITY + self.gate_capacitance / MOS_DENSITY

    @property
    def resistor_area(self):
        return self.resistance / GATE_SHEET * GATE_LENGTH * GATE_PITCH

    @property
    def area(self):
        return self.transistor_area + self.capacitor_area + self.resistor_area


def evaluate(text, scope, where):
    """Value of a SPICE number or expression ({2.7f*cscale}, 40n, 2meg) in a scope of parameters."""
    body = text.strip()
    if body[:1] in "{'" and body[-1:] in "}'":
        body = body[1:-1]
    body = body.lower()
    tokens, position = [], 0
    while position < len(body):
        match = TOKEN.match(body, position)
        if not match or match.end() == position:
            if body[position:].strip() == "":
                break
            raise AreaError(f"{where}: can't read {text!r}")
        if match.group("number"):
            tokens.append(float(match.group("number")) * SUFFIXES.get(match.group("suffix"), 1.0))
        elif match.group("name"):
            name = match.group("name")
            if name not in scope:
                raise AreaError(f"{where}: parameter {name} has no value")
            tokens.append(scope[name])
        else:
            tokens.append(match.group("operator"))
        position = match.end()
    if not tokens:
        raise AreaError(f"{where}: empty value {text!r}")

    # Parse by precedence
    def atom(index):
        token = tokens[index] if index < len(tokens) else None
        if token in ("-", "+"):
            value, index = atom(index + 1)
            return (-value if token == "-" else value), index
        if token == "(":
            value, index = sum_of(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise AreaError(f"{where}: unbalanced brackets in {text!r}")
            return value, index + 1
        if isinstance(token, float):
            return token, index + 1
        raise AreaError(f"{where}: can't read {text!r}")

    def product(index):
        value, index = atom(index)
        while index < len(tokens) and tokens[index] in ("*", "/"):
            right, after = atom(index + 1)
            if tokens[index] == "/" and right == 0:
                raise AreaError(f"{where}: division by zero in {text!r}")
            value = value * right if tokens[index] == "*" else value / right
            index = after
        return value, index

    def sum_of(index):
        value, index = product(index)
        while index < len(tokens) and tokens[index] in ("+", "-"):
            right, after = product(index + 1)
            value = value + right if tokens[index] == "+" else value - right
            index = after
        return value, index

    value, index = sum_of(0)
    if index != len(tokens):
        raise AreaError(f"{where}: can't read {text!r}")
    return value


def _assignments(words, where):
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise AreaError(f"{where}: expected name=value, found {word!r}")
        found[name.lower()] = value
    return found


def read(paths):
    """Every subcircuit in the files, by lower-case name."""
    library = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"{path}: missing")
        lines = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            line = re.split(r"\s\$", " " + line, maxsplit=1)[0].strip()
            if line.startswith("+"):
                if not lines:
                    raise AreaError(f"{path}:{number}: continuation with nothing to continue")
                lines[-1][1].extend(WORD.findall(line[1:]))
            elif line and not line.startswith("*"):
                lines.append((f"{path.name}:{number}", WORD.findall(line)))

        current = None
        for where, words in lines:
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{where}: .subckt inside {current.name}")
                if len(words) < 2:
                    raise AreaError(f"{where}: .subckt without a name")
                name = words[1].lower()
                if name in library:
                    raise AreaError(f"{where}: {name} is defined twice")
                rest = [word for word in words[2:] if word.lower() != "params:"]
                ports = [word.lower() for word in rest if "=" not in word]
                defaults = _assignments([word for word in rest if "=" in word], where)
                current = library[name] = Subcircuit(name, ports, defaults)
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends outside a subcircuit")
                if len(words) > 1 and words[1].lower() != current.name:
                    raise AreaError(f"{where}: .ends {words[1]} closes {current.name}")
                current = None
            elif keyword == ".end":
                break
            elif current is None:
                raise AreaError(f"{where}: {words[0]} outside a subcircuit")
            else:
                current.lines.append((where, words))
        if current is not None:
            raise AreaError(f"{path}: {current.name} has no .ends")
    return library


def _device(words, scope, where):
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6 or positional != words[:6]:
        raise AreaError(f"{where}: a transistor needs four nodes, a model and then its parameters")
    if not MODEL.fullmatch(words[5].lower()):
        raise AreaError(f"{where}: {words[5]} is not a kit transistor model")
    given = _assignments(words[6:], where)
    for name in ("l", "nfin"):
        if name not in given:
            raise AreaError(f"{where}: a transistor needs l and nfin")
    values = {name: evaluate(given[name], scope, where) if name in given else 1.0 for name in ("l", "nfin", "nf", "m")}
    if min(values.values()) <= 0:
        raise AreaError(f"{where}: l, nfin, nf and m must be positive")
    fins = values["nfin"] * values["nf"] * values["m"]
    gates = math.ceil(round(values["l"] / GATE_LENGTH, 6))
    columns = math.ceil(round(fins / COLUMN_FINS, 6)) * gates + BREAK_COLUMNS
    return Tally(devices=round(values["m"]), fins=fins, fin_gates=fins * gates, columns=columns)


def _passive(words, scope, where):
    positional = [word for word in words if "=" not in word]
    if len(positional) != 4 or positional != words[:4]:
        raise AreaError(f"{where}: a {words[0][0].upper()} line needs two nodes and a value")
    given = _assignments(words[4:], where)
    multiple = evaluate(given["m"], scope, where) if "m" in given else 1.0
    if re.search(rf"\b{WIRE}\b", words[3].lower()):
        if words[0][0].lower() != "c":
            raise AreaError(f"{where}: {WIRE} outside a capacitor")
        return 0.0
    value = evaluate(words[3], scope, where) * multiple
    if value <= 0:
        raise AreaError(f"{where}: {words[3]} is not a positive value")
    return value


def tally(library, name, scope=None, own=False, inside=()):
    """Devices, fins and passives of a subcircuit and all it instances (its own lines alone with own).

    Without a scope the subcircuit's own defaults apply.
    """
    if name not in library:
        raise AreaError(f"no subcircuit {name}")
    if name in inside:
        raise AreaError(f"{name} instances itself through {' '.join(inside)}")
    scope = _scope(library[name], {}, None, name) if scope is None else scope
    total = Tally()
    for where, words in library[name].lines:
        kind = words[0][0].lower()
        if kind in "nm":
            total.add(_device(words, scope, where))
        elif kind == "c" and any(node.lower() in RAILS for node in words[1:3]):
            total.gate_capacitance += _passive(words, scope, where)
        elif kind == "c":
            total.capacitance += _passive(words, scope, where)
        elif kind == "r":
            total.resistance += _passive(words, scope, where)
        elif kind == "x":
            if own:
                continue
            child, child_scope = _instance(library, words, scope, where)
            total.add(tally(library, child, child_scope, inside=inside + (name,)))
        else:
            raise AreaError(f"{where}: {words[0]} is an element that the estimate does not cover")
    return total


def _scope(subcircuit, overrides, parent, where):
    """Parameters inside a subcircuit: its defaults at the typical corner, then an instance's own values."""
    scope = dict(TYPICAL)
    for key, text in subcircuit.defaults.items():
        scope[key] = evaluate(text, TYPICAL, f"{subcircuit.name} default {key}")
    for key, text in overrides.items():
        if key not in subcircuit.defaults:
            raise AreaError(f"{where}: {subcircuit.name} has no parameter {key}")
        scope[key] = evaluate(text, parent, where)
    return scope


def _instance(library, words, scope, where):
    positional = [index for index, word in enumerate(words) if "=" not in word]
    if positional != list(range(len(positional))) or len(positional) < 2:
        raise AreaError(f"{where}: an instance needs its nodes and a subcircuit before its parameters")
    child = words[positional[-1]].lower()
    if child not in library:
        raise AreaError(f"{where}: {words[0]} instances {child}, which no netlist defines")
    subcircuit = library[child]
    nodes = len(positional) - 2
    if nodes != len(subcircuit.ports):
        raise AreaError(f"{where}: {words[0]} has {nodes} nodes, {child} has {len(subcircuit.ports)} ports")
    return child, _scope(subcircuit, _assignments(words[len(positional):], where), scope, where)


def estimate(folder=ANALOG, blocks=BLOCKS, top=TOP):
    """Rows of the estimate: each block, the top's own lines, and the top as a whole."""
    folder = Path(folder)
    paths = [folder / f"{name}.sp" for name in blocks + (top,)]
    for path in paths:
        print(f"reading {path}", file=sys.stderr, flush=True)
    library = read(paths)
    if top not in library:
        raise AreaError(f"no subcircuit {top} in {folder / (top + '.sp')}")

    # Each block once under the top, so that the top is their sum and its own lines
    counts = {}
    for where, words in library[top].lines:
        if words[0][0].lower() == "x":
            child = _instance(library, words, dict(TYPICAL), where)[0]
            if child not in blocks:
                raise AreaError(f"{where}: {top} instances {child}, which has no row")
            counts[child] = counts.get(child, 0) + 1
    if sorted(counts) != sorted(blocks) or set(counts.values()) != {1}:
        raise AreaError(f"{top} must instance each of {', '.join(blocks)} once")

    rows = {name: tally(library, name) for name in blocks}
    rows["top level"] = tally(library, top, own=True)
    rows[top] = tally(library, top)
    return rows


def _format(rows):
    header = ("Block", "Devices", "Fins", "Transistors (µm²)", "Capacitance (pF)", "Capacitors (µm²)",
              "Resistance (kΩ)", "Resistors (µm²)", "Total (µm²)")
    body = []
    for name, row in rows.items():
        body.append((name, f"{row.devices}", f"{row.fins:g}", f"{row.transistor_area * 1e12:.1f}",
                     f"{(row.capacitance + row.gate_capacitance) * 1e12:.2f}", f"{row.capacitor_area * 1e12:.1f}",
                     f"{row.resistance * 1e-3:.1f}", f"{row.resistor_area * 1e12:.1f}", f"{row.area * 1e12:.1f}"))
    return header, body


def text_table(rows):
    header, body = _format(rows)
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    lines = ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                       for column, (cell, width) in enumerate(zip(line, widths))) for line in [header] + body]
    return "\n".join(lines) + "\n"


def rst(rows):
    header, body = _format(rows)
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    table = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    table += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    table.append(rule)
    paragraphs = [
        "The analog blocks are schematics only, so their area is estimated from the devices in "
        "each netlist and the subcircuits it instances. The passives are at the typical corner "
        f"(cscale and rscale of 1), and the wire loads ({WIRE}) take no area. Routing between the "
        "blocks, guard rings and fill are left out, so the table gives each block's own footprint. "
        "The top level row holds the lines of pll_analog itself, and the pll_analog row the "
        "whole.",

        f"Every transistor is drawn as in the kit's {CELL}: columns of up to {COLUMN_FINS} fins "
        f"under one gate, each {GATE_PITCH * 1e9:g} nm wide (the contacted gate pitch) and "
        f"{CELL_HEIGHT / 2 * 1e9:g} nm high (half the {CELL_HEIGHT * 1e9:g} nm row), and "
        f"{BREAK_COLUMNS} more columns for the diffusion breaks at its ends. This gives the "
        "footprint of every inverter cell of the kit. The kit draws one gate length of "
        f"{GATE_LENGTH * 1e9:g} nm, so a longer channel is a stack of minimum gates, each in "
        f"columns of its own. On a wide device the columns come to {OVERHEAD:.2f} times the "
        f"fin-gate area ({FIN_PITCH * 1e9:g} nm fin pitch by {GATE_PITCH * 1e9:g} nm gate pitch), "
        "for the gap between the n and p fins, the rails, contacts and local wiring.",

        "The kit has no capacitor device. A capacitor from a node to a supply rail (the DAC's "
        "filter and decoupling capacitors) is taken as MOS gates at "
        f"{GATE_CAPACITANCE * 1e18:.1f} aF a fin, the least of the kit's gate densities at those "
        f"capacitors' biases, which is {MOS_DENSITY * 1e3:.1f} fF/µm² on the transistors' columns. "
        "A capacitor between two signal nodes (the ring's band capacitors) is taken as "
        f"metal-oxide-metal fingers on M1 to M{MOM_LAYERS} at the minimum {METAL_WIDTH * 1e9:g} nm "
        f"width and {METAL_SPACE * 1e9:g} nm space, {METAL_THICKNESS * 1e9:g} nm thick. The kit "
        f"gives no permittivity, so a textbook value of {PERMITTIVITY:g} for a low-k dielectric is "
        f"taken. With the sidewall coupling alone the density is {MOM_DENSITY * 1e3:.2f} fF/µm², "
        "and fringing would add some.",

        "The kit has no resistor layer either. Every resistor is taken as minimum gate lines on "
        f"the gate pitch at {GATE_SHEET:g} Ω per square, the gate's sheet in the kit's extracted "
        "cell netlists. A high-sheet resistor layer would take far less.",
    ]
    text = "\n\n".join(textwrap.fill(paragraph, 96, break_on_hyphens=False) for paragraph in paragraphs)
    return (".. Generated by nenuphar/area.py (python3 -m nenuphar.area --rst doc/analog_area.rst)\n"
            ".. from the schematics in analog/. Do not edit. Every figure is an estimate, because\n"
            ".. nothing analog is drawn.\n\n"
            + text + "\n\n" + "\n".join(table) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nenuphar.area", description=__doc__)
    parser.add_argument("--analog", default=str(ANALOG), help="folder of the block netlists")
    parser.add_argument("--rst", help="also write the table as reStructuredText to this file")
    options = parser.parse_args(argv)
    try:
        rows = estimate(options.analog)
    except AreaError as error:
        raise SystemExit(f"area: {error}") from None
    sys.stdout.write(text_table(rows))
    if options.rst:
        Path(options.rst).write_text(rst(rows))
        print(f"wrote {options.rst}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    main()
