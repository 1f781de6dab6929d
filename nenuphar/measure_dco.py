"""DCO frequency and band measurements"""

import math

import numpy as np

from . import phase

WINDOW = (4.8e9, 6.4e9)
FINE_STEPS = 1023


def rising_crossings(time, wave, level):
    """Times at which wave rises through level, linearly interpolated."""
    return phase.crossings(time, wave, level)


def frequency(time, wave, level, start=0.0, stop=math.inf, periods=4):
    """Mean frequency over the whole periods between start and stop, and its drift.

    The drift is the relative change of the mean period from the first half of the
    window to the second, so a ring that has not settled can be told apart.
    """
    edges = rising_crossings(time, wave, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < periods + 1:
        raise ValueError(f"only {max(edges.size - 1, 0)} whole periods from {start:g} s, {periods} needed")
    span = edges[-1] - edges[0]
    count = edges.size - 1
    half = count // 2
    first = (edges[half] - edges[0]) / half
    second = (edges[-1] - edges[-1 - half]) / half
    return count / span, (second - first) / first


def read_columns(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) != columns or not rows:
        raise ValueError(f"{path}: expected {columns} named columns and some rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise ValueError(f"{path}: rows of unequal length")
    return {name: data[:, k] for k, name in enumerate(header)}


def _check_bands(bands):
    if len(bands) < 2:
        raise ValueError("at least two bands are needed")
    for number, (low, high) in enumerate(bands):
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0:
            raise ValueError(f"band {number}: frequencies must be finite and positive")
        if high <= low:
            raise ValueError(f"band {number}: top {high:g} is not above bottom {low:g}")


def reaches(band, window=WINDOW):
    """True when a band's range meets the output window."""
    low, high = band
    return high >= window[0] and low <= window[1]


def band_overlap(bands, window=WINDOW):
    """Least overlap of adjacent bands of which either reaches the window, in percent of the narrower.

    bands is a list of (f_low, f_high) in band order. A pair that does not overlap gives
    the gap over the narrower band as a negative share, so a hole shows up. A pair counts
    when either band reaches the window, because a band that stops short of the window's
    edge next to one that starts inside it leaves the edge uncovered.
    """
    _check_bands(bands)
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(bands, bands[1:]):
        if not (reaches((low_a, high_a), window) or reaches((low_b, high_b), window)):
            continue
        common = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        shares.append(100.0 * common / narrower)
    if not shares:
        raise ValueError("no two adjacent bands reach the window")
    return min(shares)


def gains(bands, window=WINDOW, steps=FINE_STEPS):
    """Mean K_DCO (Hz per LSB) of each band that reaches the window."""
    _check_bands(bands)
    found = [(high - low) / steps for low, high in bands if reaches((low, high), window)]
    if not found:
        raise ValueError("no band reaches the window")
    return found


def band_steps(frequencies):
    """Relative steps f[b] / f[b + 1] - 1 between adjacent bands at one fine code, in percent."""
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("need two or more finite positive frequencies")
    return 100.0 * (values[:-1] / values[1:] - 1.0)


def adjacent_runs(bands):
    """Sorted band numbers as runs of adjacent bands: [0, 13, 14, 15, 63] gives [[0], [13, 14, 15], [63]]."""
    runs = []
    for band in bands:
        if runs and band == runs[-1][-1] + 1:
            runs[-1].append(band)
        else:
            runs.append([band])
    return runs


def swept_run(ends, bands=64, window=WINDOW):
    """The longest run of adjacent bands in a sweep, checked to hold every band that reaches the window.

    ends is {band: (f_low, f_high)} of the swept bands. A band that reaches the window must lie
    inside the run, and at its first or last band only where that is the end of the bank,
    because an unswept neighbour could reach the window too and its pair would go unchecked.
    """
    if not ends or any(isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < bands
                       for band in ends):
        raise ValueError(f"need swept bands from 0 to {bands - 1}")
    swept = sorted(ends)
    _check_bands([ends[band] for band in swept])
    runs = adjacent_runs(swept)
    longest = max(len(run) for run in runs)
    if longest < 2 or sum(len(run) == longest for run in runs) > 1:
        raise ValueError(f"no single longest run of adjacent bands in {swept}")
    run = next(run for run in runs if len(run) == longest)
    reaching = [band for band in swept if reaches(ends[band], window)]
    if not reaching:
        raise ValueError("no swept band reaches the window")
    inner = (run[0] + 1 if run[0] > 0 else 0, run[-1] - 1 if run[-1] < bands - 1 else bands - 1)
    outside = [band for band in reaching if not inner[0] <= band <= inner[1]]
    if outside:
        raise ValueError(f"bands {outside} reach the window at or beyond the edge of the swept run "
                         f"{run[0]} to {run[-1]}, so the margin of the swept bands is too small")
    return run
