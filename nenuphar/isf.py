"""Impulse sensitivity of the ring from charge kicks"""

import math

import numpy as np

from .phase import BadWaveform

# golden-ratio share of a period added between kicks, so any count of kicks spreads over the cycle
PHASE_STEP = (math.sqrt(5) - 1) / 2


def kick_times(start, period, count, spacing):
    """Kick times from start, spacing + PHASE_STEP periods apart."""
    if count < 1 or spacing < 1 or period <= 0:
        raise ValueError("a kick schedule needs a positive period, one kick or more and a spacing of a period or more")
    return start + np.arange(count) * (spacing + PHASE_STEP) * period


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4:
        raise BadWaveform(f"{what}: fewer than four edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BadWaveform(f"{what}: edges must be finite and rising")
    return edges


def lasting_delays(edges, kicks, settle, window):
    """Lasting delay of the edges after each kick (s, positive when the edges come later).

    The edges in the `window` periods before a kick and in the `window` periods that start
    `settle` periods after it are fitted with one period and a step at the kick. The
    period is taken from the median edge spacing.
    """
    edges = _edges(edges, "kick run")
    kicks = np.atleast_1d(np.asarray(kicks, dtype=float))
    if kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise ValueError("no kick times")
    period = float(np.median(np.diff(edges)))
    index = np.arange(edges.size)
    delays = np.empty(kicks.size)
    for number, kick in enumerate(kicks):
        before = (edges > kick - window * period) & (edges < kick)
        after = (edges > kick + settle * period) & (edges < kick + (settle + window) * period)
        if before.sum() < 2 or after.sum() < 2:
            raise BadWaveform(f"kick at {kick:.4g} s has too few edges around it")
        chosen = before | after
        basis = np.column_stack([np.ones(chosen.sum()), index[chosen], after[chosen].astype(float)])
        solution, *_ = np.linalg.lstsq(basis, edges[chosen], rcond=None)
        delays[number] = solution[2]
    return delays


def kick_phases(node_edges, kicks):
    """Phase of each kick in cycles (0 to 1) after the last rising crossing of the kicked node."""
    node_edges = _edges(node_edges, "kicked node")
    kicks = np.atleast_1d(np.asarray(kicks, dtype=float))
    last = np.searchsorted(node_edges, kicks) - 1
    if np.any(last < 0) or np.any(last + 1 >= node_edges.size):
        raise BadWaveform("a kick lies outside the node's crossings")
    return (kicks - node_edges[last]) / (node_edges[last + 1] - node_edges[last])


def sensitivity(delays, period, charge):
    """Phase shift per injected charge (rad/C), positive when the kick advances the edges."""
    if period <= 0 or charge == 0 or not math.isfinite(charge):
        raise ValueError("period and kick charge must be finite and non-zero")
    return -2 * math.pi * np.asarray(delays, dtype=float) / period / charge


def periodic(phases, values):
    """Samples sorted by phase in [0, 1), checked."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 4:
        raise ValueError("give four or more (phase, value) samples")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("a sample is not finite")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    return phases[order], values[order]


def interpolate(phases, values, at):
    """Linear interpolation of a periodic function of phase."""
    phases, values = periodic(phases, values)
    wrapped = np.concatenate(([phases[-1] - 1], phases, [phases[0] + 1]))
    extended = np.concatenate(([values[-1]], values, [values[0]]))
    return np.interp(np.mod(at, 1.0), wrapped, extended)


def mean_and_rms(phases, values, points=1000):
    """Mean and rms over a cycle of a periodic function given by samples."""
    grid = (np.arange(points) + 0.5) / points
    dense = interpolate(phases, values, grid)
    return float(dense.mean()), float(np.sqrt(np.mean(dense ** 2)))
