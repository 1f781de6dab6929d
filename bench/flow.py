#!/usr/bin/env python3
"""Flow bench: pll_logic through the stock flow on asap7"""

import fcntl
import hashlib
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nenuphar import CHAIN_PRIORITY  # noqa: E402
from nenuphar.flow_reports import FlowReportError, flow_figures  # noqa: E402

PLATFORM = "asap7"
DESIGN = "pll_logic"
VARIANT = "base"
CONFIG = ROOT / "flow" / "config.mk"
# nice value of the flow's make and every tool under it
PRIORITY = CHAIN_PRIORITY


def design_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowReportError("FLOW_HOME does not hold the stock flow's Makefile")

    # Start from empty folders, so that no report of an earlier run is read
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(design_folder(work, kind), ignore_errors=True)

    cores = os.environ.get("FLOW_CORES", "8")
    # The flow is the longest chain of CI, and its synthesis runs on one thread, so it runs at
    # the settling run's raised priority where that is allowed (nice leaves it at its own
    # priority, with a warning in the make log, where it is not)
    command = ["nice", "-n", str(PRIORITY), "make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    print(f"flow: {' '.join(command)}", flush=True)
    log = work / "make.log"
    start = time.monotonic()
    # Run the stock flow as a make of its own, because a parallel make above it (make -j2 check)
    # passes its jobs down, and the flow's floorplan rules then fail on a file that another step
    # writes
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    # The router's threads sleep at a barrier rather than spin, because in CI the flow shares
    # the cores with every other bench, and spinning threads take their time
    environment["OMP_WAIT_POLICY"] = "PASSIVE"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    minutes = (time.monotonic() - start) / 60
    print(f"flow: make ended with {done.returncode} after {minutes:.1f} minutes on {cores} threads",
          flush=True)
    if done.returncode != 0:
        print("".join(log.read_text().splitlines(keepends=True)[-30:]), flush=True)
        raise FlowReportError(f"the flow failed, see {log}")


def flow_key():
    """Hash of the flow's inputs: the RTL, the flow folder, this script and $FLOW_HOME."""
    digest = hashlib.sha256(os.environ.get("FLOW_HOME", "").encode() + b"\0" + Path(__file__).read_bytes())
    inputs = sorted((ROOT / "rtl").glob("*.sv")) + sorted(path for path in (ROOT / "flow").rglob("*") if path.is_file())
    for path in inputs:
        digest.update(b"\0" + str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:16]


def routed_results(shared=None):
    """Work folder of a complete flow run on the current inputs, shared by the flow and power benches.

    The first caller runs the flow under an exclusive lock and writes the done marker once every
    result is in place; a caller that comes later waits on the lock and reads the same folder.
    A failed run leaves a failed marker, so a waiting bench fails at once.
    """
    shared = Path(shared or os.environ.get("FLOW_SHARED", ROOT / "build" / "flow_shared")).resolve()
    shared.mkdir(parents=True, exist_ok=True)
    key = flow_key()
    work = shared / key
    done, failed = work / "flow.done", work / "flow.failed"
    with open(shared / f"{key}.lock", "w") as lock:
        print(f"flow: taking the lock on {work}", flush=True)
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done.is_file():
            print(f"flow: results of these inputs already in {work}", flush=True)
            return work
        if failed.is_file():
            raise FlowReportError(f"the flow failed on these inputs: {failed.read_text().strip()} "
                                  f"(remove {work} to run it again)")
        work.mkdir(exist_ok=True)
        try:
            run_flow(work)
        except FlowReportError as error:
            failed.write_text(f"{error}\n")
            raise
        done.write_text(f"{key}\n")
    return work


def report_area(work):
    metrics = design_folder(work, "logs") / "6_report.json"
    try:
        values = json.loads(metrics.read_text())
        area = values["finish__design__instance__area__stdcell"]
        cells = values["finish__design__instance__count__stdcell"]
    except (OSError, ValueError, KeyError):
        print(f"flow: no cell area in {metrics}", flush=True)
        return
    print(f"flow: {cells} standard cells of {area:.1f} um^2", flush=True)


def main():
    try:
        work = routed_results()
        figures, checks = flow_figures(design_folder(work, "reports"), design_folder(work, "results"),
                                       design_folder(work, "logs"))
    except FlowReportError as error:
        print(f"flow: {error}", flush=True)
        return 1

    report_area(work)
    print(f"flow: the worst slack is {checks['slow']} at the slow corner and {checks['fast']} at the fast one",
          flush=True)
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
    return 0


def cpu_minutes():
    """CPU time of this script and the flow's tools, which it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


if __name__ == "__main__":
    sys.exit(main())
