"""PLL logic simulations in Icarus"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
RESET_BENCH = ROOT / "bench" / "logic" / "reset_tb.sv"
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def rtl_sources():
    """Every RTL file, in a fixed order."""
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise FileNotFoundError(f"no RTL in {RTL}")
    return sources


def run_folder(folder):
    """Resolve a run folder, which must be outside the repository or under build/."""
    folder = Path(folder).resolve()
    built = ROOT / "build"
    if (folder == ROOT or ROOT in folder.parents) and not (folder == built or built in folder.parents):
        raise ValueError(f"run in a folder outside the repository or under build/, not {folder}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _need(tool):
    if shutil.which(tool) is None:
        raise FileNotFoundError(f"{tool} is not installed")


def _run(command, folder, name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(" ".join(map(str, command)) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{name} failed with exit code {done.returncode} (log {log})")
    return done.stdout


def compile_bench(folder, bench, top, sources=None, name=None):
    """Compile a testbench with the RTL (or the given sources) into a vvp program."""
    _need("iverilog")
    folder = run_folder(folder)
    name = name or top
    program = folder / f"{name}.vvp"
    files = [Path(source).resolve() for source in sources] if sources is not None else rtl_sources()
    command = ["iverilog", "-g2012", "-o", str(program), "-s", top, str(bench), *map(str, files)]
    _run(command, folder, f"{name}_iverilog")
    return program


def simulate(program, folder, arguments=(), name=None):
    """Run a vvp program and return what it printed."""
    _need("vvp")
    folder = run_folder(folder)
    name = name or Path(program).stem
    return _run(["vvp", "-n", str(program), *arguments], folder, f"{name}_vvp")


def reset_test(folder, sources=None):
    """Reset pll_logic with both clocks running and count unknown outputs.

    Returns the number of output checks (an output group or one address of rdata
    at one instant) that read X or Z, during reset and for 300 reference cycles
    after it. Raises when Icarus fails or the count is not printed.
    """
    folder = run_folder(folder)
    print(f"  reset test in {folder}", file=sys.stderr, flush=True)
    program = compile_bench(folder, RESET_BENCH, "reset_tb", sources, name="reset_tb")
    text = simulate(program, folder, name="reset_tb")
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise RuntimeError(f"reset testbench printed no single unknown_outputs line (log {folder})")
    count = int(found[0])
    print(f"  unknown_outputs = {count}", file=sys.stderr, flush=True)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: logic_sim.py FOLDER")
    print(f"unknown_outputs = {reset_test(sys.argv[1])}")
