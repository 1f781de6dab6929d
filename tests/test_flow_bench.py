"""Flow bench's call of the stock flow"""

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture()
def flow_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_stock_flow_runs_as_a_make_of_its_own(flow_bench, tmp_path, monkeypatch):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=fifo:/tmp/nokit")
    monkeypatch.setenv("MFLAGS", "-j2")
    monkeypatch.setenv("MAKELEVEL", "1")
    seen = {}

    def run(command, **options):
        seen.update(options, command=command)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(flow_bench.subprocess, "run", run)
    flow_bench.run_flow(tmp_path)
    environment = seen["env"]
    print(seen["command"][:4], environment["OMP_WAIT_POLICY"])
    assert seen["command"][:4] == ["nice", "-n", "-15", "make"]
    assert environment["OMP_WAIT_POLICY"] == "PASSIVE"
    print(sorted(name for name in environment if name.startswith("MAKE") or name == "MFLAGS"))
    assert "MAKEFLAGS" not in environment and "MFLAGS" not in environment and "MAKELEVEL" not in environment
    assert environment["FLOW_HOME"] == str(flow_home)


def test_a_failed_flow_fails_the_bench(flow_bench, tmp_path, monkeypatch):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setattr(flow_bench.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 2))
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.run_flow(tmp_path)


def test_the_bench_prints_its_cpu_minutes(flow_bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_SHARED", str(tmp_path / "shared"))
    monkeypatch.setattr(flow_bench, "run_flow", lambda work: None)
    monkeypatch.setattr(flow_bench, "flow_figures",
                        lambda *folders: ({"route_violations": 0}, {"slow": "setup", "fast": "hold"}))
    assert flow_bench.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert re.search(r"^route_violations = 0$", printed, re.M)
    assert re.search(r"^cpu_minutes = [0-9]+\.[0-9]{2}$", printed, re.M)
