#!/usr/bin/env python3
"""Logic bench: pll_logic in Icarus around the model's plant"""

import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "bench" / "logic"
sys.path[:0] = [str(ROOT), str(HERE)]

from nenuphar.logic_bench import (BenchCrash, figure_lines, read_records, summarise,  # noqa: E402
                                  unknown_outputs)

TOP = "pll_logic"
TEST_MODULE = "logic_cases"
SEED = 7
WORKERS = 2


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise BenchCrash("no RTL in rtl/")
    return found


def case_names():
    """Case names in the order of the test module, without starting a simulator."""
    import logic_cases
    return list(logic_cases.CASES)


def report_gain_sets():
    import logic_cases
    for f_ref in (300e6, 400e6):
        slowest, fastest = logic_cases.extreme_sets(f_ref)
        print(f"parameter sets at {f_ref / 1e6:.0f} MHz: slowest gain {slowest}, fastest gain {fastest}",
              flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def reset_test(folder):
    """Run the Icarus reset test of the whole logic and return unknown_outputs."""
    print("reset test", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "nenuphar" / "logic_sim.py"), str(folder / "reset")],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchCrash(f"the reset test exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return unknown_outputs(result.stdout)


def build(folder):
    from cocotb_tools.runner import get_runner
    print(f"building {TOP} for Icarus", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build",
                 timescale=("1ps", "1fs"), always=True, log_file=folder / "build.log")


def run_case(folder, name, records):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    case_folder = folder / "cases" / name
    case_folder.mkdir(parents=True, exist_ok=True)
    environment = {
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(HERE), os.environ.get("PYTHONPATH", "")]),
        "LOGIC_RECORDS": str(records),
        "COCOTB_LOG_LEVEL": "INFO",
    }
    started = time.monotonic()
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                    test_filter=rf"\.{name}$", seed=SEED, build_dir=folder / "sim_build",
                    test_dir=case_folder, extra_env=environment, timescale=("1ps", "1fs"),
                    log_file=case_folder / "sim.log")
    except SystemExit as stop:
        print(f"  {name}: simulator exited with {stop.code}", flush=True)
    print(f"  {name} done in {time.monotonic() - started:.0f} s", flush=True)


def main():
    # The runner checks results itself and exits when it sees pytest's variable.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    folder = run_folder()
    start = cpu_seconds()

    # Pick the cases, all of them unless some are named
    names = case_names()
    unknown_names = sorted(set(sys.argv[1:]) - set(names))
    if unknown_names:
        raise BenchCrash(f"no such case: {', '.join(unknown_names)}")
    if len(sys.argv) > 1:
        names = [name for name in names if name in sys.argv[1:]]
    report_gain_sets()

    # Run the reset test
    unknown = reset_test(folder)
    print(f"reset test: unknown_outputs = {unknown}", flush=True)

    # Run every case in its own simulator
    build(folder)
    records = folder / "cases.jsonl"
    records.unlink(missing_ok=True)
    print(f"running {len(names)} cases, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda name: run_case(folder, name, records), names))

    # Count the verdicts
    verdicts = read_records(records)
    for record in sorted(verdicts, key=lambda record: names.index(record.name) if record.name in names else 0):
        print(f"{record.name}: {record.status}", flush=True)
        for text in record.notes + record.misses:
            print(f"    {text.splitlines()[-1] if text else text}", flush=True)
    figures = summarise(names, verdicts)
    for line in figure_lines(figures, unknown, (cpu_seconds() - start) / 60):
        print(line, flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchCrash as crash:
        print(f"logic bench gave no verdict: {crash}", file=sys.stderr, flush=True)
        sys.exit(2)
