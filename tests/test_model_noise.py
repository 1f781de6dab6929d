"""Noise split of the model: fb against ref, and the TDC's reading"""

import math
from dataclasses import replace

import numpy as np
import pytest

from model import Registers, analysis, linear
from model.loop import Loop, Noise, Runs, as_noise, noise_fields
from model.params import TAPS, corner

F_REF = 400e6
# a fine line, so the quantised loop runs nearly linear and its own limit cycle stays small
FINE_STEP = 2e-12
SIGMA = 3e-12
CYCLES = 12000
SKIP = 2000
RUNS = 8


@pytest.fixture(scope="module")
def fine():
    """The tt corner with a 2 ps line centred on equal edges, and the registers of a linear loop:
    the +-1 codes at full weight and no gain tracking."""
    tt = corner("tt")
    thresholds = (np.arange(TAPS) - (TAPS // 2 - 0.5)) * FINE_STEP
    found = replace(tt, thresholds=thresholds)
    registers = replace(Registers().for_reference(F_REF), kick=0xFFFF, track_enable=0)
    kp, ki = (int(round(gain)) for gain in analysis.ideal_gains(found, F_REF, registers))
    return found, replace(registers, kp=kp, ki=ki)


def locked_spread(fine, noise, seed=3):
    """rms of fb's error against ref and of the TDC's reading over a locked run (s)."""
    found, registers = fine
    runs = Runs([found] * RUNS, F_REF, [registers] * RUNS, seed=seed, **noise_fields([noise] * RUNS))
    band, code, integrator = analysis.locked_codes(found, F_REF)
    loop = Loop(runs, "lock", 1 / F_REF, 1, band, code, integrator, cycles=CYCLES, record=("error", "reading"))
    traces = loop.run().traces()
    error, reading = traces["error"][:, SKIP:], traces["reading"][:, SKIP:]
    return float(np.std(error)), float(np.std(reading))


def transfer_shares(fine):
    """sqrt of the mean of |H|^2 and of |1 - H|^2 over 0 to f_ref/2 at the loop's gains."""
    found, registers = fine
    alpha, beta = analysis.loop_gains(found, F_REF, registers.kp, registers.ki)
    frequency = np.linspace(1e3, F_REF / 2, 200001)
    closed = linear.closed_loop(float(alpha), float(beta), F_REF, frequency)
    return (math.sqrt(np.trapezoid(np.abs(closed) ** 2, frequency) / (F_REF / 2)),
            math.sqrt(np.trapezoid(np.abs(1 - closed) ** 2, frequency) / (F_REF / 2)))


def excess(spread, quiet):
    """The share of an rms that the noise adds to the noiseless loop's own."""
    return math.sqrt(max(spread ** 2 - quiet ** 2, 0.0))


@pytest.fixture(scope="module")
def quiet(fine):
    return locked_spread(fine, Noise())


def test_path_noise_moves_fb_through_h_and_the_reading_whole(fine, quiet):
    low, high = transfer_shares(fine)
    error, reading = locked_spread(fine, Noise(path=SIGMA))
    moved, read = excess(error, quiet[0]), excess(reading, quiet[1])
    print(f"path noise {SIGMA * 1e12:.1f} ps: fb against ref {moved * 1e12:.3f} ps, expected "
          f"{SIGMA * low * 1e12:.3f} (|H| share {low:.3f}); the reading {read * 1e12:.3f} ps, expected "
          f"{SIGMA * 1e12:.3f}; noiseless loop {quiet[0] * 1e12:.3f} ps")
    assert 0.15 < low < 0.35
    assert moved == pytest.approx(SIGMA * low, rel=0.25)
    assert read == pytest.approx(SIGMA, rel=0.1)
    # swapped, each would be about four times off
    assert read / moved > 3


def test_reference_jitter_moves_fb_and_the_reading_alike(fine, quiet):
    _, high = transfer_shares(fine)
    error, reading = locked_spread(fine, Noise(reference=SIGMA))
    moved, read = excess(error, quiet[0]), excess(reading, quiet[1])
    print(f"reference jitter {SIGMA * 1e12:.1f} ps: fb against ref {moved * 1e12:.3f} ps, the reading "
          f"{read * 1e12:.3f} ps, expected {SIGMA * high * 1e12:.3f} (|1 - H| share {high:.3f})")
    assert moved == pytest.approx(SIGMA * high, rel=0.1)
    assert read == pytest.approx(SIGMA * high, rel=0.1)


def test_feedback_jitter_moves_fb_and_the_reading_alike(fine, quiet):
    _, high = transfer_shares(fine)
    error, reading = locked_spread(fine, Noise(feedback=SIGMA))
    print(f"fb jitter {SIGMA * 1e12:.1f} ps: fb against ref {excess(error, quiet[0]) * 1e12:.3f} ps")
    assert error == reading
    assert excess(error, quiet[0]) == pytest.approx(SIGMA * high, rel=0.1)


def test_noise_rows_share_every_part_and_seeds_differ(fine):
    found, registers = fine
    noise = Noise(reference=1e-12, feedback=2e-12, path=3e-12)
    band, code, integrator = analysis.locked_codes(found, F_REF)

    def traces(seed, rows):
        runs = Runs([found] * 3, F_REF, [registers] * 3, seed=seed, noise_rows=rows, **noise_fields([noise] * 3))
        return Loop(runs, "lock", 1 / F_REF, 1, band, code, integrator, cycles=50,
                    record=("error", "reading")).run().traces()

    shared = traces(4, np.array([0, 0, 1]))
    assert np.array_equal(shared["reading"][0], shared["reading"][1])
    assert not np.array_equal(shared["reading"][0], shared["reading"][2])
    assert not np.array_equal(traces(5, np.array([0, 0, 1]))["reading"][0], shared["reading"][0])
    with pytest.raises(ValueError):
        traces(4, np.array([0, -1, 1]))


def test_real_noise_of_a_corner(fine):
    found, _ = fine
    gains = analysis.ideal_gains(found, F_REF, Registers().for_reference(F_REF))
    noise = analysis.loop_noise(found, F_REF, gains)
    parts = analysis.tdc_input_jitter(found, {F_REF: gains}, references=(F_REF,))[F_REF]
    print(f"tt at 400 MHz: reference {noise.reference * 1e12:.2f}, fb {noise.feedback * 1e12:.3f}, "
          f"path {noise.path * 1e12:.3f} ps")
    assert noise.reference == analysis.REFERENCE_JITTER
    assert noise.path == found.path_jitter["tdc"]
    assert noise.feedback == pytest.approx(math.sqrt(parts["ring"] ** 2 + parts["dac"] ** 2
                                                     + found.path_jitter["divider"] ** 2))
    assert noise.total == pytest.approx(math.sqrt(noise.reference ** 2 + noise.feedback ** 2 + noise.path ** 2))
    with pytest.raises(KeyError):
        analysis.loop_noise(replace(found, dco_noise=None), F_REF, gains)


def test_given_noise_is_taken_as_given(fine):
    found, _ = fine
    assert analysis.noise_of(2e-12, found, F_REF) == Noise(reference=2e-12)
    assert analysis.noise_of({F_REF: Noise(path=1e-12)}, found, F_REF) == Noise(path=1e-12)
    assert analysis.noise_of(None, found, F_REF) == analysis.loop_noise(found, F_REF)
    with pytest.raises(KeyError):
        analysis.noise_of({300e6: 1e-12}, found, F_REF)


@pytest.mark.parametrize("value", [-1e-12, float("nan"), float("inf"), "fast", True])
def test_garbled_noise_fails(value):
    with pytest.raises(ValueError):
        Noise(path=value)
    with pytest.raises(ValueError):
        as_noise(value)


@pytest.mark.parametrize("name", ["feedback_jitter", "path_jitter"])
def test_runs_refuse_garbled_edge_noise(fine, name):
    found, registers = fine
    for value in (-1e-12, float("nan")):
        with pytest.raises(ValueError):
            Runs([found], F_REF, [registers], **{name: value})


def draw_keys(order):
    keys = [("tt", 300e6, -60e-12, 0.003)] * 2 + [("tt", 400e6, 60e-12, -0.003)] * 2
    settled = [0.1e-6, 0.3e-6, 0.2e-6, 0.15e-6]
    late = [10e-12, 18e-12, 12e-12, 11e-12]
    read = [14e-12, 16e-12, 20e-12, 13e-12]
    index = list(order)
    return ([keys[k] for k in index], [settled[k] for k in index], [late[k] for k in index],
            [read[k] for k in index])


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (1, 0, 3, 2)])
def test_each_relock_case_takes_the_worst_of_its_draws(order):
    rows = analysis.worst_of_draws(*draw_keys(order))
    by_reference = {row["f_ref"]: row for row in rows}
    assert by_reference[300e6]["relock_us"] == pytest.approx(0.3)
    assert by_reference[300e6]["error_ps"] == pytest.approx(18)
    assert by_reference[300e6]["reading_ps"] == pytest.approx(16)
    assert by_reference[400e6]["relock_us"] == pytest.approx(0.2)
    assert by_reference[400e6]["error_ps"] == pytest.approx(12)
    assert by_reference[400e6]["reading_ps"] == pytest.approx(20)
    assert all(row["draws"] == 2 for row in rows)


def test_a_draw_that_never_settles_fails_its_case():
    keys, settled, late, read = draw_keys((0, 1, 2, 3))
    settled[1] = float("nan")
    rows = analysis.worst_of_draws(keys, settled, late, read)
    assert math.isnan(rows[0]["relock_us"]) and rows[1]["relock_us"] == pytest.approx(0.2)
    assert math.isinf(analysis.relock_by_corner(rows)["tt"][0])


@pytest.mark.parametrize("garbled", ["short", "nan", "empty"])
def test_worst_of_draws_refuses_garbled_runs(garbled):
    keys, settled, late, read = draw_keys((0, 1, 2, 3))
    if garbled == "short":
        late = late[:3]
    elif garbled == "nan":
        read[2] = float("nan")
    else:
        keys, settled, late, read = [], [], [], []
    with pytest.raises(ValueError):
        analysis.worst_of_draws(keys, settled, late, read)


def test_relock_judges_fb_against_ref_and_takes_every_draw():
    tt = corner("tt")
    registers = Registers()
    gains = {("tt", f): tuple(int(round(g)) for g in analysis.ideal_gains(tt, f, registers.for_reference(f)))
             for f in analysis.ENDS}
    path = analysis.relock([tt], registers, gains, noise=Noise(path=4e-12), draws=2)
    print(f"4 ps of path noise alone: fb against ref {path['relock_error_ps']:.2f} ps after 1 us, the reading "
          f"{path['reading_error_ps']:.2f} ps")
    assert path["relock_error_ps"] < path["reading_error_ps"] - 4
    assert all(row["draws"] == 2 for row in path["rows"]) and len(path["rows"]) == 8
    once = analysis.relock([tt], registers, gains, noise=Noise(path=4e-12), draws=1)
    print(f"one draw: {once['relock_error_ps']:.2f} ps")
    assert path["relock_error_ps"] >= once["relock_error_ps"]
    assert [row["error_ps"] for row in path["rows"]] >= [0] * 8
    for twice, alone in zip(path["rows"], once["rows"]):
        assert twice["error_ps"] >= alone["error_ps"] and twice["relock_us"] >= alone["relock_us"]
