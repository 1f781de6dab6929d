"""Logic bench records and figures"""

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

STATUSES = ("pass", "fail", "crash")


class BenchCrash(RuntimeError):
    """A case or the simulator stopped without a verdict."""


@dataclass
class CaseRecord:
    name: str
    status: str
    misses: list = field(default_factory=list)
    calibration_fail: bool = False
    notes: list = field(default_factory=list)

    def __post_init__(self):
        if self.status not in STATUSES:
            raise ValueError(f"case {self.name}: unknown status {self.status!r}")

    def line(self):
        return json.dumps({"name": self.name, "status": self.status, "misses": self.misses,
                           "calibration_fail": self.calibration_fail, "notes": self.notes})


def write_record(path, record):
    with open(path, "a") as stream:
        stream.write(record.line() + "\n")


def read_records(path):
    """Case records from a file of one JSON object a line."""
    path = Path(path)
    if not path.exists():
        return []
    records = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        try:
            data = json.loads(text)
            records.append(CaseRecord(data["name"], data["status"], list(data.get("misses", [])),
                                      bool(data.get("calibration_fail", False)), list(data.get("notes", []))))
        except (ValueError, KeyError, TypeError) as error:
            raise BenchCrash(f"{path}:{number}: garbled case record ({error})") from error
    return records


def summarise(expected, records):
    """Figures of a run from its case records.

    Every expected case must have exactly one record. A missing record, a
    duplicate, an unexpected name or a crashed case raises BenchCrash, because
    the run then gives no verdict for that case.
    """
    by_name = {}
    for record in records:
        if record.name in by_name:
            raise BenchCrash(f"case {record.name} reported twice")
        if record.name not in expected:
            raise BenchCrash(f"case {record.name} is not in the case list")
        by_name[record.name] = record
    missing = [name for name in expected if name not in by_name]
    if missing:
        raise BenchCrash(f"no verdict from {', '.join(missing)}")
    crashed = [name for name in expected if by_name[name].status == "crash"]
    if crashed:
        raise BenchCrash(f"crashed: {', '.join(crashed)}")
    failed = [name for name in expected if by_name[name].status == "fail"]
    calibration = [name for name in expected
                   if by_name[name].calibration_fail and by_name[name].status == "pass"]
    return {
        "failures": len(failed),
        "calibration_fail_cases": len(calibration),
        "cases": len(expected),
        "failed": failed,
    }


UNKNOWN_LINE = re.compile(r"^\s*unknown_outputs\s*=\s*(\d+)\s*$", re.MULTILINE)


def unknown_outputs(text):
    """The unknown_outputs figure printed by the reset test, exactly once."""
    found = UNKNOWN_LINE.findall(text)
    if len(found) != 1:
        raise BenchCrash(f"the reset test printed unknown_outputs {len(found)} times")
    return int(found[0])


def figure_lines(figures, unknown, cpu_minutes):
    lines = [f"missed: {name}" for name in figures["failed"]]
    lines += [
        f"failures = {figures['failures']}",
        f"calibration_fail_cases = {figures['calibration_fail_cases']}",
        f"unknown_outputs = {unknown}",
        f"cases = {figures['cases']}",
        f"cpu_minutes = {cpu_minutes:.2f}",
    ]
    return lines
