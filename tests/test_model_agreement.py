"""Model against loop: error measure"""

import math
from dataclasses import replace

import numpy as np
import pytest

from model import analysis, model_error_pct, params, settling_window, wake_response
from model.analysis import settle_time

STEP = 8e-12


def test_identical_responses_give_zero():
    errors = np.linspace(40e-12, 0, 50)
    assert model_error_pct(errors, errors, STEP) == 0.0


def test_known_offset_gives_its_share_of_the_first_error():
    loop = np.linspace(40e-12, 0, 50)
    assert model_error_pct(loop + 4e-12, loop, STEP) == pytest.approx(10.0)
    assert model_error_pct(loop, loop + 8e-12, STEP) == pytest.approx(8e-12 / 48e-12 * 100)
    assert model_error_pct(-loop - 4e-12, -loop, STEP) == pytest.approx(10.0)


def test_rms_not_mean():
    loop = np.zeros(12)
    loop[0] = 30e-12
    model = loop + np.array([3e-12, -3e-12] * 6)
    assert model_error_pct(model, loop, STEP) == pytest.approx(10.0)


def test_window_ends_where_the_loop_stays_within_one_step():
    loop = np.array([40, 30, 20, 12, 9, 7, -5, 3, 2, 1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0]) * 1e-12
    # the last error beyond 8 ps is cycle 4 (9 ps), so the window is cycles 0 to 4, then at least ten
    assert settling_window(loop, STEP) == 10
    assert settling_window(loop, STEP, minimum=3) == 5
    assert settling_window(loop, 6e-12, minimum=3) == 6
    late = loop.copy()
    late[15] = -9e-12
    assert settling_window(late, STEP) == 16
    assert settling_window(np.full(20, 20e-12), STEP) == 20


def test_settled_tail_is_left_out():
    loop = np.concatenate([np.linspace(40e-12, 10e-12, 12), np.zeros(40)])
    model = loop.copy()
    model[:12] += 4e-12
    model[12:] += 4e-12
    # the whole run would give 10%; the window is the first 12 cycles, where the model is 4 ps off
    assert model_error_pct(model, loop, STEP) == pytest.approx(10.0)
    model[12:] = loop[12:]
    assert model_error_pct(model, loop, STEP) == pytest.approx(10.0)


@pytest.mark.parametrize("model, loop, step", [
    ([], [], STEP),
    ([1e-12, 2e-12], [1e-12], STEP),
    ([1e-12, math.nan], [1e-12, 2e-12], STEP),
    (["a", "b"], [1e-12, 2e-12], STEP),
    ([[1e-12], [2e-12]], [[1e-12], [2e-12]], STEP),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
    ([1e-12, 2e-12], [1e-12, 2e-12], -STEP),
    ([1e-12, 2e-12], [0.0, 2e-12], STEP),
    (None, [1e-12], STEP),
])
def test_garbled_input_raises(model, loop, step):
    with pytest.raises(ValueError):
        model_error_pct(model, loop, step)


def corner_response(name, residual, gain, jitter=0.0, seed=0, cycles=50, f_ref=400e6):
    """The model's wake with the stated step against the residual, at a multiple of the ideal gains."""
    corner = params.corner(name)
    band, fine = corner.locked_code(16 * f_ref)
    kp, ki = analysis.ideal_gains(corner, f_ref, params.Registers().for_reference(f_ref))
    registers = replace(params.Registers().for_reference(f_ref), kp=max(1, round(kp * gain)),
                        ki=max(1, round(ki * gain)), kick=0xFFFF, wake4_len=0, wake2_len=cycles + 1)
    step = 40e-12 if residual < 0 else -40e-12
    errors = wake_response(corner, f_ref, band, round(fine), round(fine * 64) * 64, registers.kp, registers.ki,
                           restart_error=residual, step=step, cycles=cycles, registers=registers,
                           jitter=jitter, seed=seed)
    return errors, corner.step


# The loop's response is stood for by the model at its own gain with 1 ps of reference jitter,
# on the corner files kept with the tests, with the restart residuals of the cycles bench at
# 400 MHz (tt +6.46 ps, ff_cold -20.9 ps).
GAIN_CASES = [
    ("tt", 6.46e-12),
    pytest.param("ff_cold", -20.9e-12, marks=pytest.mark.xfail(
        reason="listed miss: the noiseless ff_cold loop parks near the top of the +1 bin, 7 ps against a "
               "7.31 ps step, so the window runs 40 to 49 cycles and half the gain scores about 18%",
        strict=False)),
]


@pytest.mark.parametrize("name, residual", GAIN_CASES)
def test_half_and_twice_the_gain_fail_and_the_own_gain_passes(name, residual):
    loop, step = corner_response(name, residual, 1.0, jitter=1e-12, seed=1)
    own = model_error_pct(corner_response(name, residual, 1.0)[0], loop, step)
    half = model_error_pct(corner_response(name, residual, 0.5)[0], loop, step)
    twice = model_error_pct(corner_response(name, residual, 2.0)[0], loop, step)
    assert abs(loop[0]) > 40e-12
    assert own < 20 < min(half, twice)


def test_settle_time_takes_the_last_excursion():
    times = np.arange(10) * 1.0
    errors = np.array([[30, 10, 30, 10, 10, 10, 10, 10, 10, 10],
                       [10, 10, 10, 10, 10, 10, 10, 40, 10, 10]]) * 1e-12
    assert list(settle_time(times[None, :].repeat(2, 0), errors)) == [3.0, 8.0]
    never = np.full((1, 10), 30e-12)
    assert np.isnan(settle_time(times[None, :], never)[0])
    with pytest.raises(ValueError):
        settle_time(times[None, :5], errors)
