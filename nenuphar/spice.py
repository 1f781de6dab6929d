"""ngspice runs for the benches"""

import os
import re
import resource
import subprocess
import sys
import threading
from dataclasses import dataclass, field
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


@dataclass
class Pause:
    """Pauses of a transient run in pipe mode, and the test that ends it at one of them.

    The deck's own .control block must not start the analysis. At each time in times the run
    pauses and done is called with the whole output so far; True ends the run there. The
    commands in finish run once the transient has ended or stopped (wrdata, print end_time).
    """

    times: list
    done: object
    finish: list = field(default_factory=list)
    stopped: float = None       # pause time at which done ended the run


def run(deck, folder, expect=(), end_time=None, quiet=False, pause=None):
    """Run one deck in batch mode and return its printed values.

    Every name in expect must be printed as a number, so a measure that missed its
    event fails here instead of keeping a stale value.
    """
    return run_timed(deck, folder, expect, end_time, quiet, pause)[0]


def run_timed(deck, folder, expect=(), end_time=None, quiet=False, pause=None):
    """As run, and the CPU seconds of every ngspice process that the run took.

    With a Pause the deck runs in pipe mode, and end_time is checked against the pause at
    which the run was ended, if one ended it.
    """
    folder = prepare(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")
    if not quiet:
        print(f"  ngspice {deck.name}", file=sys.stderr, flush=True)
    execute = _ngspice if pause is None else (lambda path, where, to: _ngspice_paused(path, where, to, pause))
    text, code, cpu = execute(deck, folder, log)
    last = deck

    # retry a failed operating point from a shunted one
    if code != 0 and _op_failed(text):
        hinted = operating_point_hint(deck, folder, quiet)
        if hinted is not None:
            last = hinted
            text, code, more = execute(hinted, folder, log)
            cpu += more

    # Retry a collapsed time step with the gear method, also after a shunted start, because
    # some ff_cold decks fail their operating point first and then collapse their step.
    if code != 0 and _step_collapsed(text):
        gear = folder / f"{last.stem}_gear.sp"
        gear.write_text("\n".join(with_gear(last.read_text().splitlines())) + "\n")
        if not quiet:
            print(f"  ngspice {gear.name} (time step collapsed with trap)", file=sys.stderr, flush=True)
        text, code, more = execute(gear, folder, log)
        cpu += more

        # Retry with gear on the default sparse solver, because the all-transistor loop at
        # ff_cold collapsed its step with KLU under either method, and under trap without KLU.
        source = gear.read_text().splitlines()
        if code != 0 and _step_collapsed(text) and without_klu(source) != source:
            sparse = folder / f"{gear.stem}_sparse.sp"
            sparse.write_text("\n".join(without_klu(source)) + "\n")
            if not quiet:
                print(f"  ngspice {sparse.name} (time step collapsed with KLU)", file=sys.stderr, flush=True)
            text, code, more = execute(sparse, folder, log)
            cpu += more

    problems = pause_problems(text.splitlines()) if pause else [line for line in text.splitlines() if _bad(line)]
    if code != 0 or problems:
        detail = problems[0] if problems else f"exit code {code}"
        raise SimulationFailed(f"{deck.name}: {detail.strip()} (log {log})")
    values = values_of(text)
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationFailed(f"{deck.name}: no value for {', '.join(missing)} (log {log})")
    if pause is not None and pause.stopped is not None:
        end_time = pause.stopped
    if end_time is not None:
        reached = values.get("end_time")
        if reached is None or reached < end_time * (1 - 1e-6):
            raise SimulationFailed(f"{deck.name}: stopped at {reached} s before {end_time} s (log {log})")
    return values, cpu


def _ngspice(deck, folder, log):
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT, text=True)
        code, cpu = _reap(process)
    text = log.read_text()
    if code == 0 and any(_bad(line) for line in text.splitlines()):
        code = 1
    return text, code, cpu


def _reap(process):
    """Exit code and CPU seconds of a finished child, from its own resource use."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


MARK = "nenuphar-pause-done"
CONDITION_MET = re.compile(r"^\d+\s*: condition met: stop\b")
PROMPT = re.compile(r"^ngspice \d+ ->")


def pause_problems(lines):
    """Failure lines of a pipe-mode run.

    ngspice reports every pause at a stop condition as a failed analysis: a doAnalyses line
    and "simulation interrupted" after the "condition met" line. The first pause of a loop
    deck's run reports "Too many iterations without convergence" there and then resumes to
    the same results, so those lines up to the next command are no failure. Every other
    failure line is one.
    """
    problems, pausing = [], False
    for line in lines:
        lowered = line.strip().lower()
        if CONDITION_MET.match(lowered):
            pausing = True
            continue
        if PROMPT.match(lowered):
            pausing = False
        if pausing and (lowered.startswith("doanalyses:") or lowered.endswith("simulation interrupted")):
            continue
        if _bad(line):
            problems.append(line)
    return problems


def _ngspice_paused(deck, folder, log, pause):
    """Run a deck in pipe mode, pausing at each of pause.times until pause.done says to end."""
    process = subprocess.Popen(["ngspice", "-p", str(Path(deck).resolve())], cwd=folder, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
    lines = []

    # send commands, then read up to the mark that follows them
    def send(commands):
        try:
            process.stdin.write("\n".join([*commands, f"echo {MARK}"]) + "\n")
            process.stdin.flush()
        except BrokenPipeError:
            return False
        for line in process.stdout:
            if line.strip() == MARK:
                return True
            lines.append(line.rstrip("\n"))
        return False

    pause.stopped = None
    alive, started = True, False
    try:
        for time in pause.times:
            before = len(lines)
            alive = send(["delete all", f"stop when time > {time:.9e}", "resume" if started else "run",
                          "let pause_time = time[length(time) - 1]", "print pause_time"])
            started = True
            if not alive or pause_problems(lines):
                break
            reached = values_of("\n".join(lines[before:])).get("pause_time")
            if reached is None or reached < time * (1 - 1e-9):
                lines.append(f"error: the run stopped at {reached} s before its pause at {time:.6e} s")
                break
            if pause.done("\n".join(lines)):
                pause.stopped = time
                break
        else:
            alive = send(["delete all", "resume" if started else "run"])
        if alive:
            alive = send(pause.finish)
    except BaseException:
        # end ngspice before the failure goes on, so no run is left behind
        process.kill()
        _reap(process)
        log.write_text("\n".join(lines) + "\n")
        raise

    # quit, and keep whatever ngspice printed on its way out
    try:
        process.stdin.write("quit\n")
        process.stdin.close()
    except BrokenPipeError:
        pass
    lines += [line.rstrip("\n") for line in process.stdout]
    code, cpu = _reap(process)
    text = "\n".join(lines) + "\n"
    log.write_text(text)
    if code == 0 and (not alive or pause_problems(lines)):
        code = 1
    return text, code, cpu


def _op_failed(text):
    lowered = text.lower()
    return "transient op failed" in lowered or "operating point could not be simulated" in lowered


def _step_collapsed(text):
    return "timestep too small" in text.lower()


def with_gear(lines):
    """The deck integrated with the gear method in place of trap.

    At ff_cold some closed-loop decks stop on a time step of 1e-24 s a few edges into the run,
    with NaN from the models, and the same deck runs through with gear.
    """
    changed, found = [], False
    for line in lines:
        if re.match(r"^\s*\.options?\b", line, re.IGNORECASE) and re.search(r"\bmethod\s*=", line, re.IGNORECASE):
            line = re.sub(r"\bmethod\s*=\s*\S+", "method=gear", line, flags=re.IGNORECASE)
            found = True
        changed.append(line)
    if not found:
        changed.insert(1, ".options method=gear")
    return changed


def without_klu(lines):
    """The deck on ngspice's default sparse solver in place of KLU."""
    changed = []
    for line in lines:
        if re.match(r"^\s*\.options?\b", line, re.IGNORECASE):
            line = re.sub(r"\s+klu\b(?!\s*=)", "", line, flags=re.IGNORECASE)
        changed.append(line)
    return changed


def operating_point_hint(deck, folder, quiet=False):
    """The deck again with a .nodeset on every node from an operating point with shunts.

    Some closed-loop decks at ff_cold fail their operating point with every gmin and source
    step, while the same circuit with 1 GOhm (or 100 MOhm) from each node to ground converges.
    That solution is only a start for Newton: the deck keeps its own shunts, sources and .ic
    lines, so the operating point it reaches is its own. Returns None when no shunted run
    converges either.
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    for shunt in SHUNTS:
        label = f"{shunt:.0e}".replace("e+0", "e")
        probe = folder / f"{deck.stem}_op{label}.sp"
        probe.write_text("\n".join(shunted_op_deck(lines, shunt)) + "\n")
        if not quiet:
            print(f"  ngspice {probe.name} (operating point with {label} Ohm shunts)", file=sys.stderr, flush=True)
        text, code, _ = _ngspice(probe, folder, folder / (probe.stem + ".log"))
        # every 'name = number' line of 'print all' is a node voltage; device nodes hold a '#'
        nodes = values_of(text) if code == 0 else {}
        if nodes:
            hinted = folder / f"{deck.stem}_hinted.sp"
            hinted.write_text("\n".join(with_nodesets(lines, nodes)) + "\n")
            return hinted
    return None


SHUNTS = (1e9, 1e8)


def _control_span(lines):
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SimulationFailed("a deck for an operating-point hint needs exactly one .control block")
    return starts[0], ends[0]


def shunted_op_deck(lines, shunt):
    """The deck's circuit with every node shunted to ground, solving only its operating point."""
    start, end = _control_span(lines)
    body = []
    for line in lines[:start] + lines[end + 1:]:
        if re.match(r"^\s*\.options?\b", line, re.IGNORECASE):
            line = re.sub(r"\brshunt\s*=\s*\S+", "", line, flags=re.IGNORECASE)
            if not line.split()[1:]:
                continue
        body.append(line)
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return body[:1] + [f".options rshunt={shunt:.0e}"] + body[1:] + \
        [".control", "op", "print all", "quit", ".endc", ".end"]


def with_nodesets(lines, nodes, per_line=8):
    """The deck with its own .nodeset lines replaced by one for every node in nodes."""
    start, _ = _control_span(lines)
    kept, skipping = [], False
    for index, line in enumerate(lines):
        if index == start:
            items = [f"v({name})={value:.9g}" for name, value in nodes.items()]
            kept += [".nodeset " + " ".join(items[at:at + per_line]) for at in range(0, len(items), per_line)]
        lowered = line.strip().lower()
        if lowered.startswith(".nodeset"):
            skipping = True
            continue
        if skipping and lowered.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    return kept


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


def subcircuits(path):
    """Every subcircuit of a netlist: ({name: header words}, {name: [words of each line]}).

    Names are in lower case, comments and ``$`` remarks are dropped and ``+`` lines are joined.
    """
    headers, bodies, current = {}, {}, None
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            headers[current] = words[2:]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    return headers, bodies


def cell_position(words):
    """Index of the subcircuit name in an instance line: its last word that is not a parameter."""
    return max(index for index, word in enumerate(words) if index > 0 and "=" not in word)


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
