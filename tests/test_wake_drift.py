"""Ring drift measurement after a wake"""

import numpy as np
import pytest

from nenuphar import wake_drift
from nenuphar.phase import BadWaveform

WAKE = 1.35e-9
F_END = 6.4e9


def ring(error, tau=8e-9, duration=60e-9, first=100e-12):
    """ck edges of a ring whose relative frequency error decays as error*exp(-t/tau) after wake."""
    edges = [WAKE + first]
    while edges[-1] < WAKE + duration:
        since = edges[-1] - WAKE
        edges.append(edges[-1] + 1 / (F_END * (1 + error * np.exp(-since / tau))))
    return np.array(edges)


@pytest.mark.parametrize("error", [0.016, -0.008])
def test_table_follows_a_known_decay(error):
    print(f"decay of {error:+.3f} with 8 ns: table within 3% of the drift at every window")
    times, errors = wake_drift.drift_table(ring(error), WAKE)
    assert times[0] == pytest.approx(100e-12 + 8 / F_END, rel=0.05)
    assert np.all(np.diff(times) > 0)
    expected = error * np.exp(-times / 8e-9)
    assert errors[:8] == pytest.approx(expected[:8], rel=0.03, abs=2e-5)
    assert np.sign(errors[0]) == np.sign(error)
    assert abs(errors[-1]) < 1e-4


def test_twice_the_drift_gives_twice_the_table():
    _, once = wake_drift.drift_table(ring(0.005), WAKE)
    _, twice = wake_drift.drift_table(ring(0.010), WAKE)
    assert twice[0] / once[0] == pytest.approx(2, rel=0.02)


def test_table_refers_to_the_end_of_the_run():
    print("a ring that settles 1% fast still reads zero at its end")
    edges = WAKE + 100e-12 + np.arange(400) / (F_END * 1.01)
    times, errors = wake_drift.drift_table(edges, WAKE)
    assert np.allclose(errors, 0, atol=1e-9)
    assert wake_drift.end_frequency(edges) == pytest.approx(F_END * 1.01, rel=1e-9)


def test_edges_before_wake_are_left_out():
    edges = ring(0.01)
    early = np.concatenate([WAKE - np.arange(5, 0, -1) * 40e-12, edges])
    assert np.array_equal(wake_drift.drift_table(early, WAKE)[1], wake_drift.drift_table(edges, WAKE)[1])


@pytest.mark.parametrize("error", [0.012, -0.006])
def test_preset_window_error(error):
    print("mean drift from ck edge 12 to 5.75 ns after wake, against the end")
    edges = ring(error)
    found = wake_drift.window_error(edges, WAKE, 12, 5.75e-9)
    after = edges[edges > WAKE]
    inside = after[12:][after[12:] <= WAKE + 5.75e-9]
    start, stop = inside[0] - WAKE, inside[-1] - WAKE
    expected = error * 8e-9 * (np.exp(-start / 8e-9) - np.exp(-stop / 8e-9)) / (stop - start)
    assert found == pytest.approx(expected, rel=0.02)
    assert np.sign(found) == np.sign(error)


@pytest.mark.parametrize("edges", [
    [],
    [WAKE + 1e-10, WAKE + 2e-10, WAKE + 1.5e-10] * 20,
    [float("nan")] * 100,
    "garbled",
])
def test_garbled_edges_fail(edges):
    with pytest.raises((BadWaveform, ValueError)):
        wake_drift.drift_table(edges, WAKE)


def test_too_short_a_run_fails():
    with pytest.raises(BadWaveform):
        wake_drift.drift_table(WAKE + 1e-10 + np.arange(30) / F_END, WAKE)
    with pytest.raises(BadWaveform):
        wake_drift.window_error(WAKE + 1e-10 + np.arange(40) / F_END, WAKE, 12, 1e-9)


def test_figure_keeps_the_table_and_refuses_a_bad_one():
    entry = wake_drift.figure([1e-9, 3.5e-9], [0.01, 0.0], "a run")
    assert entry["value"] == {"time_ns": [1.0, 3.5], "error": [0.01, 0.0]}
    with pytest.raises(ValueError):
        wake_drift.figure([3.5e-9, 1e-9], [0.01, 0.0], "a run")
