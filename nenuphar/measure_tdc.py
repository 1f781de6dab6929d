"""TDC step, span and zero-crossing measurements"""

import math

TAPS = 16
BOUNDARY = 8


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return float(value)


def tap_steps(times):
    """Tap-to-tap delays from the 16 tap crossing times, tap 0 first.

    The times must rise along the line: a tap that crosses before the one ahead of
    it means a missed or swapped crossing.
    """
    if isinstance(times, (str, bytes)):
        raise TypeError("give the tap times as a sequence of numbers")
    values = [_number(time, f"tap time {index}") for index, time in enumerate(times)]
    if len(values) != TAPS:
        raise ValueError(f"expected {TAPS} tap times, got {len(values)}")
    steps = [later - earlier for earlier, later in zip(values, values[1:])]
    for index, step in enumerate(steps):
        if step <= 0:
            raise ValueError(f"tap {index + 1} crosses {-step:.3g} s before tap {index}")
    return steps


def step_and_span(times):
    """Mean step over the line and the span, 16 times the mean step."""
    steps = tap_steps(times)
    mean = sum(steps) / len(steps)
    return mean, TAPS * mean


def dnl(times):
    """Largest step error over the line, in units of the mean step."""
    steps = tap_steps(times)
    mean = sum(steps) / len(steps)
    return max(abs(step / mean - 1) for step in steps)


def ones(levels, vdd):
    """Number of outputs above half the supply (the thermometer code's ones)."""
    if isinstance(levels, (str, bytes)):
        raise TypeError("give the output levels as a sequence of numbers")
    supply = _number(vdd, "vdd")
    if supply <= 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    values = [_number(level, f"output {index}") for index, level in enumerate(levels)]
    if len(values) != TAPS:
        raise ValueError(f"expected {TAPS} output levels, got {len(values)}")
    return sum(1 for level in values if level > supply / 2)


def _points(points):
    if isinstance(points, (str, bytes)):
        raise TypeError("give (skew, ones) pairs")
    checked = []
    for point in points:
        if len(point) != 2:
            raise ValueError(f"a point is a (skew, ones) pair, not {point!r}")
        skew, count = point
        skew = _number(skew, "skew")
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= TAPS:
            raise ValueError(f"ones must be an integer from 0 to {TAPS}, not {count!r}")
        checked.append((skew, count))
    if not checked:
        raise ValueError("no (skew, ones) points")
    return sorted(checked)


def monotonic(points):
    """True when the code never falls as fb is made later."""
    ordered = _points(points)
    return all(later[1] >= earlier[1] for earlier, later in zip(ordered, ordered[1:]))


def bracket(points, boundary=BOUNDARY):
    """The tightest pair of skews around the change from boundary-1 to boundary ones.

    Returns (early, late): the latest skew with fewer than boundary ones and the
    earliest with at least boundary ones. A later fb must give more ones, so a point
    with boundary ones or more that is earlier than one with fewer means the skew's
    sign is swapped or the code is not monotonic there, and fails.
    """
    ordered = _points(points)
    early = [skew for skew, count in ordered if count < boundary]
    late = [skew for skew, count in ordered if count >= boundary]
    if not early:
        raise ValueError(f"no point has fewer than {boundary} ones")
    if not late:
        raise ValueError(f"no point has {boundary} ones or more")
    if max(early) >= min(late):
        raise ValueError(
            f"{boundary} ones or more at {min(late):.4g} s but fewer at {max(early):.4g} s: "
            "the skew's sign is swapped or the code is not monotonic")
    return max(early), min(late)


def zero_crossing(points, boundary=BOUNDARY):
    """Skew at which the code changes between boundary-1 and boundary ones."""
    early, late = bracket(points, boundary)
    return (early + late) / 2


def offset(points, boundary=BOUNDARY):
    """Zero crossing as (magnitude, signed), the magnitude being the figure that a limit reads."""
    crossing = zero_crossing(points, boundary)
    return abs(crossing), crossing


def search_boundary(code_at, step, reach, bisections, boundary=BOUNDARY):
    """Skews tried, in order, to find where the code changes from boundary-1 to boundary ones.

    code_at(skew) returns (pins, ones) for fb moved by skew at its source. The search starts
    at zero skew and walks out in whole steps toward the change, so it brackets the change
    where a sweep on the same grid would, then halves the bracket bisections times. A walk
    step that is a sweep's step halved n times, with n fewer bisections, ends on the same
    bracket as that sweep and its bisections. Returns every (skew, pins, ones) measured. A
    code that does not cross within reach fails.
    """
    step = _number(step, "step")
    reach = _number(reach, "reach")
    if step <= 0 or reach < step:
        raise ValueError(f"a step of {step:.4g} s and a reach of {reach:.4g} s give no walk")
    if isinstance(bisections, bool) or not isinstance(bisections, int) or bisections < 0:
        raise ValueError(f"bisections must be a whole number, not {bisections!r}")
    points = []

    # one measured point
    def measure(skew):
        found = code_at(skew)
        if isinstance(found, (str, bytes)) or len(found) != 2:
            raise ValueError(f"a measured point is (pins, ones), not {found!r}")
        pins, count = found
        _points([(pins, count)])
        points.append((skew, float(pins), count))
        return count >= boundary

    # walk out from zero skew
    start = measure(0.0)
    direction = -1 if start else 1
    index = 0
    while True:
        index += 1
        skew = direction * index * step
        if abs(skew) > reach * (1 + 1e-9):
            raise ValueError(f"the code stays {'at or above' if start else 'below'} {boundary} ones "
                             f"from 0 to {skew - direction * step:.4g} s")
        if measure(skew) != start:
            break

    # halve the bracket
    for _ in range(bisections):
        early, late = bracket([(skew, count) for skew, _, count in points], boundary)
        measure((early + late) / 2)
    return points


def aperture(points):
    """Latch aperture from (lead, sampled) pairs, lead being the clock's falling edge minus the data edge.

    Returns the midpoint between the largest lead that sampled 0 and the smallest that
    sampled 1. A data edge that comes earlier must never turn a 1 into a 0, so a 1 at a
    smaller lead than a 0 means a swapped sign or a latch that does not sample, and fails.
    """
    if isinstance(points, (str, bytes)):
        raise TypeError("give (lead, sampled) pairs")
    missed, caught = [], []
    for point in points:
        if len(point) != 2:
            raise ValueError(f"a point is a (lead, sampled) pair, not {point!r}")
        lead, sampled = point
        lead = _number(lead, "lead")
        if sampled not in (0, 1) or isinstance(sampled, float):
            raise ValueError(f"sampled must be 0 or 1, not {sampled!r}")
        (caught if sampled else missed).append(lead)
    if not missed:
        raise ValueError("no point sampled 0: the aperture lies outside the leads tried")
    if not caught:
        raise ValueError("no point sampled 1: the aperture lies outside the leads tried")
    if max(missed) >= min(caught):
        raise ValueError(
            f"1 at a lead of {min(caught):.4g} s but 0 at {max(missed):.4g} s: "
            "the lead's sign is swapped or the latch does not sample there")
    return (max(missed) + min(caught)) / 2


def code_thresholds(taps, apertures):
    """Clock edge at which each code's latch turns to 1: its tap's crossing plus its own aperture."""
    for values, what in ((taps, "tap times"), (apertures, "apertures")):
        if isinstance(values, (str, bytes)):
            raise TypeError(f"give the {what} as a sequence of numbers")
        if len(values) != TAPS:
            raise ValueError(f"expected {TAPS} {what}, got {len(values)}")
    return [_number(tap, f"tap time {index}") + _number(extra, f"aperture {index}")
            for index, (tap, extra) in enumerate(zip(taps, apertures))]


def code_dnl(thresholds):
    """DNL of the 15 code bins between 16 thresholds, in units of the mean bin.

    A bin can be negative under mismatch (DNL below -1), but the line as a whole must
    run forward: a last threshold at or before the first means a swapped order or sign.
    """
    if isinstance(thresholds, (str, bytes)):
        raise TypeError("give the thresholds as a sequence of numbers")
    values = [_number(value, f"threshold {index}") for index, value in enumerate(thresholds)]
    if len(values) != TAPS:
        raise ValueError(f"expected {TAPS} thresholds, got {len(values)}")
    mean = (values[-1] - values[0]) / (TAPS - 1)
    if mean <= 0:
        raise ValueError("the last threshold is not after the first: swapped order or sign")
    return [(later - earlier) / mean - 1 for earlier, later in zip(values, values[1:])]


def worst_dnl(seeds):
    """Largest |DNL| over every code bin of every seed, from each seed's 16 thresholds."""
    if isinstance(seeds, (str, bytes)):
        raise TypeError("give one threshold list a seed")
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seeds")
    return max(abs(value) for thresholds in seeds for value in code_dnl(thresholds))
