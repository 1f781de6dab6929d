"""Stock flow report figures"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nenuphar.flow_reports import (FlowReportError, flow_figures, read_corner_slacks, read_derate_pct,
                                   read_route_violations, worst_slack)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_flow_slacks_known_answers_in_ns():
    slacks = read_corner_slacks(CASES / "flow_corners.rpt")
    assert slacks["slow"]["setup"] == pytest.approx(0.08725)
    assert slacks["slow"]["hold"] == pytest.approx(0.0235)
    assert slacks["fast"]["setup"] == pytest.approx(0.01575)
    assert slacks["fast"]["hold"] == pytest.approx(0.03125)


def test_flow_slacks_same_from_a_report_in_ns():
    in_ps = read_corner_slacks(CASES / "flow_corners.rpt")
    in_ns = read_corner_slacks(CASES / "flow_corners_ns.rpt")
    for corner in in_ps:
        for check in in_ps[corner]:
            assert in_ns[corner][check] == pytest.approx(in_ps[corner][check])


def test_flow_worse_check_in_both_orders():
    slacks = read_corner_slacks(CASES / "flow_corners.rpt")
    assert worst_slack(slacks, "slow") == (pytest.approx(0.0235), "hold")
    assert worst_slack(slacks, "fast") == (pytest.approx(0.01575), "setup")


def test_flow_negative_slacks():
    slacks = read_corner_slacks(CASES / "flow_corners_negative.rpt")
    assert worst_slack(slacks, "slow") == (pytest.approx(-3.5709395), "setup")
    assert worst_slack(slacks, "fast") == (pytest.approx(-1.2059551), "setup")
    assert slacks["fast"]["hold"] == pytest.approx(-0.0085)


@pytest.mark.parametrize("name", ["flow_corners_garbled.rpt", "flow_corners_no_hold.rpt", "absent.rpt"])
def test_flow_bad_corner_report_fails(name):
    with pytest.raises(FlowReportError):
        read_corner_slacks(CASES / name)


@pytest.mark.parametrize("line", ["fb", "fb -12.5 ps", "No paths found.", "worst slack max -3.5"])
def test_flow_unknown_corner_line_fails(tmp_path, line):
    text = (CASES / "flow_corners.rpt").read_text().replace("fb                                     87.2500",
                                                            line)
    report = tmp_path / "6_corners.rpt"
    report.write_text(text)
    with pytest.raises(FlowReportError):
        read_corner_slacks(report)


def test_flow_slack_without_unit_fails(tmp_path):
    report = tmp_path / "6_corners.rpt"
    report.write_text((CASES / "flow_corners.rpt").read_text().replace(" time 1ps\n", ""))
    with pytest.raises(FlowReportError):
        read_corner_slacks(report)


def test_flow_unknown_corner_fails():
    with pytest.raises(FlowReportError):
        worst_slack(read_corner_slacks(CASES / "flow_corners.rpt"), "typical")


@pytest.mark.parametrize("name, percent", [("flow_final.sdc", 5.0), ("flow_final_early_less.sdc", 3.0),
                                           ("flow_final_late_less.sdc", 3.0)])
def test_flow_derate_known_answers(name, percent):
    assert read_derate_pct(CASES / name) == pytest.approx(percent)


@pytest.mark.parametrize("name", ["flow_final_no_late.sdc", "flow_final_garbled.sdc", "absent.sdc"])
def test_flow_bad_derate_fails(name):
    with pytest.raises(FlowReportError):
        read_derate_pct(CASES / name)


@pytest.mark.parametrize("name, count", [("flow_route.json", 0), ("flow_route_three.json", 3)])
def test_flow_route_violations(name, count):
    assert read_route_violations(CASES / name) == count


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json", "absent.json"])
def test_flow_bad_route_metrics_fail(name):
    with pytest.raises(FlowReportError):
        read_route_violations(CASES / name)


def folders(tmp_path):
    reports, results, logs = (tmp_path / name for name in ("reports", "results", "logs"))
    for folder in (reports, results, logs):
        folder.mkdir()
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_final.sdc", results / "6_final.sdc")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    return reports, results, logs


def test_flow_figures_from_one_run(tmp_path):
    figures, checks = flow_figures(*folders(tmp_path))
    assert figures == {"route_violations": 0, "slack_slow_ns": 0.0235, "slack_fast_ns": 0.0158,
                       "derate_pct": 5.0}
    assert checks == {"slow": "hold", "fast": "setup"}


@pytest.mark.parametrize("missing", ["reports/6_corners.rpt", "results/6_final.sdc", "logs/5_2_route.json"])
def test_flow_figures_fail_on_a_missing_report(tmp_path, missing):
    folders(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(FlowReportError):
        flow_figures(tmp_path / "reports", tmp_path / "results", tmp_path / "logs")


def test_flow_bench_fails_without_the_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"), SIGNOFF_DIR=str(tmp_path),
                       FLOW_SHARED=str(tmp_path / "shared"))
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "flow.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "slack_slow_ns" not in done.stdout
