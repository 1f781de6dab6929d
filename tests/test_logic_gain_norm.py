"""Gain normalisation in Icarus, against a phase model and the loop model's fit"""

import random
import re
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from logic_bench import build, run
from model import logic as model
from model.loop import Loop

ALPHA, BETA, KICK = 3703, 3347, 2048
# The phase model's TDC step (ps), the walk's step (LSB) and the held code
STEP, WALK, CENTRE = 12.0, 16, 600


@pytest.fixture(scope="module")
def normalise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain_norm")
    program = build(folder, "gain_norm_tb.sv", "gain_norm_tb")

    def simulate(name, sequence=None, **arguments):
        if sequence is not None:
            stimulus = folder / f"{name}.txt"
            padding = [(1, 0)] * (2001 - len(sequence))
            stimulus.write_text("".join(f"{error} {int(saturated)}\n" for error, saturated in sequence + padding))
            arguments["stimulus"] = stimulus
        text = run(program, folder, name, [f"+{key}={value}" for key, value in arguments.items()])
        result = re.search(r"^result (\d+) (\d+) (\d+) (\d+) (-?\d+) (\d+) (\d+) (\d+)$", text, re.MULTILINE)
        walk = re.search(r"^walk (\d+) (\d+) (-?\d+) (-?\d+)$", text, re.MULTILINE)
        after = re.search(r"^after (\d+) (\d+) (\d+)$", text, re.MULTILINE)
        edges = re.findall(r"^edge (\d+) (-?\d+) (\d+) (\d+) (\d+) (\d+) (\d+)$", text, re.MULTILINE)
        if not (result and walk and after and edges):
            raise AssertionError(f"gain normalisation run {name} printed no result:\n{text}")
        found = dict(zip(("done", "failed", "kp", "ki", "sum", "pairs", "cycles", "weight"),
                         map(int, result.groups())))
        found.update(zip(("lowest", "highest", "most_negative", "most_positive"), map(int, walk.groups())))
        found["cleared"] = after.groups() == ("0", "0", "0")
        found["edges"] = [tuple(map(int, edge[1:])) for edge in edges]
        return found

    return simulate


def model_fit(samples, integrator=CENTRE * 4096 + 100, alpha=ALPHA, beta=BETA, norm_samples=64, kick=KICK):
    """The model's walk and fit over a sample sequence, one walking edge a sample."""
    one = np.ones(1, dtype=bool)
    state = SimpleNamespace(integrator=np.array([integrator]))
    for name in ("walk_up", "leg_start", "last_valid", "anchored", "reversed", "walk_failed"):
        setattr(state, name, np.zeros(1, dtype=bool))
    for name in ("leg_length", "last_sample", "slope_sum", "slope_pairs"):
        setattr(state, name, np.zeros(1, dtype=np.int64))
    Loop._start_walk(state, one)
    fines = []
    for index, (error, saturated) in enumerate(samples):
        fine = Loop._walk(state, np.array([error]), np.array([bool(saturated)]), one)
        fines.append(int(fine[0]))
        if state.reversed[0] and state.slope_pairs[0] >= norm_samples or state.walk_failed[0]:
            kp, ki, failed = model.normalised_gains(alpha, beta, state.slope_sum, state.slope_pairs)
            failed = bool(failed[0] or state.walk_failed[0])
            weight = int(model.unit_weight(kick, kp)[0]) if not failed else None
            return dict(fines=fines, finish=index, sum=int(state.slope_sum[0]), pairs=int(state.slope_pairs[0]),
                        kp=0 if failed else int(kp[0]), ki=0 if failed else int(ki[0]), failed=int(failed),
                        weight=weight)
    raise AssertionError("the model's walk never finished")


def check_against_model(found, **settings):
    """Replay the samples that the RTL saw through the model's walk and compare every edge."""
    edges = found["edges"]
    fit = model_fit([(error, saturated) for error, saturated, *_ in edges], **settings)
    finish = fit["finish"]
    walking = [walking for _, _, walking, *_ in edges]
    fines = [fine for _, _, _, fine, *_ in edges]
    assert walking[:finish] == [1] * finish and walking[finish] == 0
    assert fines[:finish] == fit["fines"][:finish]
    assert (found["sum"], found["pairs"], found["failed"]) == (fit["sum"], fit["pairs"], fit["failed"])
    assert (found["kp"], found["ki"]) == (fit["kp"], fit["ki"])
    if not fit["failed"]:
        assert found["weight"] == fit["weight"]
    print(f"  model agrees over {finish + 1} walking edges: sum {fit['sum']} pairs {fit['pairs']} "
          f"kp {fit['kp']} ki {fit['ki']} failed {fit['failed']}", file=sys.stderr)
    return fit


@pytest.mark.parametrize("gain, steps", [(0.75, 1), (1.5, 2)])
def test_known_slope(normalise, gain, steps):
    # gain ps per LSB per cycle: 16 LSB move the phase by whole TDC steps a cycle
    found = normalise(f"slope{steps}", gain=gain)
    assert found["done"] == 1 and found["failed"] == 0
    assert 64 <= found["pairs"] < 64 + 8 and found["sum"] == 2 * steps * found["pairs"]
    assert found["kp"] == (ALPHA + 64 * steps) // (128 * steps)
    assert found["ki"] == (BETA + 64 * steps) // (128 * steps)
    assert found["weight"] == min(64, KICK // found["kp"])
    # A triangle about the held code, inside the linear range
    assert (found["lowest"], found["highest"]) == (CENTRE - WALK, CENTRE + WALK)
    assert found["most_negative"] <= -6 and found["most_positive"] >= 6
    assert found["cleared"]
    check_against_model(found)


def test_fractional_slope(normalise):
    found = normalise("half", gain=0.375)
    assert found["failed"] == 0
    slope = found["sum"] / (16 * found["pairs"])
    assert slope == pytest.approx(0.375 * 2 / STEP, rel=0.1)
    assert found["kp"] == (ALPHA * found["pairs"] + 32 * found["sum"]) // (64 * found["sum"])
    assert found["ki"] == (BETA * found["pairs"] + 32 * found["sum"]) // (64 * found["sum"])
    check_against_model(found)


@pytest.mark.parametrize("gain, noise, seed", [(0.75, 6.0, 3), (0.5, 4.0, 4), (1.1, 8.0, 5), (0.3, 3.0, 6)])
def test_jittered_walk_against_the_model(normalise, gain, noise, seed):
    found = normalise(f"jitter{seed}", gain=gain, noise=noise, seed=seed, kick=2500)
    assert found["done"] == 1
    check_against_model(found, kick=2500)


def test_at_least_32_pairs(normalise):
    found = normalise("short", gain=0.75, samples=8)
    assert 32 <= found["pairs"] < 32 + 8 and found["failed"] == 0
    check_against_model(found, norm_samples=32)


@pytest.mark.parametrize("cycle", [0, 20, 31])
def test_saturated_sample_fails(normalise, cycle):
    found = normalise(f"saturated{cycle}", gain=0.75, saturate=cycle)
    assert found["done"] == 1 and found["failed"] == 1
    assert (found["kp"], found["ki"]) == (0, 0)
    assert found["cycles"] < 45
    fit = check_against_model(found)
    assert fit["finish"] == cycle + 1


@pytest.mark.parametrize("name, arguments", [
    ("kp_high", dict(gain=0.75, alpha=65535)),
    ("ki_zero", dict(gain=0.75, beta=50)),
    ("slope_low", dict(gain=0.02)),
    ("leg_long", dict(gain=0.02, samples=255)),
])
def test_slope_out_of_range_fails(normalise, name, arguments):
    found = normalise(name, **arguments)
    assert found["done"] == 1 and found["failed"] == 1
    assert (found["kp"], found["ki"]) == (0, 0)
    assert found["cleared"]
    settings = {"alpha": arguments.get("alpha", ALPHA), "beta": arguments.get("beta", BETA),
                "norm_samples": arguments.get("samples", 64)}
    check_against_model(found, **settings)


def test_long_leg_stops_at_128_cycles(normalise):
    found = normalise("leg_timeout", gain=0.02, samples=255)
    edges = found["edges"]
    fines = [fine for _, _, walking, fine, *_ in edges if walking]
    # The slow walk reverses once, and the next leg fails at its 129th edge
    reversal = fines.index(CENTRE + WALK)
    assert set(fines[:reversal]) == {CENTRE - WALK}
    assert len(fines) - reversal == 129
    assert found["failed"] == 1
    check_against_model(found, norm_samples=255)


def random_samples(generator, count, integrator):
    """Codes from a jittered phase that follows the model's own walk, with the odd saturation."""
    one = np.ones(1, dtype=bool)
    state = SimpleNamespace(integrator=np.array([integrator]))
    for name in ("walk_up", "leg_start", "last_valid", "anchored", "reversed", "walk_failed"):
        setattr(state, name, np.zeros(1, dtype=bool))
    for name in ("leg_length", "last_sample", "slope_sum", "slope_pairs"):
        setattr(state, name, np.zeros(1, dtype=np.int64))
    Loop._start_walk(state, one)
    held = int(model.integrator_code(integrator))
    slope = generator.uniform(0.1, 1.5)
    samples, phase, fine = [], generator.uniform(-3, 3), held
    for _ in range(count):
        phase -= slope * (fine - held) / WALK
        seen = phase + generator.gauss(0.0, 0.4)
        error = max(-15, min(15, 2 * int(np.floor(seen)) + 1))
        saturated = abs(seen) >= 8 or generator.random() < 0.003
        error = (15 if seen >= 0 else -15) if saturated else error
        samples.append((error, saturated))
        fine = int(Loop._walk(state, np.array([error]), np.array([saturated]), one)[0])
    return samples


def test_random_walks_against_the_model(normalise):
    outcomes = []
    for seed in range(12):
        generator = random.Random(100 + seed)
        integrator = generator.choice([0, 8 * 4096, generator.randint(0, (1 << 22) - 1), (1 << 22) - 1])
        settings = dict(integrator=integrator,
                        alpha=generator.choice([ALPHA, 2000, generator.randint(0, 65535)]),
                        beta=generator.choice([BETA, 1500, generator.randint(0, 65535)]),
                        norm_samples=generator.choice([32, 64, generator.randint(32, 255)]),
                        kick=generator.choice([KICK, generator.randint(0, 65535)]))
        samples = random_samples(generator, 1500, integrator)
        found = normalise(f"random{seed}", sequence=samples, integrator=integrator, alpha=settings["alpha"],
                          beta=settings["beta"], samples=settings["norm_samples"], kick=settings["kick"])
        assert found["done"] == 1
        outcomes.append(check_against_model(found, **settings)["failed"])
    # Both outcomes are covered
    assert 3 <= sum(outcomes) <= 9
