"""Linear loop, closed form and bandwidth measurement"""

import math

import numpy as np
import pytest

from model import analysis, linear

F_REF = 300e6
ALPHA = 0.72 * 2 * math.pi * 5e6 / F_REF
BETA = ALPHA ** 2 / 4
MEASURE = 4096
SETTLE = 400


def measured(alpha, beta):
    """Bandwidth and peaking of the simulated linear loop, by lock-in at each tone."""
    bins = np.unique(np.maximum(1, np.round(analysis.TONE_FREQUENCIES / F_REF * MEASURE)))
    frequency = bins * F_REF / MEASURE
    index = np.arange(SETTLE + MEASURE)
    reference = 1e-12 * np.sin(2 * np.pi * frequency[:, None] / F_REF * index[None, :])
    output = linear.simulate(alpha, beta, reference)[:, SETTLE:]
    response = [20 * np.log10(abs(analysis.transfer(output[k], 1e-12, f, F_REF, 2 * np.pi * f / F_REF * SETTLE)))
                for k, f in enumerate(frequency)]
    return analysis.response_figures(frequency, response)


def test_design_targets_give_five_megahertz():
    for f_ref in (300e6, 350e6, 400e6):
        alpha = 0.72 * 2 * math.pi * 5e6 / f_ref
        width, peaking = linear.bandwidth(alpha, alpha ** 2 / 4, f_ref)
        assert width == pytest.approx(5e6, rel=0.03)
        assert 1.2 < peaking < 1.5


def test_closed_loop_is_unity_at_low_frequency_and_stable():
    assert abs(linear.closed_loop(ALPHA, BETA, F_REF, 1e3)) == pytest.approx(1, abs=1e-3)
    assert np.max(np.abs(linear.poles(ALPHA, BETA))) < 1


def test_simulated_loop_matches_the_closed_form():
    width, peaking = measured(ALPHA, BETA)
    expected, expected_peaking = linear.bandwidth(ALPHA, BETA, F_REF)
    assert width == pytest.approx(expected, rel=0.03)
    assert peaking == pytest.approx(expected_peaking, abs=0.1)


def test_doubled_gain_is_caught():
    single, _ = measured(ALPHA, BETA)
    double, _ = measured(2 * ALPHA, 2 * BETA)
    assert double / single > 1.7
    assert not 3.75e6 <= double <= 6.25e6


def test_crossing_known_answer_and_bad_input():
    frequency = np.array([1.0, 10.0, 100.0])
    assert linear.crossing(frequency, [0.0, -2.0, -4.0]) == pytest.approx(math.sqrt(1000))
    with pytest.raises(ValueError):
        linear.crossing(frequency, [0.0, -1.0])
    with pytest.raises(ValueError):
        linear.crossing(frequency, [0.0, -1.0, -2.0])
    with pytest.raises(ValueError):
        linear.crossing(frequency, [0.0, math.nan, -4.0])
    with pytest.raises(ValueError):
        linear.crossing(frequency[::-1], [0.0, -2.0, -4.0])


def test_lock_in_rejects_other_tones():
    index = np.arange(1000)
    signal = np.sin(2 * np.pi * 0.01 * index) + 0.5 * np.cos(2 * np.pi * 0.05 * index)
    assert abs(analysis.lock_in(signal, 0.01, 1.0)) == pytest.approx(1, abs=1e-9)
    assert abs(analysis.lock_in(signal, 0.05, 1.0)) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(ValueError):
        analysis.lock_in([], 0.01, 1.0)
