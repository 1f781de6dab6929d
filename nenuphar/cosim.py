"""Loop core build for ngspice co-simulation"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "bench" / "cosim" / "loop_core_cosim.sv"
SETTINGS_FILE = "loop_core_settings.svh"
TOP = "loop_core_cosim"

# Register fields: width and default
FIELDS = {
    "kp": (8, 67),
    "ki": (8, 61),
    "gear": (2, 0),
    "lock_count": (8, 64),
    "weight": (7, 64),
    "preset_fine": (10, 512),
    "preset_integrator": (16, 512 * 64),
    "trace": (1, 0),
}


def sources(folder=None):
    """Every RTL file, sorted by name, so that modules added to rtl/ are compiled too."""
    found = sorted((Path(folder) if folder else ROOT / "rtl").glob("*.sv"))
    if not found:
        raise FileNotFoundError(f"no SystemVerilog sources in {folder or ROOT / 'rtl'}")
    return found


def settings_text(settings):
    """The include file that sets the wrapper's register fields."""
    unknown = sorted(set(settings) - set(FIELDS))
    if unknown:
        raise KeyError(f"unknown loop core setting: {', '.join(unknown)}")
    lines = []
    for name, (width, default) in FIELDS.items():
        value = settings.get(name, default)
        if isinstance(value, bool):
            value = int(value)
        if not isinstance(value, int) or not 0 <= value < 1 << width:
            raise ValueError(f"{name} = {value!r} does not fit {width} unsigned bits")
        lines.append(f"localparam logic [{width - 1}:0] {name.upper()} = {width}'d{value};")
    return "\n".join(lines) + "\n"


def build(folder, settings=None, simulator="icarus"):
    """Compile the co-simulated loop core into a run folder.

    Returns the file that the deck's d_cosim model names: the vvp program for
    Icarus (sim_args) or the shared library for Verilator (simulation).
    """
    folder = Path(folder).resolve()
    built = ROOT / "build"
    if (folder == ROOT or ROOT in folder.parents) and not (folder == built or built in folder.parents):
        raise ValueError(f"build into a run folder or under build/, not {folder}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SETTINGS_FILE).write_text(settings_text(settings or {}))
    print(f"  building {TOP} for {simulator} in {folder}", file=sys.stderr, flush=True)
    if simulator == "icarus":
        return _icarus(folder)
    if simulator == "verilator":
        return _verilator(folder)
    raise ValueError(f"unknown simulator {simulator!r}")


def _need(tool):
    if shutil.which(tool) is None:
        raise FileNotFoundError(f"{tool} is not installed")


def _icarus(folder):
    _need("iverilog")
    program = folder / f"{TOP}.vvp"
    # The wrapper's timescale is inherited by the RTL on purpose.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", f"-I{folder}", "-s", TOP,
               "-o", str(program), str(WRAPPER), *map(str, sources())]
    _run(command, folder, "iverilog")
    return program


def _verilator(folder):
    _need("verilator")
    _need("ngspice")
    # vlnggen names its library after the first .v file, so stage the wrapper under that name.
    staged = folder / f"{TOP}.v"
    staged.write_text(WRAPPER.read_text())
    command = ["ngspice", "vlnggen", "--", "-Wall", "-Wno-UNUSEDSIGNAL", f"-I{folder}",
               "--top-module", TOP, str(staged), *map(str, sources())]
    _run(command, folder, "vlnggen")
    library = folder / f"{TOP}.so"
    if not library.is_file():
        raise RuntimeError(f"vlnggen did not make {library} (log {folder / 'vlnggen.log'})")
    return library


def _run(command, folder, name):
    log = folder / f"{name}.log"
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{name} failed with exit code {done.returncode} (log {log})")


def model_card(name, target, delay):
    """The .model line of a d_cosim instance for a built target."""
    target = Path(target)
    if target.suffix == ".vvp":
        return f'.model {name} d_cosim simulation="ivlng" sim_args=["{target}"] delay={delay}'
    return f'.model {name} d_cosim simulation="{target}" delay={delay}'


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: python3 -m nenuphar.cosim FOLDER [icarus|verilator] [name=value ...]")
    arguments = sys.argv[2:]
    chosen = "icarus"
    if arguments and "=" not in arguments[0]:
        chosen = arguments.pop(0)
    given = {}
    for argument in arguments:
        key, _, value = argument.partition("=")
        given[key] = int(value, 0)
    print(build(sys.argv[1], given, chosen))
