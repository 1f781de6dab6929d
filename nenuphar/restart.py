"""Restart, count and settling measurements of the closed loop"""

import math

import numpy as np

from .phase import BadWaveform, edge_errors

DIVISION = 16


def _edges(values, what):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise BadWaveform(f"{what} must be a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise BadWaveform(f"{what} must rise")
    return edges


def restart_error(ref_edges, fb_edges, wake, period):
    """First feedback edge after wake minus the reference edge that follows the wake edge.

    The wake edge itself is the first reference edge after wake (the driver delays it past
    the source time), so its partner is the next one. Positive means fb is late. An error
    beyond half a period can't be told from the neighbouring edge, and fails.
    """
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    if period <= 0:
        raise BadWaveform("period must be positive")
    ref, fb = ref[ref > wake], fb[fb > wake]
    if ref.size < 2:
        raise BadWaveform("no reference edge follows the wake edge")
    if fb.size < 1:
        raise BadWaveform("no feedback edge after wake")
    error = fb[0] - ref[1]
    if abs(error) >= period / 2:
        raise BadWaveform(f"first feedback edge {error:.3g} s from its reference edge, half a period or more")
    return float(error)


def worst(errors):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in errors]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("need finite values")
    return max(values, key=abs)


def ck_counts(ck_edges, fb_edges, wake):
    """Rising ck edges in each feedback period, the first one counted from wake."""
    ck = _edges(ck_edges, "ck edges")
    fb = _edges(fb_edges, "feedback edges")
    fb = fb[fb > wake]
    if fb.size < 1:
        raise BadWaveform("no feedback edge after wake")
    bounds = np.concatenate([[wake], fb])
    return [int(np.sum((ck > start) & (ck <= stop))) for start, stop in zip(bounds[:-1], bounds[1:])]


def count_errors(ck_edges, fb_edges, wake, cycles, division=DIVISION):
    """Feedback periods after wake whose ck count is not the division ratio.

    Each of the first cycles periods must hold exactly division ck edges, and a period
    that never ends (a missing fb edge) counts as an error.
    """
    if cycles < 1:
        raise ValueError("count at least one cycle")
    counts = ck_counts(ck_edges, fb_edges, wake)[:cycles]
    wrong = sum(1 for count in counts if count != division)
    return wrong + cycles - len(counts), counts


def step_move(codes, edge):
    """Fine-code change at the update that first uses the sample of feedback edge `edge`.

    codes holds the fine code after each feedback edge from the first after wake (edge 1).
    The filter uses at each edge the sample taken at the one before, so edge + 1 carries it.
    """
    values = list(codes)
    if edge < 1 or len(values) < edge + 1:
        raise ValueError(f"no fine code after feedback edge {edge + 1}")
    before, after = values[edge - 1], values[edge]
    for code in (before, after):
        if code is None or isinstance(code, bool) or not isinstance(code, int):
            raise ValueError("every fine code must be a known integer")
    return after - before


def sign_ok(late_move, early_move):
    """True when a late fb raises the fine code and an early fb lowers it."""
    return late_move > 0 and early_move < 0


def settled_cycle(codes, window=16, tolerance=1.0):
    """First cycle index at which the mean fine code of the last window cycles is within
    tolerance of the mean of the window before it, or None.
    """
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("fine codes must be finite numbers")
    if window < 1:
        raise ValueError("window must be at least one cycle")
    for index in range(2 * window, values.size + 1):
        recent = values[index - window:index].mean()
        before = values[index - 2 * window:index - window].mean()
        if abs(recent - before) < tolerance:
            return index - 1
    return None


def stated_step(restart_error, size):
    """Phase step of the reference after a wake, against the measured restart residual.

    A late first fb edge (positive residual) gets a reference moved early, and an early one a
    reference moved late, so that the two add and the first error is the larger.
    """
    try:
        restart_error, size = float(restart_error), float(size)
    except (TypeError, ValueError) as failure:
        raise ValueError("the restart residual and the step size must be numbers") from failure
    if not (math.isfinite(restart_error) and math.isfinite(size)) or size <= 0:
        raise ValueError("the restart residual must be finite and the step size positive")
    return size if restart_error < 0 else -size


def settled_stop(codes, flags, window=16, tolerance=1.0, after=16):
    """Last cycle of a settling run ended by the settling rule, or None while the rule is not met.

    The rule is met once the fine code has settled (settled_cycle), lock has been declared,
    and after more cycles have followed both with lock held all along. The offset is then
    averaged over at least after cycles past the settled one.
    """
    codes, flags = list(codes), list(flags)
    if len(codes) != len(flags):
        raise ValueError(f"{len(codes)} fine codes against {len(flags)} lock flags")
    if any(code is None or isinstance(code, bool) for code in codes):
        raise ValueError("a fine code is unknown")
    if after < 1:
        raise ValueError("at least one cycle must follow settling and lock")
    settled = settled_cycle(codes, window, tolerance)
    first, _, _ = lock_figures(flags)
    if settled is None or first is None:
        return None
    end = max(settled, first) + after
    if end >= len(codes) or any(flag != 1 for flag in flags[first:end + 1]):
        return None
    return end


def lock_figures(locked, start=0):
    """First cycle with lock from start on, whether it held to the end, and the locked cycles after it."""
    flags = list(locked)
    if any(flag not in (0, 1) or isinstance(flag, float) for flag in flags):
        raise ValueError("lock flags must be 0 or 1")
    first = next((index for index in range(start, len(flags)) if flags[index] == 1), None)
    if first is None:
        return None, False, 0
    held = all(flag == 1 for flag in flags[first:])
    return first, held, len(flags) - first - 1


def static_offset(errors, start):
    """Mean phase error from cycle start to the end."""
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("phase errors must be finite numbers")
    if start < 0 or values.size - start < 2:
        raise ValueError(f"fewer than two cycles from cycle {start} on")
    return float(values[start:].mean())


def corrected_fine(fine, f_measured, f_target, kdco):
    """Fine code that moves the measured frequency onto the target, K_DCO in Hz per LSB."""
    for value, what in ((fine, "fine"), (f_measured, "measured frequency"), (f_target, "target"), (kdco, "K_DCO")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{what} must be a finite number")
    if kdco <= 0 or f_measured <= 0 or f_target <= 0:
        raise ValueError("frequencies and K_DCO must be positive")
    return fine + (f_target - f_measured) / kdco


def mean_period(edges, start, stop=math.inf):
    """Mean period of the rising edges between start and stop, over whole periods."""
    times = _edges(edges, "edges")
    times = times[(times >= start) & (times <= stop)]
    if times.size < 3:
        raise BadWaveform(f"only {times.size} edges between {start:.4g} s and {stop:.4g} s")
    return float((times[-1] - times[0]) / (times.size - 1))


def cycle_errors(ref_edges, fb_edges, period, wake):
    """Phase error of every feedback edge after wake against its nearest reference edge."""
    fb = _edges(fb_edges, "feedback edges")
    return edge_errors(ref_edges, fb[fb > wake], period)


def hold_margin(waves, vdd, start, stop, held):
    """Least distance from vdd/2 of floating preset nodes between start and stop.

    held maps each column name to its preset level (1 or 0). A node must stay on its
    preset's side of vdd/2, so the margin is negative once one has crossed.
    """
    time = waves.get("time")
    if time is None or len(time) < 2:
        raise BadWaveform("no time column in the waveforms")
    if not held:
        raise ValueError("no nodes to check")
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise BadWaveform(f"no points between {start:g} and {stop:g} s")
    margins = []
    for name, level in held.items():
        if name not in waves:
            raise BadWaveform(f"no column {name} in the waveforms")
        if level not in (0, 1):
            raise ValueError(f"{name}: preset level must be 0 or 1")
        wave = np.asarray(waves[name])[window]
        margins.append((wave.min() - vdd / 2) if level else (vdd / 2 - wave.max()))
    return float(min(margins))


def settling_figures(records, window=16, tolerance=1.0, after_lock=16):
    """Settled cycle, lock and the static offset after settling, from one record a cycle.

    The loop counts as locked when lock is declared, holds to the end with at least
    after_lock locked cycles after it, and the fine code has settled. The offset is the
    mean phase error over the cycles after the settled one.
    """
    records = list(records)
    if not records:
        raise ValueError("no cycles recorded")
    codes = [record.get("fine") for record in records]
    flags = [record.get("locked") for record in records]
    if any(code is None for code in codes) or any(flag is None for flag in flags):
        raise ValueError("a recorded fine code or lock flag is unknown")
    settled = settled_cycle(codes, window, tolerance)
    first, held, after = lock_figures(flags)
    offset = None
    if settled is not None and settled < len(records) - 2:
        offset = static_offset([record["error"] for record in records], settled + 1)
    locked = first is not None and held and after >= after_lock and settled is not None
    return {"settled": settled, "lock": first, "held": held, "after_lock": after, "locked": locked,
            "offset": offset}
