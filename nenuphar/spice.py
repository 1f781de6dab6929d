"""ngspice runs for the benches"""

import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURES = (
    "error",
    "aborted",
    "timestep too small",
    "simulation interrupted",
    "no such vector",
    "doanalyses",
    "singular matrix",
    "gmin stepping failed",
    "could not find",
)


class SimulationFailed(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def corner():
    """The corner that signoff asks for, from its environment."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR", "SEED")
    values = {name.lower(): os.environ.get(f"SIGNOFF_{name}", "") for name in names}
    missing = [name for name in ("corner", "vdd", "header", "netlist", "dir") if not values[name]]
    if missing:
        raise SystemExit(f"run through signoff: SIGNOFF_{missing[0].upper()} is not set")
    values["vdd"] = float(values["vdd"])
    values["temp"] = float(values["temp"])
    return values


def prepare(folder):
    """Write the start-up file that every run in this folder reads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = os.path.expandvars(OSDI)
    if not Path(osdi).is_file():
        raise SimulationFailed(f"the kit's BSIM-CMG model is missing: {osdi}")
    # Write it only when it changes, and by rename, because runs that share a folder may
    # start while another one writes it.
    text = f"set num_threads=1\nset ngbehavior=hs\nosdi {osdi}\n"
    path = folder / ".spiceinit"
    if not path.is_file() or path.read_text() != text:
        temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        temporary.write_text(text)
        temporary.replace(path)
    return folder


def run(deck, folder, expect=(), end_time=None, quiet=False):
    """Run one deck in batch mode and return its printed values.

    Every name in expect must be printed as a number, so a measure that missed its
    event fails here instead of keeping a stale value.
    """
    folder = prepare(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")
    if not quiet:
        print(f"  ngspice {deck.name}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line for line in text.splitlines() if _bad(line)]
    if done.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {done.returncode}"
        raise SimulationFailed(f"{deck.name}: {detail.strip()} (log {log})")
    values = values_of(text)
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationFailed(f"{deck.name}: no value for {', '.join(missing)} (log {log})")
    if end_time is not None:
        reached = values.get("end_time")
        if reached is None or reached < end_time * (1 - 1e-6):
            raise SimulationFailed(f"{deck.name}: stopped at {reached} s before {end_time} s (log {log})")
    return values


def _bad(line):
    lowered = line.lower()
    if "warning" in lowered and "error" not in lowered:
        return False
    if lowered.startswith(("note:", "using sparse", "using klu")):
        return False
    return any(word in lowered for word in FAILURES)


def values_of(text):
    """Every 'name = number' line, the last value winning."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def header_lines(values):
    """The corner's model, temperature and parameter lines, read from signoff's header."""
    return Path(values["header"]).read_text()


def write_deck(path, title, parts):
    """Write a top deck: title line first, then the parts in order."""
    path = Path(path)
    path.write_text(title.strip() + "\n" + "\n".join(part.rstrip() for part in parts) + "\n.end\n")
    return path


def cpu_minutes():
    """CPU time of this process and of its finished children (every ngspice run), in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
