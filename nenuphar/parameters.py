"""Model parameters from block measurements"""

import math

import numpy as np

BANDS = 64
FINE_TOP = 1023
FINE_BITS = 10
TAPS = 16
# Tap whose crossing is the boundary between 7 and 8 ones, the decode's zero crossing
ZERO_TAP = TAPS // 2 - 1
WINDOW = (4.8e9, 6.4e9)


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TypeError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return float(value)


def _band(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < BANDS:
        raise ValueError(f"band must be an integer from 0 to {BANDS - 1}, not {value!r}")
    return int(value)


def reaches(low, high, window=WINDOW):
    """True when a band from low to high (Hz) meets the output window."""
    return high >= window[0] and low <= window[1]


def band_ends(ends):
    """Checked band ends: {band: (f at fine 0, f at fine 1023)} in Hz, sorted by band.

    The fine code must raise the frequency and a higher band must be slower, so a swapped
    pair or band order fails.
    """
    if not isinstance(ends, dict) or not ends:
        raise ValueError("give the band ends as a non-empty {band: (low, high)} mapping")
    checked = {}
    for band in sorted(ends, key=_band):
        pair = ends[band]
        if isinstance(pair, (str, bytes)) or len(pair) != 2:
            raise ValueError(f"band {band}: ends must be a (low, high) pair, not {pair!r}")
        low, high = (_finite(value, f"band {band} end") for value in pair)
        if low <= 0:
            raise ValueError(f"band {band}: frequencies must be positive")
        if high <= low:
            raise ValueError(f"band {band}: fine 1023 at {high:g} Hz is not above fine 0 at {low:g} Hz")
        checked[_band(band)] = (low, high)
    bands = list(checked)
    for first, second in zip(bands, bands[1:]):
        if checked[second][1] >= checked[first][1]:
            raise ValueError(f"band {second} is not slower than band {first}")
    return checked


def kdco(ends, window=WINDOW):
    """Mean K_DCO (Hz per LSB) of every measured band that reaches the window."""
    checked = band_ends(ends)
    gains = {band: (high - low) / FINE_TOP for band, (low, high) in checked.items() if reaches(low, high, window)}
    if not gains:
        raise ValueError("no measured band reaches the output window")
    return gains


def midscale_fit(points, degree=3):
    """Period at mid-scale over band as a polynomial, from {band: f} at fine 512.

    The bank adds capacitance linearly with band, so the period is close to linear and a low
    polynomial follows it within a fraction of a band step. Returns a function of band that
    gives the frequency. A frequency that rises with band means a swapped order and fails.
    """
    if not isinstance(points, dict) or len(points) < degree + 2:
        raise ValueError(f"need at least {degree + 2} bands at mid-scale for a degree-{degree} fit")
    bands = np.array(sorted(points, key=_band), dtype=float)
    periods = np.array([1 / _finite(points[int(band)], f"band {int(band)} frequency") for band in bands])
    if np.any(periods <= 0):
        raise ValueError("mid-scale frequencies must be positive")
    if np.any(np.diff(periods) <= 0):
        raise ValueError("the mid-scale frequency must fall as the band rises")
    fit = np.polynomial.Polynomial.fit(bands, periods, degree)
    return lambda band: 1 / fit(np.asarray(band, dtype=float))


def fine_fraction(weights, code=512):
    """Where a fine code sits between the band ends, through the DAC's bit weights (0 to 1)."""
    weights = np.asarray(weights, dtype=float)
    bits = (int(code) >> np.arange(FINE_BITS)) & 1
    return float(bits @ weights / weights.sum())


def band_table(ends, midscale, weights):
    """Both ends of all 64 bands: measured where measured, elsewhere from the mid-scale fit.

    Unmeasured bands take the mid-scale frequency of a fit through the mid-scale points and the
    measured bands, and the ratio of their ends from a straight line over band through the
    measured ratios. Returns a (64, 2) array and the set
    of measured bands.
    """
    checked = band_ends(ends)
    middle = fine_fraction(weights)
    points = dict(midscale)
    for band, (low, high) in checked.items():
        points.setdefault(band, low + middle * (high - low))
    frequency = midscale_fit(points)
    measured = np.array(list(checked), dtype=float)
    ratios = np.array([high / low for low, high in checked.values()])
    if measured.size >= 2:
        slope, intercept = np.polyfit(measured, ratios, 1)
    else:
        slope, intercept = 0.0, float(ratios[0])
    table = np.empty((BANDS, 2))
    for band in range(BANDS):
        if band in checked:
            table[band] = checked[band]
            continue
        ratio = intercept + slope * band
        if ratio <= 1:
            raise ValueError(f"band {band}: extrapolated fine range ratio {ratio:.3f} is not above 1")
        low = float(frequency(band)) / (1 + middle * (ratio - 1))
        table[band] = (low, low * ratio)
    if np.any(np.diff(table[:, 1]) >= 0) or np.any(np.diff(table[:, 0]) >= 0):
        band = int(np.argmax((np.diff(table[:, 1]) >= 0) | (np.diff(table[:, 0]) >= 0))) + 1
        raise ValueError(f"the band table is not slower at band {band} than at band {band - 1}: "
                         "the fit and the measured ends disagree")
    return table, set(checked)


def tdc_thresholds(taps, offset):
    """fb minus ref (s) at which each tap turns 1, from the tap crossings and the zero crossing.

    A later fb gives more ones, so tap k turns 1 one tap delay after tap k-1, and tap 7 (the
    change from 7 to 8 ones) turns 1 at the measured zero-crossing offset.
    """
    if isinstance(taps, (str, bytes)) or len(taps) != TAPS:
        raise ValueError(f"need the {TAPS} tap crossing times")
    times = np.array([_finite(value, f"tap {index} time") for index, value in enumerate(taps)])
    if np.any(np.diff(times) <= 0):
        index = int(np.argmax(np.diff(times) <= 0)) + 1
        raise ValueError(f"tap {index} does not cross after tap {index - 1}: swapped or missed crossing")
    return _finite(offset, "offset") + times - times[ZERO_TAP]


def locked_code(table, weights, target):
    """Band that band search ends at for a DCO frequency, and the fine code nearest to it.

    Band search keeps the largest band whose mid-scale frequency is at or above the target.
    Returns the band, the fine code and where that code sits between the band's ends (0 to 1).
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, 2):
        raise ValueError(f"need a ({BANDS}, 2) band table")
    return _nearest_code(dict(enumerate(map(tuple, table))), weights, target)


def measured_code(ends, weights, target):
    """As locked_code, over the bands whose ends were measured and nothing else.

    The bench picks the DAC's operating point with it before the bit weights are known, when
    a table filled from the mid-scale fit would mix ideal and measured weights.
    """
    return _nearest_code(band_ends(ends), weights, target)


def _nearest_code(bands, weights, target):
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (FINE_BITS,):
        raise ValueError(f"need {FINE_BITS} bit weights")
    codes = np.arange(FINE_TOP + 1)
    fraction = (((codes[:, None] >> np.arange(FINE_BITS)) & 1) @ weights) / np.sum(weights)
    candidates = [band for band, (low, high) in bands.items() if low + fraction[512] * (high - low) >= target]
    if not candidates:
        raise ValueError(f"no band reaches {target / 1e9:.3f} GHz at mid-scale")
    band = max(candidates)
    low, high = bands[band]
    frequencies = low + fraction * (high - low)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"band {band} does not hold {target / 1e9:.3f} GHz")
    fine = int(np.argmin(np.abs(frequencies - target)))
    return band, fine, float(fraction[fine])
