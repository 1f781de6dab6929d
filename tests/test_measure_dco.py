"""DCO frequency and band measurements"""

import math

import numpy as np
import pytest

from nenuphar import measure_dco


def square(period, stop, step=0.5e-12, vdd=0.7, edge=10e-12, delay=0.0):
    time = np.arange(0, stop, step)
    position = np.mod(time - delay, period)
    voltage = np.interp(position, [0, edge, period / 2, period / 2 + edge, period], [0, vdd, vdd, 0, 0])
    return time, voltage


def test_frequency_of_known_square():
    print("known 6.4 GHz square wave")
    time, voltage = square(156.25e-12, 2e-9)
    f, drift = measure_dco.frequency(time, voltage, 0.35, start=0.1e-9, periods=5)
    assert f == pytest.approx(6.4e9, rel=1e-5)
    assert abs(drift) < 1e-5


def test_crossings_are_rising_only():
    print("rising edges of a delayed square")
    time, voltage = square(200e-12, 1e-9, delay=30e-12)
    edges = measure_dco.rising_crossings(time, voltage, 0.35)
    assert edges[0] == pytest.approx(35e-12, abs=0.05e-12)
    assert np.diff(edges) == pytest.approx(200e-12, abs=0.05e-12)


def test_window_selects_one_frequency():
    print("two frequencies, measured in their own windows")
    first_t, first_v = square(100e-12, 1e-9)
    second_t, second_v = square(250e-12, 2.5e-9)
    time = np.concatenate([first_t, 1e-9 + 0.5e-12 + second_t])
    voltage = np.concatenate([first_v, second_v])
    fast, _ = measure_dco.frequency(time, voltage, 0.35, stop=0.99e-9, periods=5)
    slow, _ = measure_dco.frequency(time, voltage, 0.35, start=1.01e-9, periods=5)
    assert fast == pytest.approx(10e9, rel=1e-4)
    assert slow == pytest.approx(4e9, rel=1e-4)


def test_drift_sign_follows_slowing_ring():
    print("a ring that slows down gives positive drift")
    periods = np.linspace(100e-12, 110e-12, 20)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    time = np.sort(np.concatenate([edges - 1e-12, edges + 1e-12, edges + 50e-12]))
    voltage = np.tile([0.0, 0.7, 0.7], edges.size)
    _, drift = measure_dco.frequency(time, voltage, 0.35, periods=5)
    assert drift > 0.04


def test_too_few_periods_raise():
    print("short waveform")
    time, voltage = square(200e-12, 0.5e-9)
    with pytest.raises(ValueError):
        measure_dco.frequency(time, voltage, 0.35, periods=5)


def test_garbled_waveform_raises():
    print("NaN, unequal lengths and time going back")
    time, voltage = square(200e-12, 2e-9)
    bad = voltage.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure_dco.frequency(time, bad, 0.35)
    with pytest.raises(ValueError):
        measure_dco.rising_crossings(time[:-1], voltage, 0.35)
    with pytest.raises(ValueError):
        measure_dco.rising_crossings(time[::-1], voltage, 0.35)


def test_overlap_known_answer():
    print("two bands of 1 GHz overlapping by 0.4 GHz")
    bands = [(5.6e9, 6.6e9), (5.0e9, 6.0e9)]
    assert measure_dco.band_overlap(bands) == pytest.approx(40.0)


def test_overlap_uses_narrower_band_in_both_orders():
    print("unequal bands, wide first then narrow first")
    wide, narrow = (5.0e9, 6.0e9), (5.5e9, 6.25e9)
    share = 100 * (6.0e9 - 5.5e9) / (narrow[1] - narrow[0])
    assert measure_dco.band_overlap([wide, narrow]) == pytest.approx(share)
    assert measure_dco.band_overlap([narrow, wide]) == pytest.approx(share)


def test_overlap_takes_least_pair_in_window():
    print("the least pair counts, also where one band of it lies above the window")
    bands = [(7.0e9, 8.0e9), (6.9e9, 7.9e9), (6.0e9, 7.0e9), (5.2e9, 6.2e9), (4.9e9, 5.9e9)]
    assert measure_dco.band_overlap(bands) == pytest.approx(10.0)
    reversed_order = [(4.9e9, 5.9e9), (5.2e9, 6.2e9), (6.0e9, 7.0e9)]
    assert measure_dco.band_overlap(reversed_order) == pytest.approx(20.0)


def test_gap_is_negative():
    print("bands with a hole between them")
    assert measure_dco.band_overlap([(6.0e9, 6.5e9), (5.0e9, 5.5e9)]) == pytest.approx(-100.0)


@pytest.mark.parametrize("edge, bands, share", [
    ("low", [(5.0e9, 6.0e9), (3.8e9, 4.6e9)], -50.0),
    ("high", [(6.6e9, 7.6e9), (5.8e9, 6.2e9)], -100.0),
])
def test_gap_at_window_edge(edge, bands, share):
    print(f"a band that stops short of the window's {edge} edge beside one that starts inside it, both orders")
    assert measure_dco.band_overlap(bands) == pytest.approx(share)
    assert measure_dco.band_overlap(bands[::-1]) == pytest.approx(share)


def test_gap_at_window_edge_beside_good_pairs():
    print("good pairs inside the window, a gap at the low edge below them, both orders")
    bands = [(6.2e9, 7.2e9), (5.6e9, 6.6e9), (5.0e9, 6.0e9), (4.0e9, 4.7e9)]
    share = 100 * (4.7e9 - 5.0e9) / (4.7e9 - 4.0e9)
    assert measure_dco.band_overlap(bands) == pytest.approx(share)
    assert measure_dco.band_overlap(bands[::-1]) == pytest.approx(share)


def test_pair_outside_window_is_left_out():
    print("a gap between two bands that both miss the window does not count")
    bands = [(8.0e9, 9.0e9), (7.0e9, 7.8e9), (6.2e9, 7.2e9), (5.2e9, 6.4e9), (4.4e9, 5.4e9)]
    assert measure_dco.band_overlap(bands) == pytest.approx(20.0)
    assert measure_dco.band_overlap(bands[::-1]) == pytest.approx(20.0)


def test_gains_per_band():
    print("K_DCO of bands that reach the window")
    gains = measure_dco.gains([(9.0e9, 10.0e9), (6.0e9, 6.6138e9), (5.0e9, 5.5e9)])
    assert gains == pytest.approx([0.6138e9 / 1023, 0.5e9 / 1023])


def test_band_steps():
    print("steps between bands, slower bands last")
    steps = measure_dco.band_steps([10.0e9, 9.7e9, 9.5e9])
    assert steps == pytest.approx([100 * (10 / 9.7 - 1), 100 * (9.7 / 9.5 - 1)])


@pytest.mark.parametrize("bands", [
    [],
    [(5.0e9, 6.0e9)],
    [(6.0e9, 5.0e9), (5.0e9, 5.5e9)],
    [(float("nan"), 6.0e9), (5.0e9, 5.5e9)],
    [(1.0e9, 2.0e9), (0.5e9, 1.5e9)],
])
def test_bad_bands_raise(bands):
    print(f"bad band list {bands}")
    with pytest.raises(ValueError):
        measure_dco.band_overlap(bands)


def test_unreadable_file_raises(tmp_path):
    print("wrdata file with a broken row")
    path = tmp_path / "wave.dat"
    path.write_text("time v(ck) v(vring)\n0 0 0.4\n1e-12 x 0.4\n")
    with pytest.raises(ValueError):
        measure_dco.read_columns(path, 3)
    with pytest.raises(FileNotFoundError):
        measure_dco.read_columns(tmp_path / "missing.dat", 3)


def ladder(bands, top=11e9, ratio=1.02, spread=1.15):
    """Band ends of a bank whose period grows by ratio a band, for the swept bands given."""
    return {band: (top / spread / ratio ** band, top / ratio ** band) for band in bands}


def test_swept_run_known_answer():
    print("bands 0, 20 to 42 and 63 swept, bands 21 to 41 reach 4.8 to 6.4 GHz")
    ends = ladder([0, *range(20, 43), 63])
    reaching = [band for band, pair in ends.items() if measure_dco.reaches(pair)]
    assert (reaching[0], reaching[-1]) == (21, 41)
    assert measure_dco.swept_run(ends) == list(range(20, 43))


@pytest.mark.parametrize("swept", [range(21, 43), range(20, 42), range(23, 43), range(20, 30)])
def test_swept_run_fails_when_a_reaching_band_is_at_or_past_its_edge(swept):
    print(f"bands {swept[0]} to {swept[-1]}: a band at or past the run's edge reaches the window")
    with pytest.raises(ValueError):
        measure_dco.swept_run(ladder([0, *swept, 63]))


def test_swept_run_at_each_edge_of_the_bank():
    print("a run that starts at band 0 or ends at band 63 may reach the window there")
    fast = ladder(range(0, 18), top=6.5e9)
    assert measure_dco.reaches(fast[0]) and not measure_dco.reaches(fast[17])
    assert measure_dco.swept_run({**fast, 63: (1e9, 1.1e9)}) == list(range(0, 18))
    slow = ladder(range(44, 64), top=5.2e9 * 1.02 ** 63)
    assert measure_dco.reaches(slow[63]) and not measure_dco.reaches(slow[44])
    assert measure_dco.swept_run({0: (20e9, 22e9), **slow}) == list(range(44, 64))


def test_swept_run_fails_when_an_end_band_reaches_outside_the_run():
    ends = ladder(range(20, 30))
    ends[0] = (5e9, 6e9)
    with pytest.raises(ValueError):
        measure_dco.swept_run(ends)


@pytest.mark.parametrize("ends", [
    {},
    {64: (1e9, 2e9), 65: (0.9e9, 1.9e9)},
    {1.0: (1e9, 2e9), 2: (0.9e9, 1.9e9)},
    {3: (5e9, 6e9)},
    {3: (5e9, 6e9), 4: (6e9, 5e9)},
    {3: (5e9, 6e9), 4: (4.5e9, math.nan)},
    {3: (5e9, 6e9), 4: (4.5e9, 5.5e9), 8: (3e9, 3.5e9), 9: (2.8e9, 3.3e9)},
])
def test_swept_run_refuses_garbled_ends(ends):
    with pytest.raises(ValueError):
        measure_dco.swept_run(ends)


@pytest.mark.parametrize("bands, expected", [
    ([0, 13, 14, 15, 63], [[0], [13, 14, 15], [63]]),
    ([5, 6, 8, 9], [[5, 6], [8, 9]]),
    ([7], [[7]]),
    ([], []),
])
def test_adjacent_runs_known_answer(bands, expected):
    assert measure_dco.adjacent_runs(bands) == expected
