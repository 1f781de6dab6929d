"""Loop analyses on the model"""

import math
from dataclasses import replace

import numpy as np

from . import jitter as noise, linear, logic
from .loop import ACQUIRE, LOCK, Loop, Runs, band_search
from .params import DIVIDE, Registers

REFERENCES = (300e6, 350e6, 400e6)
ENDS = (300e6, 400e6)
JITTER = 2e-12
RELOCK_LIMIT = 25e-12
RELOCK_SETTLED = 1e-6
FREQUENCY_ERROR = 0.003


# The comparison window is never shorter than this many cycles
SETTLING_MINIMUM = 10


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


def jitter_estimate(corner, gains, references=REFERENCES):
    """The jitter estimate at each reference, at the normalised gains: {f_ref: (parts, densities, offsets)}.

    gains: {f_ref: (kp, ki)}. The DCO noise table and the path jitter must be in the corner.
    """
    if corner.dco_noise is None or corner.path_jitter is None:
        raise KeyError(f"the parameters of {corner.name} hold no DCO noise table or path jitter")
    results = {}
    for f_ref in references:
        band, _, _ = locked_codes(corner, f_ref)
        alpha, beta = loop_gains(corner, f_ref, *gains[f_ref])
        results[f_ref] = noise.estimate(corner.dco_noise, corner.path_jitter, f_ref, float(corner.kdco[band]),
                                        corner.step, float(alpha), float(beta))
    return results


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
              references=ENDS, cycles=None, jitter=JITTER, seed=5, duration=3e-6, drift=None):
    """Relock runs over every combination, in one batch.

    corners: list of corners; gains: {(corner name, f_ref): (kp, ki)}; wake_lengths: list of
    (WAKE4_LEN, WAKE2_LEN); drift: an optional wake drift table shared by every run. Returns
    the case list and the traces of time and error.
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
                 frequency_error=frequency_errors, seed=seed, drift=drift)
    codes = [locked_codes(case[0], case[1]) for case in cases]
    band = np.array([c[0] for c in codes])
    fine = np.array([c[1] for c in codes])
    integrator = np.array([c[2] for c in codes])
    kp = np.array([gains[(case[0].name, case[1])][0] for case in cases])
    ki = np.array([gains[(case[0].name, case[1])][1] for case in cases])

    # first edge: restart error at the locked code, plus the frequency error's own share
    restart = np.array([case[2] for case in cases])
    first = restart + DIVIDE / batch.frequency(band, fine)
    if cycles is None:
        cycles = int(math.ceil(duration * max(references)))
    loop = Loop(batch, "wake", first, 1, band, fine, integrator, kp, ki, cycles=cycles,
                record=("time", "error"))
    loop.run()
    return cases, loop.traces()


def relock(corners, registers, gains, wake4=None, wake2=None, jitter=JITTER, seed=5, drift=None):
    """relock_us and relock_error_ps of every case, and their worst, with an optional wake drift table."""
    wake4 = registers.wake4_len if wake4 is None else wake4
    wake2 = registers.wake2_len if wake2 is None else wake2
    cases, traces = wake_runs(corners, registers, gains, [(wake4, wake2)], None,
                              (FREQUENCY_ERROR, -FREQUENCY_ERROR), jitter=jitter, seed=seed, drift=drift)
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
                  restart_error=0.0, step=0.0, cycles=64, registers=None, jitter=0.0, seed=0, drift=None):
    """Phase error of each fb edge after wake (s), from preset codes.

    restart_error is the first fb edge's error against its reference edge as measured
    (the frequency error's share included), and `step` moves every reference edge after
    the wake edge, so the first error is restart_error - step. drift is an optional table
    of the ring's relative frequency error against time since wake (s), which moves every
    period after the first edge.
    """
    registers = registers or Registers().for_reference(f_ref)
    batch = Runs([corner], f_ref, [registers], jitter=jitter, frequency_error=frequency_error,
                 step=step, seed=seed, drift=drift)
    first = 1 / f_ref + restart_error
    loop = Loop(batch, "wake", first, 1, band, fine, integrator, kp, ki, cycles=cycles,
                record=("error",))
    return loop.run().traces()["error"][0]


def settling_window(loop_errors, tdc_step, minimum=SETTLING_MINIMUM):
    """Cycles of the comparison window: from the step to the first cycle after which the loop's
    error stays within one TDC step, and at least minimum cycles (all of them if fewer)."""
    loop_errors = _series(loop_errors, "loop")
    tdc_step = float(tdc_step)
    if not math.isfinite(tdc_step) or tdc_step <= 0:
        raise ValueError("the TDC step must be a finite positive value")
    if isinstance(minimum, bool) or not isinstance(minimum, int) or minimum < 1:
        raise ValueError(f"the window's minimum must be a whole number of cycles, not {minimum!r}")
    outside = np.flatnonzero(np.abs(loop_errors) > tdc_step)
    last = int(outside[-1]) if outside.size else 0
    return min(max(last + 1, minimum), loop_errors.size)


def model_error_pct(model_errors, loop_errors, tdc_step, minimum=SETTLING_MINIMUM):
    """RMS difference of model and loop phase errors over the settling window, in percent of
    the loop's first error."""
    model_errors = _series(model_errors, "model")
    loop_errors = _series(loop_errors, "loop")
    if model_errors.shape != loop_errors.shape:
        raise ValueError(f"model has {model_errors.size} cycles and loop {loop_errors.size}")
    first = abs(float(loop_errors[0]))
    if first == 0:
        raise ValueError("the loop's first error is zero, so no share of it can be taken")
    window = settling_window(loop_errors, tdc_step, minimum)
    difference = model_errors[:window] - loop_errors[:window]
    return float(np.sqrt(np.mean(difference ** 2)) / first * 100)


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


def lock_in(signal, frequency, f_ref):
    """Complex amplitude of the tone at `frequency` in a signal sampled once a reference cycle."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 2 or not np.all(np.isfinite(signal)):
        raise ValueError("the signal must be a finite 1-D series of two or more samples")
    index = np.arange(signal.size)
    return 2 * np.mean(signal * np.exp(-2j * np.pi * frequency / f_ref * index))


def transfer(output, tone, frequency, f_ref, phase=0.0):
    """Ratio of the output's tone to a reference tone tone*sin(2*pi*f*k/f_ref + phase)."""
    index = np.arange(np.asarray(output).size)
    reference = tone * np.sin(2 * np.pi * frequency / f_ref * index + phase)
    return lock_in(output, frequency, f_ref) / lock_in(reference, frequency, f_ref)


def response_figures(frequency, response_db):
    """(-3 dB bandwidth in Hz, peaking in dB) of a measured jitter transfer."""
    response_db = np.asarray(response_db, dtype=float)
    return linear.crossing(frequency, response_db), max(float(np.max(response_db)), 0.0)


TONE_FREQUENCIES = np.geomspace(0.5e6, 25e6, 20)
TONES = (1e-12, 2e-12)
SETTLE = 1024
MEASURE = 16384


def tone_runs(corner, f_refs, gains, kicks, tones=TONES, frequencies=TONE_FREQUENCIES,
              jitter=JITTER, settle=SETTLE, measure=MEASURE, seed=21):
    """Jitter transfer of the quantised loop at gear 1, over every case in one batch.

    gains: list of (kp, ki) for each f_ref in f_refs, kicks: the KICK values to try.
    Tone frequencies are moved onto whole periods of the measuring window. Returns
    {(f_ref, kp, ki, kick, tone): (frequencies, response in dB)}.
    """
    cases = []
    for f_ref, (kp, ki) in zip(f_refs, gains):
        for kick in kicks:
            for tone in tones:
                for frequency in frequencies:
                    bins = max(1, round(frequency / f_ref * measure))
                    cases.append((f_ref, kp, ki, kick, tone, bins * f_ref / measure))
    f_ref = np.array([case[0] for case in cases])
    registers = [replace(Registers().for_reference(case[0]), kick=case[3]) for case in cases]
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(cases))
    batch = Runs([corner] * len(cases), f_ref, registers, jitter=jitter,
                 tone=[case[4] for case in cases], tone_frequency=[case[5] for case in cases],
                 tone_phase=phases, seed=seed)
    codes = [locked_codes(corner, f) for f in f_ref]
    loop = Loop(batch, "lock", 1 / f_ref, 1, [c[0] for c in codes], [c[1] for c in codes],
                [c[2] for c in codes], [case[1] for case in cases], [case[2] for case in cases],
                cycles=settle + measure, record=("time",))
    times = loop.run().traces()["time"][:, settle:]

    # fb's deviation from the ideal grid, reference edge k+1 onwards
    index = np.arange(settle + 1, settle + 1 + measure)
    results = {}
    for k, case in enumerate(cases):
        output = times[k] - index / case[0]
        start_phase = 2 * np.pi * case[5] / case[0] * (settle + 1) + phases[k]
        gain = abs(transfer(output, case[4], case[5], case[0], start_phase))
        key = case[:5]
        frequency, response = results.setdefault(key, ([], []))
        frequency.append(case[5])
        response.append(20 * np.log10(gain))
    return {key: (np.array(f), np.array(r)) for key, (f, r) in results.items()}


def bandwidth(corner, normalised, kicks=(Registers.kick,), references=REFERENCES, **options):
    """Bandwidth and peaking after gain normalisation, at the lowest and highest fitted gains.

    normalised: the result of normalise() for this corner. Returns {kick: dict of
    bw_min_mhz, bw_max_mhz, peaking_db and the rows of every case}.
    """
    # Keep the tones above the lock-in's noise floor when the reference jitter is larger
    # than the 2 ps they were sized for.
    jitter = options.get("jitter", JITTER)
    options.setdefault("tones", tuple(tone * max(1.0, jitter / JITTER) for tone in TONES))
    f_refs, gains = [], []
    for f_ref in references:
        fits = normalised[f_ref]
        usable = ~fits["cal_error"]
        if not np.any(usable):
            raise RuntimeError(f"gain normalisation failed at {corner.name}, {f_ref / 1e6:.0f} MHz")
        for pick in (np.argmin, np.argmax):
            chosen = np.nonzero(usable)[0][pick(fits["kp"][usable])]
            f_refs.append(f_ref)
            gains.append((int(fits["kp"][chosen]), int(fits["ki"][chosen])))
    responses = tone_runs(corner, f_refs, gains, kicks, **options)

    summary = {}
    for kick in kicks:
        rows = []
        for (f_ref, kp, ki, case_kick, tone), (frequency, response) in responses.items():
            if case_kick != kick:
                continue
            width, peaking = response_figures(frequency, response)
            alpha, beta = loop_gains(corner, f_ref, kp, ki)
            linear_width, linear_peaking = linear.bandwidth(alpha, beta, f_ref)
            rows.append(dict(f_ref=f_ref, kp=kp, ki=ki, weight=int(logic.unit_weight(kick, kp)), tone_ps=tone * 1e12, bw_mhz=width / 1e6,
                             peaking_db=peaking, linear_bw_mhz=linear_width / 1e6,
                             linear_peaking_db=linear_peaking))
        summary[kick] = dict(rows=rows, bw_min_mhz=min(r["bw_mhz"] for r in rows),
                               bw_max_mhz=max(r["bw_mhz"] for r in rows),
                               peaking_db=max(r["peaking_db"] for r in rows))
    return summary


def cold_starts(corner, registers, runs=1000, references=ENDS, jitter=JITTER, spread=0.015,
                gain_factor=1.0, cycles=4000, until="lock", seed=31):
    """Cold starts from reset over start phases and DCO offsets, in one batch.

    Each run starts its ring at a random phase of the first reference cycle, with the DCO
    moved by a random offset within +-spread (about a band step either way, so the search
    ends at every position of the target inside a band). Default gains are multiplied by
    gain_factor. Runs stop at lock, or at the end of acquisition with until="acquire".
    """
    rng = np.random.default_rng(seed)
    f_refs = np.repeat(np.asarray(references, dtype=float), runs)
    phases = rng.uniform(0, 1, f_refs.size) / f_refs
    offsets = rng.uniform(-spread, spread, f_refs.size)
    registers_each = []
    for f_ref in f_refs:
        fields = registers.for_reference(f_ref)
        registers_each.append(replace(fields, kp=max(1, round(fields.kp * gain_factor)),
                                      ki=max(1, round(fields.ki * gain_factor))))
    batch = Runs([corner] * f_refs.size, f_refs, registers_each, jitter=jitter,
                 frequency_error=offsets, seed=seed)

    band, first = band_search(batch, phases)
    first_index = np.rint(first * f_refs).astype(np.int64)
    loop = Loop(batch, "acquire", first, first_index, band, 512, 512 * 4096, cycles=cycles, record=())
    done = loop.lock_time if until == "lock" else loop.acquire_time
    for _ in range(cycles):
        loop.step()
        done = loop.lock_time if until == "lock" else loop.acquire_time
        if not np.any(np.isnan(done)):
            break

    # gain fit against the slope of the band in use
    slope = corner.kdco[band] * (1 + offsets) / (DIVIDE * f_refs) / f_refs / (corner.step / 2)
    alpha = np.array([r.alpha for r in registers_each]) / 2 ** 16
    error_pct = (loop.kp / (alpha / slope * 64) - 1) * 100
    return dict(f_ref=f_refs, band=band, time=done, end=first + cycles / f_refs, cal_error=loop.cal_error, kp=loop.kp,
                ki=loop.ki, normalised=loop.normalised, error_pct=error_pct)


def cold_lock(corner, registers, runs=1000, **options):
    """cold_lock_us (worst over runs and reference ends) and the 95th percentile fit error.

    With any run unlocked, cold_lock_us is a lower bound: the end of the longest unlocked run.
    """
    result = cold_starts(corner, registers, runs, **options)
    times = result["time"]
    fitted = result["normalised"] & ~result["cal_error"]
    unlocked = np.isnan(times)

    # count a run that never locked at its end, a lower bound of its lock time
    worst = float(np.where(unlocked, result["end"], times).max()) * 1e6
    errors = np.abs(result["error_pct"][fitted])
    return dict(cold_lock_us=worst, unlocked=int(unlocked.sum()),
                cal_errors=int(result["cal_error"].sum()),
                norm_error_p95_pct=float(np.percentile(errors, 95)) if errors.size else np.inf,
                norm_error_median_pct=float(np.median(result["error_pct"][fitted])) if errors.size else np.inf,
                result=result)


def acquisition_sweep(corner, registers, factors=(0.5, 0.75, 1.0, 1.25, 1.5, 1.9), runs=32,
                      cycles=3000, **options):
    """Acquisition on default gains scaled by each factor: {factor: (worst time in us, failures)}."""
    table = {}
    for factor in factors:
        result = cold_starts(corner, registers, runs, gain_factor=factor, cycles=cycles,
                             until="acquire", **options)
        times = result["time"]
        failed = int(np.isnan(times).sum())
        table[factor] = (float(np.nanmax(times)) * 1e6 if failed < times.size else np.inf, failed)
    return table
