"""TDC step, span and zero-crossing measurements"""

import math

import pytest

from nenuphar import measure_tdc

PS = 1e-12


def line(steps, start=100 * PS):
    times = [start]
    for step in steps:
        times.append(times[-1] + step)
    return times


# step and span
def test_unequal_steps_known_answer():
    steps = [8 * PS, 12 * PS] * 7 + [10 * PS]
    step, span = measure_tdc.step_and_span(line(steps))
    assert step == pytest.approx(10 * PS, rel=1e-9)
    assert span == pytest.approx(160 * PS, rel=1e-9)


def test_steps_keep_their_order():
    steps = [9 * PS] * 14 + [20 * PS]
    found = measure_tdc.tap_steps(line(steps))
    assert found[-1] == pytest.approx(20 * PS)
    assert found[0] == pytest.approx(9 * PS)


@pytest.mark.parametrize("long_first", [True, False])
def test_dnl_picks_worst_step_in_either_order(long_first):
    steps = [15 * PS] + [10 * PS] * 14 if long_first else [10 * PS] * 14 + [15 * PS]
    mean = (15 + 140) / 15
    assert measure_tdc.dnl(line(steps)) == pytest.approx(15 / mean - 1, rel=1e-9)


def test_reversed_line_fails():
    with pytest.raises(ValueError):
        measure_tdc.tap_steps(list(reversed(line([10 * PS] * 15))))


@pytest.mark.parametrize("times", [
    line([10 * PS] * 14),
    line([10 * PS] * 16),
    line([10 * PS] * 14) + [math.nan],
    line([10 * PS] * 14) + ["1e-10"],
    "0 1 2",
    [],
])
def test_missing_or_garbled_taps_fail(times):
    with pytest.raises((ValueError, TypeError)):
        measure_tdc.step_and_span(times)


# ones
def test_ones_counts_at_half_supply():
    levels = [0.7] * 5 + [0.36, 0.34] + [0.0] * 9
    assert measure_tdc.ones(levels, 0.7) == 6


@pytest.mark.parametrize("levels", [[0.7] * 15, [0.7] * 15 + [None], [0.7] * 15 + [math.inf]])
def test_garbled_levels_fail(levels):
    with pytest.raises((ValueError, TypeError)):
        measure_tdc.ones(levels, 0.7)


# zero crossing
POINTS = [(-20 * PS, 5), (-6 * PS, 7), (2 * PS, 8), (11 * PS, 9), (-14 * PS, 6)]


def test_zero_crossing_known_answer():
    assert measure_tdc.zero_crossing(POINTS) == pytest.approx(-2 * PS)
    assert measure_tdc.bracket(POINTS) == (pytest.approx(-6 * PS), pytest.approx(2 * PS))


def test_zero_crossing_ignores_point_order():
    assert measure_tdc.zero_crossing(list(reversed(POINTS))) == pytest.approx(-2 * PS)


def test_tighter_points_narrow_the_bracket():
    points = POINTS + [(-1 * PS, 7), (1 * PS, 8)]
    assert measure_tdc.bracket(points) == (pytest.approx(-1 * PS), pytest.approx(1 * PS))
    assert measure_tdc.zero_crossing(points) == pytest.approx(0)


def test_swapped_skew_sign_fails():
    swapped = [(-skew, count) for skew, count in POINTS]
    with pytest.raises(ValueError, match="swapped"):
        measure_tdc.zero_crossing(swapped)
    assert not measure_tdc.monotonic(swapped)


def test_monotonic_in_either_order():
    assert measure_tdc.monotonic(POINTS)
    assert measure_tdc.monotonic(list(reversed(POINTS)))
    assert not measure_tdc.monotonic(POINTS + [(15 * PS, 7)])


@pytest.mark.parametrize("points", [
    [],
    [(-10 * PS, 3), (10 * PS, 6)],
    [(-10 * PS, 9), (10 * PS, 12)],
    [(-10 * PS, 7), (10 * PS, 17)],
    [(-10 * PS, 7), (10 * PS, 8.0)],
    [(-10 * PS, 7), (math.nan, 8)],
    [(-10 * PS, 7, 0), (10 * PS, 8)],
    "-1e-11 7",
])
def test_missing_or_garbled_points_fail(points):
    with pytest.raises((ValueError, TypeError)):
        measure_tdc.zero_crossing(points)
