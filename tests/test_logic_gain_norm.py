"""Gain normalisation against a phase model in Icarus"""

import re

import pytest

from logic_bench import build, run

ALPHA, BETA = 3703, 3347
# The model's TDC step (ps) and the walk's step (LSB)
STEP, WALK = 12.0, 16


@pytest.fixture(scope="module")
def normalise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain_norm")
    program = build(folder, "gain_norm_tb.sv", "gain_norm_tb")

    def simulate(name, **arguments):
        text = run(program, folder, name, [f"+{key}={value}" for key, value in arguments.items()])
        result = re.search(r"^result (\d+) (\d+) (\d+) (\d+) (\d+) (\d+) (\d+)$", text, re.MULTILINE)
        walk = re.search(r"^walk (\d+) (\d+) (-?\d+) (-?\d+)$", text, re.MULTILINE)
        after = re.search(r"^after (\d+) (\d+) (\d+)$", text, re.MULTILINE)
        if not (result and walk and after):
            raise AssertionError(f"gain normalisation run {name} printed no result:\n{text}")
        found = dict(zip(("done", "failed", "kp", "ki", "sum", "pairs", "cycles"), map(int, result.groups())))
        found.update(zip(("lowest", "highest", "most_negative", "most_positive"), map(int, walk.groups())))
        found["cleared"] = after.groups() == ("0", "0", "0")
        return found

    return simulate


@pytest.mark.parametrize("gain, steps", [(0.75, 1), (1.5, 2)])
def test_known_slope(normalise, gain, steps):
    # gain ps per LSB per cycle: 16 LSB move the phase by whole TDC steps a cycle
    found = normalise(f"slope{steps}", gain=gain)
    assert found["done"] == 1 and found["failed"] == 0
    assert found["pairs"] == 64 and found["sum"] == 2 * steps * 64
    assert found["kp"] == ALPHA // (128 * steps) and found["ki"] == BETA // (128 * steps)
    # A triangle about the held code, inside the linear range
    assert (found["lowest"], found["highest"]) == (600 - WALK, 600 + WALK)
    assert found["most_negative"] <= -6 and found["most_positive"] >= 6
    assert found["cleared"]


def test_fractional_slope(normalise):
    found = normalise("half", gain=0.375)
    assert found["failed"] == 0
    slope = found["sum"] / (16 * found["pairs"])
    assert slope == pytest.approx(0.375 * 2 / STEP, rel=0.1)
    assert found["kp"] == ALPHA * found["pairs"] // (64 * found["sum"])
    assert found["ki"] == BETA * found["pairs"] // (64 * found["sum"])


def test_at_least_32_pairs(normalise):
    found = normalise("short", gain=0.75, samples=8)
    assert found["pairs"] == 32 and found["failed"] == 0


@pytest.mark.parametrize("cycle", [20, 31])
def test_saturated_sample_fails(normalise, cycle):
    found = normalise(f"saturated{cycle}", gain=0.75, saturate=cycle)
    assert found["done"] == 1 and found["failed"] == 1
    assert (found["kp"], found["ki"]) == (0, 0)
    assert found["cycles"] < 40


@pytest.mark.parametrize("name, arguments", [
    ("kp_high", dict(gain=0.75, alpha=65535)),
    ("ki_zero", dict(gain=0.75, beta=100)),
    ("slope_low", dict(gain=0.02)),
    ("leg_long", dict(gain=0.02, samples=255)),
])
def test_slope_out_of_range_fails(normalise, name, arguments):
    found = normalise(name, **arguments)
    assert found["done"] == 1 and found["failed"] == 1
    assert (found["kp"], found["ki"]) == (0, 0)
    assert found["cleared"]


def test_long_leg_stops_at_128_cycles(normalise):
    found = normalise("leg_timeout", gain=0.02, samples=255)
    # The start edge and the first sample of the leg make no pair, and the 128th edge fails
    assert found["pairs"] == 126
