"""Loop analyses on the model"""

import math
from dataclasses import replace

import numpy as np

from . import linear
from .loop import ACQUIRE, LOCK, Loop, Runs, band_search
from .params import DIVIDE, Registers

REFERENCES = (300e6, 350e6, 400e6)
ENDS = (300e6, 400e6)
JITTER = 2e-12
RELOCK_LIMIT = 25e-12
RELOCK_SETTLED = 1e-6
FREQUENCY_ERROR = 0.003


def locked_codes(corner, f_ref):
    """(band, fine code, integrator) of the settled loop, with the integrator on the exact code."""
    band, fine = corner.locked_code(DIVIDE * f_ref)
    return band, int(round(fine)), int(round(fine * 4096))


def ideal_gains(corner, f_ref, registers):
    """Gains (kp, ki) in register units that the targets call for at the band in use."""
    band, _, _ = locked_codes(corner, f_ref)
    slope = corner.slope(band, f_ref)
    return registers.alpha / 2 ** 16 / slope * 64, registers.beta / 2 ** 22 / slope * 4096


def loop_gains(corner, f_ref, kp, ki):
    """Linear alpha and beta of given register gains at the band in use."""
    band, _, _ = locked_codes(corner, f_ref)
    slope = corner.slope(band, f_ref)
    return slope * np.asarray(kp) / 64, slope * np.asarray(ki) / 4096


def start_near_lock(corner, f_ref, phase):
    """First fb edge time and its reference index for a loop started `phase` off reference edge 1."""
    return 1 / f_ref + phase, 1


def normalise(corner, registers, references=REFERENCES, runs=32, jitter=JITTER, seed=11):
    """Gain normalisation from acquisition at the locked codes, over start phases.

    Returns, for each reference frequency, the arrays kp, ki, cal_error and the kp error
    against ideal_gains in percent.
    """
    rng = np.random.default_rng(seed)
    cases = [(f_ref, phase) for f_ref in references
             for phase in rng.uniform(-0.5, 0.5, runs) * corner.step * 14]
    f_refs = np.array([case[0] for case in cases])
    batch = Runs([corner] * len(cases), f_refs, [registers.for_reference(f) for f in f_refs],
                 jitter=jitter, seed=seed)
    codes = [locked_codes(corner, f) for f in f_refs]
    first = 1 / f_refs + np.array([case[1] for case in cases])
    loop = Loop(batch, "acquire", first, 1, [c[0] for c in codes], [c[1] for c in codes],
                [c[2] for c in codes], cycles=1500, record=())
    for _ in range(loop.cycles):
        loop.step()
        if np.all(loop.normalised):
            break

    results = {}
    for f_ref in references:
        chosen = f_refs == f_ref
        kp_ideal, ki_ideal = ideal_gains(corner, f_ref, registers.for_reference(f_ref))
        results[f_ref] = dict(kp=loop.kp[chosen], ki=loop.ki[chosen],
                              cal_error=loop.cal_error[chosen] | ~loop.normalised[chosen],
                              error_pct=(loop.kp[chosen] / kp_ideal - 1) * 100,
                              slope_sum=loop.slope_sum[chosen], slope_pairs=loop.slope_pairs[chosen])
    return results


def typical_gains(normalised):
    """The median outcome of a normalisation batch: (kp, ki)."""
    order = np.argsort(normalised["kp"])
    middle = order[len(order) // 2]
    return int(normalised["kp"][middle]), int(normalised["ki"][middle])


def settle_time(times, errors, limit=RELOCK_LIMIT):
    """Time of the first edge after which |error| stays under `limit` (nan if it never does).

    times and errors have shape (runs, cycles); times count from the wake edge.
    """
    times = np.atleast_2d(np.asarray(times, dtype=float))
    errors = np.atleast_2d(np.asarray(errors, dtype=float))
    if times.shape != errors.shape or times.shape[1] == 0:
        raise ValueError("times and errors must have the same non-empty shape")
    outside = np.abs(errors) >= limit
    cycles = errors.shape[1]
    last = np.where(outside.any(axis=1), cycles - 1 - np.argmax(outside[:, ::-1], axis=1), -1)
    settled = last + 1
    result = np.full(errors.shape[0], np.nan)
    inside = settled < cycles
    result[inside] = times[np.nonzero(inside)[0], settled[inside]]
    result[~inside & (last < 0)] = times[~inside & (last < 0), 0]
    return result


def wake_runs(corners, registers, gains, wake_lengths, restart_errors, frequency_errors,
              references=ENDS, cycles=None, jitter=JITTER, seed=5, duration=3e-6):
    """Relock runs over every combination, in one batch.

    corners: list of corners; gains: {(corner name, f_ref): (kp, ki)}; wake_lengths: list of
    (WAKE4_LEN, WAKE2_LEN). Returns the case list and the traces of time and error.
    """
    cases = []
    for corner in corners:
        for f_ref in references:
            restarts = restart_errors if restart_errors is not None else corner.restart(f_ref)
            for restart in restarts:
                for frequency_error in frequency_errors:
                    for wake4, wake2 in wake_lengths:
                        cases.append((corner, f_ref, restart, frequency_error, wake4, wake2))
    f_refs = np.array([case[1] for case in cases])
    registers_each = [replace(registers.for_reference(case[1]), wake4_len=case[4], wake2_len=case[5])
                      for case in cases]
    frequency_errors = np.array([case[3] for case in cases])
    batch = Runs([case[0] for case in cases], f_refs, registers_each, jitter=jitter,
                 frequency_error=frequency_errors, seed=seed)
    codes = [locked_codes(case[0], case[1]) for case in cases]
    band = np.array([c[0] for c in codes])
    fine = np.array([c[1] for c in codes])
    integrator = np.array([c[2] for c in codes])
    kp = np.array([gains[(case[0].name, case[1])][0] for case in cases])
    ki = np.array([gains[(case[0].name, case[1])][1] for case in cases])

    # first edge: restart error at the locked code, plus the frequency error's own share
    restart = np.array([case[2] for case in cases])
    first = restart + DIVIDE / batch.frequency(band, fine) + (integrator / 4096 - fine) * 0
    if cycles is None:
        cycles = int(math.ceil(duration * max(references)))
    loop = Loop(batch, "wake", first, 1, band, fine, integrator, kp, ki, cycles=cycles,
                record=("time", "error"))
    loop.run()
    return cases, loop.traces()


def relock(corners, registers, gains, wake4=None, wake2=None, jitter=JITTER, seed=5):
    """relock_us and relock_error_ps of every case, and their worst."""
    wake4 = registers.wake4_len if wake4 is None else wake4
    wake2 = registers.wake2_len if wake2 is None else wake2
    cases, traces = wake_runs(corners, registers, gains, [(wake4, wake2)], None,
                              (FREQUENCY_ERROR, -FREQUENCY_ERROR), jitter=jitter, seed=seed)
    times, errors = traces["time"], traces["error"]
    settled = settle_time(times, errors)
    late = np.where(times >= RELOCK_SETTLED, np.abs(errors), 0).max(axis=1)
    rows = [dict(corner=case[0].name, f_ref=case[1], restart_ps=case[2] * 1e12,
                 frequency_error=case[3], relock_us=settled[k] * 1e6, error_ps=late[k] * 1e12)
            for k, case in enumerate(cases)]
    worst_time = np.inf if np.any(np.isnan(settled)) else float(np.max(settled)) * 1e6
    return dict(rows=rows, relock_us=worst_time, relock_error_ps=float(late.max()) * 1e12)


def choose_wake_lengths(corners, registers, gains, wake4_choices=(0, 8, 16, 24, 32, 48),
                        wake2_choices=(0, 16, 32, 48, 64, 96), jitter=JITTER, seed=5):
    """Worst relock time of every (WAKE4_LEN, WAKE2_LEN) over corners and cases.

    Returns the table {(wake4, wake2): worst relock_us} and the pair with the least worst time.
    """
    lengths = [(w4, w2) for w4 in wake4_choices for w2 in wake2_choices]
    cases, traces = wake_runs(corners, registers, gains, lengths, None,
                              (FREQUENCY_ERROR, -FREQUENCY_ERROR), jitter=jitter, seed=seed,
                              duration=1.5e-6)
    settled = settle_time(traces["time"], traces["error"])
    settled = np.where(np.isnan(settled), np.inf, settled)
    table = {}
    for pair in lengths:
        chosen = np.array([(case[4], case[5]) == pair for case in cases])
        table[pair] = float(settled[chosen].max()) * 1e6
    best = min(lengths, key=lambda pair: (table[pair], pair[0] + pair[1]))
    return table, best


def wake_response(corner, f_ref, band, fine, integrator, kp, ki, frequency_error=0.0,
                  restart_error=0.0, step=0.0, cycles=64, registers=None, jitter=0.0, seed=0):
    """Phase error of each fb edge after wake (s), from preset codes.

    restart_error is the first fb edge's error against its reference edge as measured
    (the frequency error's share included), and `step` moves every reference edge after
    the wake edge, so the first error is restart_error - step.
    """
    registers = registers or Registers().for_reference(f_ref)
    batch = Runs([corner], f_ref, [registers], jitter=jitter, frequency_error=frequency_error,
                 step=step, seed=seed)
    first = 1 / f_ref + restart_error
    loop = Loop(batch, "wake", first, 1, band, fine, integrator, kp, ki, cycles=cycles,
                record=("error",))
    return loop.run().traces()["error"][0]


def model_error_pct(model_errors, loop_errors, step):
    """RMS difference of model and loop phase errors after a step, in percent of the step."""
    model_errors = _series(model_errors, "model")
    loop_errors = _series(loop_errors, "loop")
    if model_errors.shape != loop_errors.shape:
        raise ValueError(f"model has {model_errors.size} cycles and loop {loop_errors.size}")
    step = float(step)
    if not math.isfinite(step) or step == 0:
        raise ValueError("the step must be a finite non-zero value")
    difference = model_errors - loop_errors
    return float(np.sqrt(np.mean(difference ** 2)) / abs(step) * 100)


def _series(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{name} errors are not numbers") from failure
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} errors must be a non-empty list of values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} errors hold a value that is not finite")
    return values
