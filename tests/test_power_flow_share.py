"""One flow run shared by the flow and power benches"""

import importlib.util
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture()
def flow_bench(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("flow_bench_share", ROOT / "bench" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    # Point the inputs at a small tree of their own
    tree = tmp_path / "tree"
    (tree / "rtl").mkdir(parents=True)
    (tree / "flow").mkdir()
    (tree / "rtl" / "top.sv").write_text("module top; endmodule\n")
    (tree / "flow" / "config.mk").write_text("export DESIGN_NAME = top\n")
    monkeypatch.setattr(module, "ROOT", tree)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    monkeypatch.delenv("FLOW_SHARED", raising=False)
    return module


def fake_flow(calls, pause=0.0):
    def run(work):
        calls.append(work)
        time.sleep(pause)
        (Path(work) / "results.txt").write_text("routed\n")
    return run


def test_the_key_follows_every_input(flow_bench, monkeypatch):
    first = flow_bench.flow_key()
    assert flow_bench.flow_key() == first
    keys = {first}

    # RTL, flow folder and $FLOW_HOME each move it
    (flow_bench.ROOT / "rtl" / "top.sv").write_text("module top; wire a; endmodule\n")
    keys.add(flow_bench.flow_key())
    (flow_bench.ROOT / "flow" / "config.mk").write_text("export DESIGN_NAME = top\nexport X = 1\n")
    keys.add(flow_bench.flow_key())
    (flow_bench.ROOT / "rtl" / "extra.sv").write_text("module extra; endmodule\n")
    keys.add(flow_bench.flow_key())
    monkeypatch.setenv("FLOW_HOME", "/elsewhere")
    keys.add(flow_bench.flow_key())
    print(sorted(keys))
    assert len(keys) == 5


def test_the_second_caller_reads_the_first_run(flow_bench, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(flow_bench, "run_flow", fake_flow(calls))
    first = flow_bench.routed_results(tmp_path / "shared")
    second = flow_bench.routed_results(tmp_path / "shared")
    assert first == second and len(calls) == 1
    assert (first / "flow.done").is_file() and (first / "results.txt").is_file()


def test_a_caller_waits_on_a_run_in_progress(flow_bench, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(flow_bench, "run_flow", fake_flow(calls, pause=1.0))
    found = {}

    # Two benches at once: one runs the flow, the other waits for its marker
    def bench(name):
        found[name] = (flow_bench.routed_results(tmp_path / "shared"), time.monotonic())
    threads = [threading.Thread(target=bench, args=(name,)) for name in ("flow", "power")]
    started = time.monotonic()
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    print({name: round(at - started, 2) for name, (_, at) in found.items()})
    assert len(calls) == 1
    assert found["flow"][0] == found["power"][0]
    assert min(at for _, at in found.values()) - started >= 1.0


def test_an_interrupted_run_runs_again(flow_bench, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(flow_bench, "run_flow", fake_flow(calls))
    work = tmp_path / "shared" / flow_bench.flow_key()
    work.mkdir(parents=True)
    (work / "results.txt").write_text("half\n")
    assert flow_bench.routed_results(tmp_path / "shared") == work
    assert len(calls) == 1 and (work / "results.txt").read_text() == "routed\n"


def test_a_failed_run_fails_the_next_caller_at_once(flow_bench, tmp_path, monkeypatch):
    calls = []

    def failing(work):
        calls.append(work)
        raise flow_bench.FlowReportError("the flow failed, see make.log")

    monkeypatch.setattr(flow_bench, "run_flow", failing)
    for _ in range(2):
        with pytest.raises(flow_bench.FlowReportError, match="make.log"):
            flow_bench.routed_results(tmp_path / "shared")
    assert len(calls) == 1
    assert not (tmp_path / "shared" / flow_bench.flow_key() / "flow.done").exists()
