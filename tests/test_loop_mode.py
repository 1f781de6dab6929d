"""Loop bench's choice of oscillator and divider"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_transistors_at_typical_and_fitted_elsewhere(loop_bench, monkeypatch):
    monkeypatch.delenv("LOOP_MODE", raising=False)
    assert loop_bench.mode_for("tt") == "transistors"
    assert loop_bench.mode_for("ss_hot") == "behavioural"
    assert loop_bench.mode_for("ff_cold") == "behavioural"


def test_the_variable_sets_every_corner(loop_bench, monkeypatch):
    monkeypatch.setenv("LOOP_MODE", "transistors")
    assert loop_bench.mode_for("ss_hot") == "transistors"
    monkeypatch.setenv("LOOP_MODE", "behavioural")
    assert loop_bench.mode_for("tt") == "behavioural"


def test_an_unknown_mode_fails(loop_bench, monkeypatch):
    monkeypatch.setenv("LOOP_MODE", "transistor")
    with pytest.raises(ValueError):
        loop_bench.mode_for("ss_hot")


def test_the_largest_step_is_two_ps_unless_set(loop_bench, monkeypatch):
    monkeypatch.delenv("LOOP_MAX_STEP_PS", raising=False)
    assert loop_bench.max_step() == pytest.approx(2e-12)
    monkeypatch.setenv("LOOP_MAX_STEP_PS", "1")
    assert loop_bench.max_step() == pytest.approx(1e-12)


@pytest.mark.parametrize("text", ["one", "0", "4", "-1"])
def test_a_garbled_or_outside_step_fails(loop_bench, monkeypatch, text):
    monkeypatch.setenv("LOOP_MAX_STEP_PS", text)
    with pytest.raises(ValueError):
        loop_bench.max_step()
