"""Model against loop: error measure"""

import math

import numpy as np
import pytest

from model import model_error_pct
from model.analysis import settle_time


def test_identical_responses_give_zero():
    errors = np.linspace(40e-12, 0, 50)
    assert model_error_pct(errors, errors, 40e-12) == 0.0


def test_known_offset_gives_its_share_of_the_step():
    loop = np.linspace(40e-12, 0, 50)
    assert model_error_pct(loop + 4e-12, loop, 40e-12) == pytest.approx(10.0)
    assert model_error_pct(loop, loop + 8e-12, -40e-12) == pytest.approx(20.0)


def test_rms_not_mean():
    loop = np.zeros(4)
    model = np.array([3e-12, -3e-12, 3e-12, -3e-12])
    assert model_error_pct(model, loop, 30e-12) == pytest.approx(10.0)


@pytest.mark.parametrize("model, loop, step", [
    ([], [], 40e-12),
    ([1e-12, 2e-12], [1e-12], 40e-12),
    ([1e-12, math.nan], [1e-12, 2e-12], 40e-12),
    (["a", "b"], [1e-12, 2e-12], 40e-12),
    ([[1e-12], [2e-12]], [[1e-12], [2e-12]], 40e-12),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
    (None, [1e-12], 40e-12),
])
def test_garbled_input_raises(model, loop, step):
    with pytest.raises(ValueError):
        model_error_pct(model, loop, step)


def test_settle_time_takes_the_last_excursion():
    times = np.arange(10) * 1.0
    errors = np.array([[30, 10, 30, 10, 10, 10, 10, 10, 10, 10],
                       [10, 10, 10, 10, 10, 10, 10, 40, 10, 10]]) * 1e-12
    assert list(settle_time(times[None, :].repeat(2, 0), errors)) == [3.0, 8.0]
    never = np.full((1, 10), 30e-12)
    assert np.isnan(settle_time(times[None, :], never)[0])
    with pytest.raises(ValueError):
        settle_time(times[None, :5], errors)
