"""Logic bench accounting"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from nenuphar.logic_bench import (BenchCrash, CaseRecord, figure_lines, read_records, summarise,
                                  unknown_outputs, write_record)

NAMES = ["cold_start", "wake", "calibration_fine_dead", "registers"]


def records(**statuses):
    return [CaseRecord(name, statuses.get(name, "pass"), calibration_fail=name.startswith("calibration"))
            for name in NAMES]


def test_clean_run():
    figures = summarise(NAMES, records())
    assert figures["failures"] == 0
    assert figures["calibration_fail_cases"] == 1
    assert figures["cases"] == 4


def test_failed_case_is_counted_and_listed():
    figures = summarise(NAMES, records(wake="fail", registers="fail"))
    assert figures["failures"] == 2
    assert figures["failed"] == ["wake", "registers"]
    lines = figure_lines(figures, 0, 1.5)
    assert "missed: wake" in lines and "missed: registers" in lines
    assert "failures = 2" in lines


def test_failed_calibration_case_is_not_a_calibration_count():
    figures = summarise(NAMES, records(calibration_fine_dead="fail"))
    assert figures["calibration_fail_cases"] == 0
    assert figures["failures"] == 1


def test_crash_raises():
    with pytest.raises(BenchCrash, match="crashed: wake"):
        summarise(NAMES, records(wake="crash"))


def test_missing_case_raises():
    with pytest.raises(BenchCrash, match="no verdict from registers"):
        summarise(NAMES, records()[:-1])


def test_duplicate_and_unknown_cases_raise():
    with pytest.raises(BenchCrash, match="twice"):
        summarise(NAMES, records() + [CaseRecord("wake", "pass")])
    with pytest.raises(BenchCrash, match="not in the case list"):
        summarise(NAMES, records() + [CaseRecord("other", "pass")])


def test_unknown_status_is_refused():
    with pytest.raises(ValueError):
        CaseRecord("wake", "passed")


def test_records_round_trip(tmp_path):
    path = tmp_path / "cases.jsonl"
    for record in records(wake="fail"):
        record.notes = [f"{record.name} note"]
        write_record(path, record)
    back = read_records(path)
    assert [record.notes for record in back] == [[f"{name} note"] for name in NAMES]
    assert [(record.name, record.status) for record in back] == [(name, "fail" if name == "wake" else "pass")
                                                                 for name in NAMES]
    assert summarise(NAMES, back)["failures"] == 1


def test_garbled_record_raises(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text('{"name": "wake", "status": "pass"}\n{"name": "registers"\n')
    with pytest.raises(BenchCrash, match="garbled"):
        read_records(path)


def test_figure_lines_order_and_values():
    lines = figure_lines(summarise(NAMES, records()), 3, 2.345)
    assert lines == ["failures = 0", "calibration_fail_cases = 1", "unknown_outputs = 3", "cases = 4",
                     "cpu_minutes = 2.35"]


def test_unknown_outputs_parsing():
    assert unknown_outputs("reset test\nunknown_outputs = 0\n") == 0
    assert unknown_outputs("unknown_outputs = 12") == 12
    with pytest.raises(BenchCrash):
        unknown_outputs("no figure here")
    with pytest.raises(BenchCrash):
        unknown_outputs("unknown_outputs = 1\nunknown_outputs = 0\n")
    with pytest.raises(BenchCrash):
        unknown_outputs("unknown_outputs = x")


def test_bench_without_simulator_exits_non_zero(tmp_path):
    """A run that cannot simulate must fail, never print a clean failure count."""
    root = Path(__file__).resolve().parents[1]
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(root / "bench" / "logic.py")], cwd=root, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
