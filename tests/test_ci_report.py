"""Bench costs read from a signoff run"""

import json
import os

import pytest

from nenuphar import ci_report
from nenuphar.figures import RunError


def bench_log(out, bench, corner, text, minutes):
    """A bench log whose last write is minutes after its creation."""
    log = out / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    born, _ = ci_report.log_times(log)
    os.utime(log, (born + 60 * minutes, born + 60 * minutes))
    return log


def test_cost_known_answer(tmp_path):
    print("a bench that printed its CPU minutes twice and wrote its log over three minutes")
    log = bench_log(tmp_path, "dco", "tt", "cpu_minutes = 1.50\nband 3\ncpu_minutes = 12.75\n", 3)
    cpu, wall = ci_report.bench_cost(log)
    assert cpu == pytest.approx(12.75)
    assert wall == pytest.approx(3.0, abs=1 / 60)


def test_costs_and_longest_in_both_orders(tmp_path):
    bench_log(tmp_path, "dco", "tt", "cpu_minutes = 5.00\n", 2)
    bench_log(tmp_path, "loop", "tt", "cpu_minutes = 20.00\n", 9)
    bench_log(tmp_path, "tdc", "tt", "cpu_minutes = 8.00\n", 4)
    costs = ci_report.bench_costs(tmp_path)
    assert [(bench, round(cpu)) for bench, _, cpu, _ in costs] == [("dco", 5), ("loop", 20), ("tdc", 8)]
    for order in (costs, list(reversed(costs))):
        lines = ci_report.report_lines(order, {"spec": 600.0, "faults": 300.0})
        assert "CPU minutes in all benches: 33.00" in lines
        assert any(line.startswith("longest bench: loop at tt, 9.0") for line in lines)
        assert "signoff check faults: 300 s of wall time" in lines


def test_check_seconds_known_answer(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 1834.5}, "faults": {"seconds": 612.0}}}))
    assert ci_report.check_seconds(report) == {"spec": 1834.5, "faults": 612.0}


@pytest.mark.parametrize("text", [
    '{"checks": {"spec": {"seconds": 10}}}',
    '{"checks": {"spec": {"seconds": "ten"}, "faults": {"seconds": 1}}}',
    '{"verdict": "OPEN"}',
    '{"checks": ',
])
def test_garbled_report_fails(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(RunError):
        ci_report.check_seconds(report)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(RunError):
        ci_report.check_seconds(tmp_path / "report.json")
    with pytest.raises(RunError):
        ci_report.bench_costs(tmp_path)
    log = bench_log(tmp_path, "dco", "tt", "dco bench failed: no waveform\n", 1)
    with pytest.raises(RunError):
        ci_report.bench_cost(log)
    with pytest.raises(RunError):
        ci_report.bench_cost(tmp_path / "spec" / "tdc" / "tt" / "command.log")


def test_main_fails_on_a_run_without_report(tmp_path, capsys):
    bench_log(tmp_path, "dco", "tt", "cpu_minutes = 5.00\n", 2)
    assert ci_report.main(["ci_report", str(tmp_path)]) == 1
    assert "report.json is missing" in capsys.readouterr().err
