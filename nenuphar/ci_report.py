"""Bench costs of a signoff run"""

import json
import re
import subprocess
import sys
from pathlib import Path

from nenuphar.figures import RunError

CPU_LINE = re.compile(r"^cpu_minutes = ([0-9.]+)$", re.MULTILINE)
TIMED_CHECKS = ("spec", "faults")


def log_times(path):
    """Creation and last write of a file, in seconds. signoff opens a bench's log once it has
    cores for it, so the two span the bench's own run without its wait in the queue."""
    done = subprocess.run(["stat", "-c", "%W %Y", str(path)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"{path}: stat failed ({done.stderr.strip()})")
    try:
        born, written = (int(word) for word in done.stdout.split())
    except ValueError:
        raise RunError(f"{path}: stat printed '{done.stdout.strip()}'") from None
    if born <= 0:
        raise RunError(f"{path}: the file system keeps no creation time")
    return born, written


def bench_cost(log):
    """CPU minutes that a bench printed last, and the wall minutes of its log."""
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{log} is missing")
    printed = CPU_LINE.findall(log.read_text(errors="replace"))
    if not printed:
        raise RunError(f"{log}: no cpu_minutes printed")
    born, written = log_times(log)
    if written < born:
        raise RunError(f"{log}: last written before it was made")
    return float(printed[-1]), (written - born) / 60


def bench_costs(out):
    """(bench, corner, CPU minutes, wall minutes) of every bench run under a signoff output folder."""
    logs = sorted(Path(out).glob("spec/*/*/command.log"))
    if not logs:
        raise RunError(f"{out}: no bench log under spec/")
    return [(log.parent.parent.name, log.parent.name, *bench_cost(log)) for log in logs]


def check_seconds(report, names=TIMED_CHECKS):
    """Wall seconds of the named checks in signoff's report.json."""
    report = Path(report)
    if not report.is_file():
        raise RunError(f"{report} is missing")
    try:
        checks = json.loads(report.read_text())["checks"]
        return {name: float(checks[name]["seconds"]) for name in names}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RunError(f"{report}: no seconds for every check of {', '.join(names)} ({error!r})") from None


def report_lines(costs, seconds):
    lines = ["bench costs (CPU minutes, wall minutes of the bench's own run):"]
    lines += [f"  {bench:<8} {corner:<8} {cpu:7.2f} {wall:7.2f}" for bench, corner, cpu, wall in costs]
    lines.append(f"CPU minutes in all benches: {sum(cost[2] for cost in costs):.2f}")
    longest = max(costs, key=lambda cost: cost[3])
    lines.append(f"longest bench: {longest[0]} at {longest[1]}, {longest[3]:.2f} wall minutes")
    lines += [f"signoff check {name}: {value:.0f} s of wall time" for name, value in seconds.items()]
    return lines


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/nenuphar")
    try:
        lines = report_lines(bench_costs(out), check_seconds(out / "report.json"))
    except RunError as error:
        print(f"bench costs: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
