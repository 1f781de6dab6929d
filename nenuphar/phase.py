"""Edge phase offset between two clocks"""

import numpy as np


class BadWaveform(ValueError):
    """A waveform that can't give edges."""


def crossings(time, voltage, level, rising=True):
    """Times at which a sampled waveform crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise BadWaveform("time and voltage must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise BadWaveform("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise BadWaveform("time must increase")
    below = voltage < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_errors(reference, feedback, period):
    """Feedback minus reference time of each feedback edge, paired with the nearest reference edge.

    Positive means the feedback edge is late. Pairs further apart than a third of a period are
    refused, because the nearest edge is then ambiguous.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise BadWaveform("no edges")
    if period <= 0:
        raise BadWaveform("period must be positive")
    nearest = np.searchsorted(reference, feedback)
    errors = []
    for edge, index in zip(feedback, nearest):
        candidates = [reference[i] for i in (index - 1, index) if 0 <= i < reference.size]
        partner = min(candidates, key=lambda time: abs(edge - time))
        if abs(edge - partner) > period / 3:
            raise BadWaveform(f"feedback edge at {edge:.4g} s is {edge - partner:.3g} s from the nearest reference edge")
        errors.append(edge - partner)
    return np.array(errors)


def static_offset(reference, feedback, period, start, stop=None):
    """Mean feedback-minus-reference edge error over feedback edges between start and stop."""
    feedback = np.asarray(feedback, dtype=float)
    stop = np.inf if stop is None else stop
    window = feedback[(feedback >= start) & (feedback <= stop)]
    if window.size < 2:
        raise BadWaveform(f"only {window.size} feedback edges between {start:.4g} s and {stop:.4g} s")
    return float(np.mean(edge_errors(reference, window, period)))
