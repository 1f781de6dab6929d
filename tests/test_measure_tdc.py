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


# offset figures
@pytest.mark.parametrize("sign", [1, -1])
def test_offset_is_the_magnitude_and_keeps_the_signed_value(sign):
    points = [(sign * skew, count) for skew, count in [(3 * PS, 7), (7 * PS, 8), (-20 * PS, 4), (30 * PS, 12)]]
    if sign < 0:
        points = [(skew, 15 - count) for skew, count in points]
    magnitude, signed = measure_tdc.offset(points)
    assert signed == pytest.approx(sign * 5 * PS)
    assert magnitude == pytest.approx(5 * PS)


def test_offset_of_a_swapped_sign_fails():
    with pytest.raises(ValueError, match="swapped"):
        measure_tdc.offset([(3 * PS, 8), (7 * PS, 7)])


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
    with pytest.raises((ValueError, TypeError)):
        measure_tdc.offset(points)


# latch aperture
LEADS = [(12 * PS, 1), (4 * PS, 0), (9 * PS, 1), (7 * PS, 0), (-3 * PS, 0), (20 * PS, 1)]


def test_aperture_known_answer():
    assert measure_tdc.aperture(LEADS) == pytest.approx(8 * PS)
    assert measure_tdc.aperture(list(reversed(LEADS))) == pytest.approx(8 * PS)


def test_aperture_swapped_sign_fails():
    with pytest.raises(ValueError, match="swapped"):
        measure_tdc.aperture([(-lead, sampled) for lead, sampled in LEADS])


@pytest.mark.parametrize("points", [
    [],
    [(4 * PS, 0), (7 * PS, 0)],
    [(9 * PS, 1), (12 * PS, 1)],
    [(4 * PS, 0), (9 * PS, 2)],
    [(4 * PS, 0), (9 * PS, 1.0)],
    [(math.nan, 0), (9 * PS, 1)],
    [(4 * PS, 0, 1), (9 * PS, 1)],
    "4e-12 0",
])
def test_missing_or_garbled_leads_fail(points):
    with pytest.raises((ValueError, TypeError)):
        measure_tdc.aperture(points)


# code DNL
def test_thresholds_add_the_aperture():
    taps = line([10 * PS] * 15)
    apertures = [8 * PS] * 16
    apertures[3] = 11 * PS
    found = measure_tdc.code_thresholds(taps, apertures)
    assert found[3] - found[2] == pytest.approx(13 * PS)
    assert found[4] - found[3] == pytest.approx(7 * PS)


def test_code_dnl_known_answer():
    taps = line([10 * PS] * 15)
    apertures = [0.0] * 16
    apertures[5] = 3 * PS
    dnl = measure_tdc.code_dnl(measure_tdc.code_thresholds(taps, apertures))
    assert len(dnl) == 15
    assert dnl[4] == pytest.approx(0.3, abs=1e-9)
    assert dnl[5] == pytest.approx(-0.3, abs=1e-9)
    assert all(value == pytest.approx(0, abs=1e-9) for index, value in enumerate(dnl) if index not in (4, 5))


def test_code_dnl_keeps_negative_bins():
    thresholds = line([10 * PS] * 15)
    thresholds[7], thresholds[8] = thresholds[8], thresholds[7]
    dnl = measure_tdc.code_dnl(thresholds)
    assert dnl[7] == pytest.approx(-2, abs=1e-9)
    assert dnl[6] == pytest.approx(1, abs=1e-9)


def test_code_dnl_swapped_order_fails():
    with pytest.raises(ValueError, match="swapped"):
        measure_tdc.code_dnl(list(reversed(line([10 * PS] * 15))))


def test_code_dnl_swapped_aperture_sign_differs():
    taps = line([10 * PS] * 15)
    apertures = [0.0] * 16
    apertures[5] = 3 * PS
    thresholds = [tap - extra for tap, extra in zip(taps, apertures)]
    assert measure_tdc.code_dnl(thresholds)[4] == pytest.approx(-0.3, abs=1e-9)


@pytest.mark.parametrize("wide_first", [True, False])
def test_worst_dnl_in_either_order(wide_first):
    mild = line([10 * PS] * 7 + [11 * PS, 9 * PS] + [10 * PS] * 6)
    wide = line([10 * PS] * 10 + [14 * PS, 6 * PS] + [10 * PS] * 3)
    seeds = [wide, mild] if wide_first else [mild, wide]
    assert measure_tdc.worst_dnl(seeds) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("narrow_last", [True, False])
def test_worst_dnl_counts_narrow_bins(narrow_last):
    steps = [10 * PS] * 13 + [12 * PS, 4 * PS] if narrow_last else [4 * PS, 12 * PS] + [10 * PS] * 13
    mean = (130 + 16) / 15
    assert measure_tdc.worst_dnl([line(steps)]) == pytest.approx(1 - 4 / mean, rel=1e-9)


@pytest.mark.parametrize("seeds", [
    [],
    [line([10 * PS] * 14)],
    [line([10 * PS] * 15), line([10 * PS] * 16)],
    [line([10 * PS] * 14) + [math.nan]],
    [line([10 * PS] * 14) + ["1e-10"]],
    "1 2 3",
])
def test_missing_or_garbled_thresholds_fail(seeds):
    with pytest.raises((ValueError, TypeError)):
        measure_tdc.worst_dnl(seeds)


@pytest.mark.parametrize("taps, apertures", [
    (line([10 * PS] * 15), [0.0] * 15),
    (line([10 * PS] * 14), [0.0] * 16),
    (line([10 * PS] * 15), [0.0] * 15 + [None]),
])
def test_garbled_apertures_fail(taps, apertures):
    with pytest.raises((ValueError, TypeError)):
        measure_tdc.code_thresholds(taps, apertures)


# boundary search
def model_tdc(crossing, delay=0.0, step=7.5 * PS, calls=None):
    """A TDC whose code changes from 7 to 8 ones at the given pin skew, fb delayed by delay on its way in."""
    def code_at(skew):
        if calls is not None:
            calls.append(skew)
        pins = skew + delay
        return pins, min(max(8 + math.floor((pins - crossing) / step), 0), 16)
    return code_at


@pytest.mark.parametrize("step, bisections, expected, counts", [
    (20, 6, [0, -20, -10, -5, -2.5, -1.25, -1.875, -1.5625], [8, 5, 6, 7, 7, 8, 7, 8]),
    (2.5, 3, [0, -2.5, -1.25, -1.875, -1.5625], [8, 7, 8, 7, 8]),
])
def test_search_known_answer(step, bisections, expected, counts):
    calls = []
    points = measure_tdc.search_boundary(model_tdc(-1.7 * PS, calls=calls), step * PS, 100 * PS, bisections)
    assert calls == pytest.approx([value * PS for value in expected])
    assert [count for _, _, count in points] == counts
    magnitude, signed = measure_tdc.offset([(pins, count) for _, pins, count in points])
    assert signed == pytest.approx(-1.71875 * PS)
    assert magnitude == pytest.approx(1.71875 * PS)


@pytest.mark.parametrize("crossing", [-61.3, -14.2, -10.44, -2.03, 0.1, 1.7, 10.44, 19.9])
def test_finer_walk_ends_on_the_sweep_bracket(crossing):
    wide = measure_tdc.search_boundary(model_tdc(crossing * PS), 20 * PS, 100 * PS, 6)
    fine = measure_tdc.search_boundary(model_tdc(crossing * PS), 2.5 * PS, 100 * PS, 3)
    brackets = [measure_tdc.bracket([(pins, count) for _, pins, count in points]) for points in (wide, fine)]
    assert brackets[1] == pytest.approx(brackets[0], abs=1e-18)
    assert brackets[1][1] - brackets[1][0] == pytest.approx(0.3125 * PS)


@pytest.mark.parametrize("crossing, walk", [(10.44, [0, 20]), (-45.0, [0, -20, -40, -60]), (61.3, [0, 20, 40, 60, 80])])
def test_search_walks_toward_the_change(crossing, walk):
    calls = []
    points = measure_tdc.search_boundary(model_tdc(crossing * PS, calls=calls), 20 * PS, 100 * PS, 6)
    assert calls[:len(walk)] == pytest.approx([value * PS for value in walk])
    assert len(calls) == len(walk) + 6
    _, signed = measure_tdc.offset([(pins, count) for _, pins, count in points])
    assert signed == pytest.approx(crossing * PS, abs=20 * PS / 2 ** 7)


def test_search_keeps_the_pin_skew():
    points = measure_tdc.search_boundary(model_tdc(-1.7 * PS, delay=3 * PS), 20 * PS, 100 * PS, 6)
    assert all(pins == pytest.approx(skew + 3 * PS) for skew, pins, _ in points)
    _, signed = measure_tdc.offset([(pins, count) for _, pins, count in points])
    assert signed == pytest.approx(-1.7 * PS, abs=20 * PS / 2 ** 7)
    _, at_source = measure_tdc.offset([(skew, count) for skew, _, count in points])
    assert at_source == pytest.approx(-4.7 * PS, abs=20 * PS / 2 ** 7)


def test_search_with_a_swapped_sign_fails():
    def swapped(skew):
        pins, count = model_tdc(-1.7 * PS)(-skew)
        return -pins, count
    with pytest.raises(ValueError, match="stays"):
        measure_tdc.search_boundary(swapped, 20 * PS, 100 * PS, 6)


def test_search_past_its_reach_fails():
    with pytest.raises(ValueError, match="stays"):
        measure_tdc.search_boundary(model_tdc(130 * PS), 20 * PS, 100 * PS, 6)


@pytest.mark.parametrize("reading", [
    None,
    (0.0, 17),
    (0.0, 8.0),
    (math.nan, 8),
    ("0", 8),
    (0.0, 8, 1),
    "0 8",
])
def test_search_over_a_garbled_reading_fails(reading):
    with pytest.raises((ValueError, TypeError)):
        measure_tdc.search_boundary(lambda skew: reading, 20 * PS, 100 * PS, 6)


@pytest.mark.parametrize("step, reach, bisections", [(0.0, 100 * PS, 6), (20 * PS, 10 * PS, 6),
                                                     (20 * PS, 100 * PS, -1), (20 * PS, 100 * PS, 2.0)])
def test_search_with_bad_settings_fails(step, reach, bisections):
    with pytest.raises((ValueError, TypeError)):
        measure_tdc.search_boundary(model_tdc(0.0), step, reach, bisections)
