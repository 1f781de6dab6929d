"""Edge phase offset measurement"""

import numpy as np
import pytest

from nenuphar import phase

PERIOD = 2.5e-9


def square(delay, cycles=20, step=1e-12, vdd=0.7, edge=20e-12):
    time = np.arange(0, cycles * PERIOD, step)
    position = np.mod(time - delay, PERIOD)
    voltage = np.interp(position, [0, edge, PERIOD / 2, PERIOD / 2 + edge, PERIOD], [0, vdd, vdd, 0, 0])
    return time, voltage


def test_rising_crossings_of_known_edge():
    time, voltage = square(100e-12)
    edges = phase.crossings(time, voltage, 0.35)
    assert edges[0] == pytest.approx(110e-12, abs=0.05e-12)
    assert np.diff(edges) == pytest.approx(PERIOD, abs=0.05e-12)


def test_falling_crossings_half_period_later():
    time, voltage = square(100e-12)
    falling = phase.crossings(time, voltage, 0.35, rising=False)
    assert falling[0] == pytest.approx(100e-12 + PERIOD / 2 + 10e-12, abs=0.05e-12)


@pytest.mark.parametrize("skew", [37e-12, -23e-12])
def test_known_skew_both_signs(skew):
    time, ref = square(200e-12)
    _, fb = square(200e-12 + skew)
    offset = phase.static_offset(phase.crossings(time, ref, 0.35), phase.crossings(time, fb, 0.35), PERIOD, start=1e-9)
    assert offset == pytest.approx(skew, abs=0.1e-12)


def test_late_feedback_is_positive():
    reference = np.arange(10) * PERIOD
    feedback = reference + 5e-12
    assert np.all(phase.edge_errors(reference, feedback, PERIOD) > 0)
    assert np.all(phase.edge_errors(feedback, reference, PERIOD) < 0)


def test_window_average():
    reference = np.arange(10) * PERIOD
    feedback = reference + np.array([40, 30, 20, 10, 4, 2, 2, 2, 2, 2]) * 1e-12
    assert phase.static_offset(reference, feedback, PERIOD, start=5 * PERIOD - 1e-12) == pytest.approx(2e-12)


def test_missing_waveform_fails():
    with pytest.raises(phase.BadWaveform):
        phase.crossings([], [], 0.35)
    with pytest.raises(phase.BadWaveform):
        phase.static_offset(np.array([]), np.array([1e-9]), PERIOD, start=0)


def test_garbled_waveform_fails():
    with pytest.raises(phase.BadWaveform):
        phase.crossings([0, 1e-12, 0.5e-12], [0, 0.7, 0], 0.35)
    with pytest.raises(phase.BadWaveform):
        phase.crossings([0, 1e-12, 2e-12], [0, float("nan"), 0.7], 0.35)
    with pytest.raises(phase.BadWaveform):
        phase.crossings([0, 1e-12], [0, 0.7, 0.7], 0.35)


def test_edges_a_half_period_apart_are_refused():
    reference = np.arange(10) * PERIOD
    with pytest.raises(phase.BadWaveform):
        phase.edge_errors(reference, reference + PERIOD / 2, PERIOD)


def test_too_few_edges_in_window_fail():
    reference = np.arange(10) * PERIOD
    with pytest.raises(phase.BadWaveform):
        phase.static_offset(reference, reference + 1e-12, PERIOD, start=9 * PERIOD - 1e-12)
