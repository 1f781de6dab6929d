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


# DAC current after a wake
CURRENT = 1.2e-3


def dac_current(error, tau=0.4e-6, points=20000):
    """The DAC's current over the run of current_run's timing: steady from the operating point,
    off in standby, and after each wake off from steady by error*exp(-t/tau)."""
    sleeps, wakes, stop = wake_drift.sleep_times()
    time = np.linspace(0.0, stop, points)
    current = np.full(time.size, CURRENT)
    for asleep, awake in zip(sleeps, wakes):
        current[(time >= asleep) & (time < awake)] = 0.0
        after = time >= awake
        current[after] = CURRENT * (1 + error * np.exp(-(time[after] - awake) / tau))
    return time, current, wakes


@pytest.mark.parametrize("error", [2e-3, -1e-3])
def test_current_table_follows_a_known_decay(error):
    print(f"current {error * 100:+.2f}% at wake, decaying with 0.4 us: the table's windows average it")
    time, current, wakes = dac_current(error)
    times, errors = wake_drift.current_table(time, current, wakes)
    assert times[0] > wake_drift.FIRST_POINT and np.all(np.diff(times) > 0)
    assert times[-1] < wake_drift.LAST_AWAKE
    expected = error * np.exp(-times / 0.4e-6)
    assert errors == pytest.approx(expected, rel=0.05, abs=2e-6)
    assert np.sign(errors[0]) == np.sign(error)


def test_current_table_is_against_the_operating_point():
    print("a DAC that comes back 0.1% high and stays there reads +0.1% at every point")
    time, current, wakes = dac_current(0.0)
    current[time >= wakes[-1]] *= 1.001
    _, errors = wake_drift.current_table(time, current, wakes)
    assert errors == pytest.approx(np.full(errors.size, 1e-3), rel=1e-6)


@pytest.mark.parametrize("garbled", ["nan", "short", "no wake", "no current", "too short a run"])
def test_garbled_current_runs_fail(garbled):
    time, current, wakes = dac_current(1e-3)
    if garbled == "nan":
        current[100] = float("nan")
    elif garbled == "short":
        current = current[:-1]
    elif garbled == "no wake":
        wakes = []
    elif garbled == "no current":
        current[0] = 0.0
    else:
        keep = time < wakes[-1] + 5e-9
        time, current = time[keep], current[keep]
    with pytest.raises((BadWaveform, ValueError)):
        wake_drift.current_table(time, current, wakes)


def test_sensitivity_known_answer():
    # 0.6 MHz an LSB over 100 nA an LSB is 6 MHz/uA; 1 mA at 6.4 GHz then gives 0.9375
    assert wake_drift.sensitivity(0.6e6, 100e-9, 1e-3, 6.4e9) == pytest.approx(0.9375)
    assert wake_drift.sensitivity(0.6e6, 50e-9, 1e-3, 6.4e9) == pytest.approx(1.875)


@pytest.mark.parametrize("arguments", [(0.0, 1e-7, 1e-3, 6.4e9), (0.6e6, -1e-7, 1e-3, 6.4e9),
                                       (0.6e6, 1e-7, float("nan"), 6.4e9), (0.6e6, 1e-7, 1e-3, "fast"),
                                       (True, 1e-7, 1e-3, 6.4e9)])
def test_sensitivity_refuses_garbled_figures(arguments):
    with pytest.raises(ValueError):
        wake_drift.sensitivity(*arguments)


def test_drift_is_the_current_through_the_sensitivity():
    time, current, wakes = dac_current(1e-3)
    times, errors = wake_drift.current_table(time, current, wakes)
    drift_times, drift = wake_drift.current_drift(times, errors, 0.9)
    assert np.array_equal(drift_times, times)
    assert drift == pytest.approx(0.9 * errors)
    assert wake_drift.current_drift(times, errors, 1.8)[1] == pytest.approx(2 * drift)
    for gain in (0.0, -0.9, float("nan")):
        with pytest.raises(ValueError):
            wake_drift.current_drift(times, errors, gain)


def test_sleep_times_alternate():
    sleeps, wakes, stop = wake_drift.sleep_times()
    assert sleeps[0] < wakes[0] < sleeps[1] < wakes[1] < stop
    assert stop - wakes[-1] == pytest.approx(wake_drift.LAST_AWAKE)


def guide_times(lines):
    words = lines[0].split("pwl(", 1)[1].rstrip(")").split()
    return np.array([float(word) for word in words[0::2]]), np.array([float(word) for word in words[1::2]])


def test_edge_guide_places_points_around_each_edge():
    print("a point every 5 ps from 50 ps before to 400 ps after each of two edges")
    times, levels = guide_times(wake_drift.edge_guide([1e-6, 100e-12]))
    assert np.all(np.diff(times) > 0)
    for edge in (100e-12, 1e-6):
        near = times[(times >= edge - 50e-12 - 1e-15) & (times <= edge + 400e-12 + 1e-15)]
        assert near.size == 91
        assert np.allclose(np.diff(near), 5e-12)
    assert set(np.round(levels * 1e3).astype(int)) == {0, 1}
    assert not np.any((times > 600e-12) & (times < 1e-6 - 60e-12))


def test_edge_guide_keeps_close_edges_in_order():
    print("two edges 100 ps apart still give rising times")
    times, _ = guide_times(wake_drift.edge_guide([1e-9, 1.1e-9]))
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("edges, spacing", [([], 5e-12), ([1e-9], 0.0), ([1e-9], -1e-12)])
def test_edge_guide_needs_edges_and_spacing(edges, spacing):
    with pytest.raises(ValueError):
        wake_drift.edge_guide(edges, spacing=spacing)
