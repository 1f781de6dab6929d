"""Loop analyses on the model"""

import math
from dataclasses import replace

import numpy as np

from . import jitter as noise, linear, logic
from .loop import ACQUIRE, LOCK, Loop, Noise, Runs, as_noise, band_search, noise_fields
from .params import DIVIDE, FINE_TOP, Registers
from .plant import fine_table

REFERENCES = (300e6, 350e6, 400e6)
ENDS = (300e6, 400e6)
# The reference's own white jitter, rms per edge, that every loop run takes. The datasheet
# states it as the most that the reference may carry.
REFERENCE_JITTER = 2e-12
# noise draws of each relock case, whose worst the relock rows take
RELOCK_DRAWS = 16
RELOCK_LIMIT = 25e-12
RELOCK_SETTLED = 1e-6
FREQUENCY_ERROR = 0.003


class Unresolved(RuntimeError):
    """A jitter-transfer sweep whose response stays inside its noise at the largest tone, or
    whose runs never start their tracking."""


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


def jitter_estimate(corner, gains, references=REFERENCES, dither=0, code_steps=None):
    """The jitter estimate at each reference, at the normalised gains: {f_ref: (parts, densities, offsets)}.

    gains: {f_ref: (kp, ki)}; dither: the gain tracking's dither in LSB; code_steps: the fine
    code's step in lock at each reference in LSB, {f_ref: step}, 1 LSB where not given. The DCO
    noise table and the path jitter must be in the corner.
    """
    _check_noise(corner)
    code_steps = code_steps or {}
    results = {}
    for f_ref in references:
        band, _, _ = locked_codes(corner, f_ref)
        alpha, beta = loop_gains(corner, f_ref, *gains[f_ref])
        results[f_ref] = noise.estimate(corner.dco_noise, corner.path_jitter, f_ref, float(corner.kdco[band]),
                                        corner.step, float(alpha), float(beta), dither=dither,
                                        code_step=code_steps.get(f_ref, 1.0))
    return results


# Codes either side of the locked code that the fine code visits in lock, besides the dither
VISITED_REACH = 8


def largest_step(corner, f_ref, dither=0, reach=VISITED_REACH):
    """Largest step of the fine code by magnitude among the codes visited in lock at a reference (mean LSB),
    and the lower code of that step."""
    _, fine, _ = locked_codes(corner, f_ref)
    return step_around(fine_table(corner), fine, dither, reach)


def step_around(levels, code, dither=0, reach=VISITED_REACH):
    """Largest step by magnitude between codes within reach plus dither of a code, and its lower code.

    levels: the output of every fine code (1024 values). A step counts when both its codes
    lie within the reach.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (FINE_TOP + 1,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"need the finite output of all {FINE_TOP + 1} fine codes")
    for name, value in (("code", code), ("dither", dither), ("reach", reach)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise ValueError(f"the {name} must be a whole number of codes, 0 or more, not {value!r}")
    if code > FINE_TOP:
        raise ValueError(f"code {code} is above {FINE_TOP}")
    low = max(code - reach - dither, 0)
    high = min(code + reach + dither, FINE_TOP)
    steps = np.diff(levels)[low:high]
    if steps.size == 0:
        raise ValueError(f"no code step between codes {low} and {high}")
    largest = int(np.argmax(np.abs(steps)))
    return float(abs(steps[largest])), low + largest


def worst_set(values, lowest=False):
    """(name, value) of the worst over weight sets {name: value}: the least with lowest, else the greatest.

    Of equal values the first named is taken.
    """
    if not isinstance(values, dict) or not values:
        raise ValueError("need the value of one weight set or more")
    checked = {}
    for name, value in values.items():
        value = float(value)
        if math.isnan(value):
            raise ValueError(f"the value of {name} is not a number")
        checked[name] = value
    pick = min if lowest else max
    name = pick(checked, key=lambda key: checked[key])
    return name, checked[name]


def scaled_cases(cases, gains, reference_gains):
    """Gain cases (f_ref, kp, ki), each gain scaled by the ratio of gains to reference_gains at its reference.

    gains and reference_gains: {f_ref: (kp, ki)}. Scaled gains are rounded and kept at 1 or more.
    """
    scaled = []
    for f_ref, kp, ki in cases:
        (kp_to, ki_to), (kp_from, ki_from) = gains[f_ref], reference_gains[f_ref]
        if kp_from <= 0 or ki_from <= 0:
            raise ValueError(f"reference gains at {f_ref / 1e6:.0f} MHz must be above zero")
        scaled.append((f_ref, max(1, round(kp * kp_to / kp_from)), max(1, round(ki * ki_to / ki_from))))
    return scaled


def tdc_input_jitter(corner, gains, references=REFERENCES, dither=0, reference=0.0):
    """The rms timing error at the TDC input by source at each reference: {f_ref: parts} (s).

    reference is the reference's own jitter, which the total counts whole.
    """
    _check_noise(corner)
    results = {}
    for f_ref in references:
        band, _, _ = locked_codes(corner, f_ref)
        alpha, beta = loop_gains(corner, f_ref, *gains[f_ref])
        results[f_ref] = noise.tdc_input(corner.dco_noise, corner.path_jitter, f_ref, float(corner.kdco[band]),
                                         float(alpha), float(beta), dither=dither, reference=reference)
    return results


def loop_noise(corner, f_ref, gains=None, reference=REFERENCE_JITTER):
    """The noise that the model's runs take at a reference, as a Noise.

    The ring and DAC through 1 - H at the gains (kp, ki), the targets' where not given, and
    the divider go on fb's edges, the TDC's sample path on its reading alone, and the
    reference carries its own jitter. The model's quantisers and the tracking dither are
    its own, so they are left out.
    """
    if gains is None:
        gains = ideal_gains(corner, f_ref, Registers().for_reference(f_ref))
    parts = tdc_input_jitter(corner, {f_ref: gains}, references=(f_ref,))[f_ref]
    return Noise(reference=float(reference), feedback=parts["feedback"], path=parts["path"])


def noise_of(given, corner, f_ref, gains=None):
    """The Noise of a run: loop_noise() where none is given, else the given Noise or value, or
    its entry for the reference where a dict {f_ref: ...} is given. A plain value is the
    reference's own jitter alone."""
    if given is None:
        return loop_noise(corner, f_ref, gains)
    if isinstance(given, dict):
        if f_ref not in given:
            raise KeyError(f"no noise given at {f_ref / 1e6:.0f} MHz")
        given = given[f_ref]
    return as_noise(given)


def tracking_dither(registers):
    """The rms dither (LSB) that the gain tracking adds in lock with these registers: D at one
    edge in 2^rate is D*2^(-rate/2) rms, white."""
    if not (registers.track_enable and registers.track_dither):
        return 0.0
    return float(registers.track_dither) * 2.0 ** (-registers.track_rate / 2)


def dither_reach(registers):
    """Codes either side that the tracking dither moves the fine code by in lock."""
    return int(registers.track_dither) if registers.track_enable else 0


def _check_noise(corner):
    if corner.dco_noise is None or corner.path_jitter is None:
        raise KeyError(f"the parameters of {corner.name} hold no DCO noise table or path jitter")


def normalise(corner, registers, references=REFERENCES, runs=32, noise=None, seed=11):
    """Gain normalisation from acquisition at the locked codes, over start phases.

    noise is as noise_of() takes it, the corner's own at the targets' gains by default.
    Returns, for each reference frequency, the arrays kp, ki, cal_error and the kp error
    against ideal_gains in percent.
    """
    return normalise_corners([corner], registers, references, runs, noise, seed)[corner.name]


def normalise_corners(corners, registers, references=REFERENCES, runs=32, noise=None, seed=11):
    """normalise() of several corners in one batch: {corner name: {f_ref: fits}}.

    Every corner takes the start phases and the unit noise draws that it takes alone, each
    scaled by its own noise.
    """
    names = [corner.name for corner in corners]
    if not names or len(set(names)) != len(names):
        raise ValueError("the corners of one batch need names of their own")
    rng = np.random.default_rng(seed)
    draws = [(f_ref, unit) for f_ref in references for unit in rng.uniform(-0.5, 0.5, runs)]
    cases = [(corner, f_ref, unit * corner.step * 14) for corner in corners for f_ref, unit in draws]
    f_refs = np.array([case[1] for case in cases])
    levels = {(corner.name, f_ref): noise_of(noise, corner, f_ref) for corner in corners for f_ref in references}
    batch = Runs([case[0] for case in cases], f_refs, [registers.for_reference(f) for f in f_refs],
                 seed=seed, noise_rows=np.tile(np.arange(len(draws)), len(corners)),
                 **noise_fields([levels[(case[0].name, case[1])] for case in cases]))
    locked = {(corner.name, f_ref): locked_codes(corner, f_ref) for corner in corners for f_ref in references}
    codes = [locked[(case[0].name, case[1])] for case in cases]
    first = 1 / f_refs + np.array([case[2] for case in cases])
    loop = Loop(batch, "acquire", first, 1, [c[0] for c in codes], [c[1] for c in codes],
                [c[2] for c in codes], cycles=1500, record=())
    for _ in range(loop.cycles):
        loop.step()
        if np.all(loop.normalised):
            break

    found = {}
    owner = np.repeat(np.arange(len(corners)), len(draws))
    for index, corner in enumerate(corners):
        results = found[corner.name] = {}
        for f_ref in references:
            chosen = (owner == index) & (f_refs == f_ref)
            kp_ideal, ki_ideal = ideal_gains(corner, f_ref, registers.for_reference(f_ref))
            results[f_ref] = dict(kp=loop.kp[chosen], ki=loop.ki[chosen],
                                  cal_error=loop.cal_error[chosen] | ~loop.normalised[chosen],
                                  error_pct=(loop.kp[chosen] / kp_ideal - 1) * 100,
                                  slope_sum=loop.slope_sum[chosen], slope_pairs=loop.slope_pairs[chosen])
    return found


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
              references=ENDS, cycles=None, noise=None, seed=5, duration=3e-6, weights=None, drift=None,
              shared_noise=False, draws=1):
    """Relock runs over every combination, each in `draws` noise draws, in one batch.

    corners: list of corners; gains: {(corner name, f_ref): (kp, ki)}; wake_lengths: list of
    (WAKE4_LEN, WAKE2_LEN); noise: as noise_of() takes it, each corner's own at its gains by
    default; weights: the tracked weight that standby kept, {(corner name, f_ref): w}, or
    None for a wake that loads the tracking as after a normalisation; drift: an optional
    wake drift table shared by every run. With shared_noise, every corner's runs take the
    unit noise draws of the first corner's runs in the same place, so that corners differ by
    their parameters alone. Returns the case list, with the draw last, and the traces of
    time, fb's error against ref and the TDC's reading.
    """
    cases = []
    for corner in corners:
        for f_ref in references:
            restarts = restart_errors if restart_errors is not None else corner.restart(f_ref)
            for restart in restarts:
                for frequency_error in frequency_errors:
                    for wake4, wake2 in wake_lengths:
                        for draw in range(draws):
                            cases.append((corner, f_ref, restart, frequency_error, wake4, wake2, draw))
    f_refs = np.array([case[1] for case in cases])
    registers_each = [replace(registers.for_reference(case[1]), wake4_len=case[4], wake2_len=case[5])
                      for case in cases]
    frequency_errors = np.array([case[3] for case in cases])
    levels = {}
    for case in cases:
        key = (case[0].name, case[1])
        if key not in levels:
            levels[key] = noise_of(noise, case[0], case[1], gains[key])
    # Draw d of a group's case c takes row d * cases + c, so more draws keep the first ones.
    owners = [case[0].name if shared_noise else "" for case in cases]
    sizes = {owner: owners.count(owner) // draws for owner in set(owners)}
    places = [owners[:k].count(owner) for k, owner in enumerate(owners)]
    noise_rows = np.array([place % draws * sizes[owner] + place // draws for owner, place in zip(owners, places)])
    batch = Runs([case[0] for case in cases], f_refs, registers_each,
                 frequency_error=frequency_errors, seed=seed, drift=drift, noise_rows=noise_rows,
                 **noise_fields([levels[(case[0].name, case[1])] for case in cases]))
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
    tracking = None
    if weights is not None:
        kept = np.array([weights[(case[0].name, case[1])] for case in cases])
        tracking = dict(accumulator=np.round((kept + 0.5) * 2.0 ** logic.used_shift(batch.track_shift)).astype(np.int64),
                        tracked=True, lfsr=logic.LFSR_SEED)
    loop = Loop(batch, "wake", first, 1, band, fine, integrator, kp, ki, cycles=cycles,
                record=("time", "error", "reading"), tracking=tracking)
    loop.run()
    return cases, loop.traces()


def relock(corners, registers, gains, wake4=None, wake2=None, noise=None, seed=5, weights=None, drift=None,
           shared_noise=False, draws=1):
    """relock_us and relock_error_ps of every case, worst over its noise draws, and their worst.

    Both judge fb's edges against the reference's, never the TDC's reading, whose own worst
    error after RELOCK_SETTLED each row gives as reading_ps. drift is an optional wake drift
    table. A run that never settles makes relock_us infinite, as does a case with any.
    """
    wake4 = registers.wake4_len if wake4 is None else wake4
    wake2 = registers.wake2_len if wake2 is None else wake2
    cases, traces = wake_runs(corners, registers, gains, [(wake4, wake2)], None,
                              (FREQUENCY_ERROR, -FREQUENCY_ERROR), noise=noise, seed=seed, weights=weights,
                              drift=drift, shared_noise=shared_noise, draws=draws)
    times, errors = traces["time"], traces["error"]
    settled = settle_time(times, errors)
    late = np.where(times >= RELOCK_SETTLED, np.abs(errors), 0).max(axis=1)
    read = np.where(times >= RELOCK_SETTLED, np.abs(traces["reading"]), 0).max(axis=1)
    rows = worst_of_draws([(case[0].name, case[1], case[2], case[3]) for case in cases], settled, late, read)
    worst_time = np.inf if np.any(np.isnan(settled)) else float(np.max(settled)) * 1e6
    return dict(rows=rows, relock_us=worst_time, relock_error_ps=float(late.max()) * 1e12,
                reading_error_ps=float(read.max()) * 1e12)


def worst_of_draws(keys, settled, late, read):
    """One relock row a case from its runs: keys (corner name, f_ref, restart, frequency error)
    a run, with each run's settling time (s, nan if it never settles) and largest errors of
    fb against ref and of the TDC's reading after RELOCK_SETTLED (s).

    A row takes the worst of its runs, and nan relock_us if any never settles.
    """
    settled, late, read = (np.asarray(values, dtype=float) for values in (settled, late, read))
    if not (len(keys) == settled.size == late.size == read.size) or not keys:
        raise ValueError("give one key, settling time and pair of errors for every run")
    if not (np.all(np.isfinite(late)) and np.all(np.isfinite(read))):
        raise ValueError("a run's largest error is not finite")
    grouped = {}
    for index, key in enumerate(keys):
        grouped.setdefault(tuple(key), []).append(index)
    rows = []
    for (name, f_ref, restart, frequency_error), runs in grouped.items():
        times_each = settled[runs]
        rows.append(dict(corner=name, f_ref=f_ref, restart_ps=restart * 1e12, frequency_error=frequency_error,
                         relock_us=math.nan if np.any(np.isnan(times_each)) else float(times_each.max()) * 1e6,
                         error_ps=float(late[runs].max()) * 1e12, reading_ps=float(read[runs].max()) * 1e12,
                         draws=len(runs)))
    return rows


def relock_by_corner(rows):
    """{corner name: (relock_us, relock_error_ps)}, the worst of each corner's relock rows.

    A run that never settles makes its corner's relock_us infinite, as in relock().
    """
    found = {}
    for row in rows:
        found.setdefault(row["corner"], []).append(row)
    return {name: (math.inf if any(math.isnan(row["relock_us"]) for row in own)
                   else max(row["relock_us"] for row in own), max(row["error_ps"] for row in own))
            for name, own in found.items()}


def choose_wake_lengths(corners, registers, gains, wake4_choices=(0, 8, 16, 24, 32, 48),
                        wake2_choices=(0, 16, 32, 48, 64, 96), noise=None, seed=5):
    """Worst relock time of every (WAKE4_LEN, WAKE2_LEN) over corners and cases.

    Returns the table {(wake4, wake2): worst relock_us} and the pair with the least worst time.
    """
    lengths = [(w4, w2) for w4 in wake4_choices for w2 in wake2_choices]
    cases, traces = wake_runs(corners, registers, gains, lengths, None,
                              (FREQUENCY_ERROR, -FREQUENCY_ERROR), noise=noise, seed=seed,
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


def bounded_figures(frequency, response_db, level=-3.0):
    """response_figures(), with an end of the sweep as the bandwidth where the response does not cross -3 dB.

    Returns the bandwidth, the peaking and "at least" or "at most" where the bandwidth is the
    sweep's last or first tone, else None.
    """
    frequency = np.asarray(frequency, dtype=float)
    response_db = np.asarray(response_db, dtype=float)
    if frequency.shape == response_db.shape and frequency.size >= 2 and np.all(np.isfinite(response_db)):
        peaking = max(float(np.max(response_db)), 0.0)
        if response_db[-1] >= level:
            return float(frequency[-1]), peaking, "at least"
        if response_db[0] < level:
            return float(frequency[0]), peaking, "at most"
    width, peaking = response_figures(frequency, response_db)
    return width, peaking, None


TONE_FREQUENCIES = np.geomspace(0.7e6, 11.2e6, 9)
# The tone is this share of the rms error at the TDC input, or the next one up where the
# sweep doesn't resolve it.
TONE_SHARES = (1 / 8, 1 / 4, 1 / 2)
# The seeds' runs start at the second share: a seeded DAC's wider code steps leave most sweeps
# unresolved at the first, and a pass of ten seeds costs about 4 CPU-minutes.
SEED_TONE_SHARES = TONE_SHARES[1:]
TONE_RESOLUTION_DB = 0.15
# points judged for the resolution: those above this response
RESOLVED_FROM_DB = -6.0
PAIRS = 8
SETTLE = 512
MEASURE = 16384
# Before the measurement the accumulator is held at TRACK.shift 24, a time constant of about
# 200,000 cycles, so that the tracking's correlation reads the gain at a given weight. Each
# stage sets every run of a case to the weight that the case's reading calls for.
HELD_SHIFT = 24
CONVERGE = (2000, 3000)
# A relay of +-w/64 in noise of sigma half steps has a gain of 0.8*w/(64*sigma).
RELAY_WEIGHT = 64 / 0.8
REFERENCE_WINDOW = 4096
# The bandwidth runs judge the loop at its measured start weight and with the tracking free
JUDGEMENTS = ("start", "free")
# Cycles from lock in which every run must have measured its start: the settling edges and
# the samples with room for unusable ones
START_WAIT = 1024
# Each judged weight lies this many standard deviations of the starts or of the wander out
JUDGED_SPREAD = 2.0
# least share of the correlation from the +-1 codes taken for the wander's pull
RELAY_SHARE_MIN = 0.2


def extreme_gains(result, references=REFERENCES):
    """The lowest and highest kp that the cold starts fitted at each reference, with their ki.

    result is cold_starts()'s. Of the starts at the lowest kp the lowest ki is taken, and
    of those at the highest kp the highest ki. Returns [(f_ref, kp, ki), ...].
    """
    cases = []
    for f_ref in references:
        fitted = (result["f_ref"] == f_ref) & result["normalised"] & ~result["cal_error"]
        if not np.any(fitted):
            raise RuntimeError(f"no cold start fitted its gains at {f_ref / 1e6:.0f} MHz")
        kp, ki = result["kp"][fitted], result["ki"][fitted]
        low, high = kp.min(), kp.max()
        cases.append((float(f_ref), int(low), int(ki[kp == low].min())))
        cases.append((float(f_ref), int(high), int(ki[kp == high].max())))
    return cases


def pair_transfer(lock_output, tone, phase):
    """Mean transfer of tone pairs and its standard error in dB.

    lock_output: complex lock-in of fb's deviation, shape (pairs, 2), the second run of a pair
    with the tone turned by pi and the same reference jitter, so the jitter's own share of
    the lock-in cancels in the pair. phase: each pair's first tone phase at edge 0.
    """
    lock_output = np.asarray(lock_output, dtype=complex)
    phase = np.asarray(phase, dtype=float)
    if lock_output.ndim != 2 or lock_output.shape[1] != 2 or lock_output.shape[0] < 2:
        raise ValueError("give two or more pairs of lock-in values")
    if phase.shape != lock_output.shape[:1]:
        raise ValueError("give one tone phase for each pair")
    if not (np.all(np.isfinite(lock_output)) and np.all(np.isfinite(phase)) and tone > 0):
        raise ValueError("the lock-in values and phases must be finite and the tone positive")
    stimulus = tone * -1j * np.exp(1j * phase)
    each = (lock_output[:, 0] - lock_output[:, 1]) / (2 * stimulus)
    mean = complex(np.mean(each))
    error = float(np.std(each, ddof=1) / np.sqrt(each.size) / abs(mean))
    return mean, 20 / math.log(10) * error


def tracked_runs(corner, cases, jitter, shares, frequencies=TONE_FREQUENCIES, pairs=PAIRS, settle=SETTLE,
                 measure=MEASURE, converge=CONVERGE, registers=None, seed=21, judge="free"):
    """Jitter transfer of the quantised loop at gear 1 with the gain tracking running.

    cases: [(f_ref, kp, ki)], jitter: {f_ref: Noise, or the reference's own rms jitter (s)},
    shares: the tone of each case as a share of the rms error at the TDC input that its noise
    gives. Each point runs `pairs` pairs of runs, a pair sharing its noise draws with the tone
    turned by pi in its second run. Every run locks with its tracking measuring its own start
    weight, as after a normalisation.

    judge "start" holds every run of a case at the start weight JUDGED_SPREAD standard
    deviations of its runs' starts from their mean. judge "free" brings the tracking near its
    settled weight through the stages of `converge`, which correct the weight by the tracking's
    own reading with its accumulator held, moves it JUDGED_SPREAD standard deviations of its
    steady wander away, and lets it run at the register's shift through the settling and the
    measurement. The case with the least kp at its reference takes the lower weight and the
    others the higher one, so that each gain extreme is judged further out. With the tracking
    off the runs keep the weight that KICK gives. Returns, for each case, the frequencies, the
    response in dB, the standard error of each point in dB, the tone, the mean weight of the
    measurement, the tracking's own reading of the in-lock gain against its target
    (16*kp*S/alpha, 1 on target, nan with the tracking off), the mean and standard deviation
    of the measured starts, the weight judged and the wander's standard deviation (nan where
    not found).
    """
    return tracked_blocks([(corner, cases, jitter, shares)], frequencies, pairs, settle, measure, converge,
                          registers, seed, judge)[0]


def judged_sides(cases):
    """-1 for the case with the least kp at its reference (the first of equals), +1 for the others."""
    least = {}
    for index, (f_ref, kp, _) in enumerate(cases):
        if f_ref not in least or kp < cases[least[f_ref]][1]:
            least[f_ref] = index
    return np.array([-1 if least[case[0]] == index else 1 for index, case in enumerate(cases)])


def tracked_blocks(blocks, frequencies=TONE_FREQUENCIES, pairs=PAIRS, settle=SETTLE, measure=MEASURE,
                   converge=CONVERGE, registers=None, seed=21, judge="free", sides=None):
    """tracked_runs() of several corners in one batch: blocks [(corner, cases, jitter, shares)].

    Every block takes the tone phases and the unit noise draws that it takes alone. sides
    gives each block's side of every case (-1 for the lower weight, +1 for the higher), where
    the block holds only some of the cases that were judged together, else judged_sides() of
    the block's cases. Returns tracked_runs()'s list of results for each block.
    """
    if judge not in JUDGEMENTS:
        raise ValueError(f"judge must be one of {JUDGEMENTS}, not {judge!r}")
    registers = registers or Registers()
    runs_each, phases, noise_rows, given, sides = [], [], [], sides, []
    if given is not None and len(given) != len(blocks):
        raise ValueError("give the sides of every block")
    for number, (corner, cases, jitter, shares) in enumerate(blocks):
        if len(cases) != len(shares):
            raise ValueError("give one tone share for each case")
        first_case = len(sides)
        own = [(corner, first_case + index, case, share, frequency, turn, as_noise(jitter[case[0]]))
               for index, (case, share) in enumerate(zip(cases, shares))
               for frequency in frequencies for pair in range(pairs) for turn in (0, 1)]
        drawn = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(own) // 2).repeat(2)
        phases.append(drawn + np.pi * np.array([run[5] for run in own]))
        noise_rows.append(np.arange(len(own)) // 2)
        own_sides = judged_sides(cases) if given is None else np.asarray(given[number])
        if own_sides.shape != (len(cases),) or not np.all(np.isin(own_sides, (-1, 1))):
            raise ValueError("give a side of -1 or +1 for every case")
        sides += list(own_sides)
        runs_each += own
    count = len(sides)
    sides = np.array(sides)
    phases, noise_rows = np.concatenate(phases), np.concatenate(noise_rows)
    f_ref = np.array([run[2][0] for run in runs_each])
    bins = np.array([max(1, round(run[4] / run[2][0] * measure)) for run in runs_each])
    tone_frequency = bins * f_ref / measure
    tone = np.array([run[3] * run[6].total for run in runs_each])
    frequency_each = np.array([run[4] for run in runs_each])
    fields = [replace(registers.for_reference(run[2][0]), track_shift=HELD_SHIFT) for run in runs_each]
    batch = Runs([run[0] for run in runs_each], f_ref, fields, tone=tone,
                 tone_frequency=tone_frequency, tone_phase=phases, seed=seed, noise_rows=noise_rows,
                 **noise_fields([run[6] for run in runs_each]))
    locked = {}
    for run in runs_each:
        locked.setdefault((id(run[0]), run[2][0]), locked_codes(run[0], run[2][0]))
    codes = [locked[(id(run[0]), run[2][0])] for run in runs_each]
    tracking = bool(registers.track_enable and registers.track_dither)
    measured = tracking and bool(registers.track_measure)
    total = start_wait(registers) + sum(converge) + settle + measure
    loop = Loop(batch, "lock", 1 / f_ref, 1, [c[0] for c in codes], [c[1] for c in codes], [c[2] for c in codes],
                [run[2][1] for run in runs_each], [run[2][2] for run in runs_each], cycles=total, record=(),
                window=REFERENCE_WINDOW)
    case_of = np.array([run[1] for run in runs_each])
    shift = int(registers.track_shift)
    start_mean, start_spread = np.full(count, math.nan), np.full(count, math.nan)
    judged, wander = np.full(count, math.nan), np.full(count, math.nan)
    if tracking:
        starts = measured_start(loop, start_wait(registers))
        if measured:
            start_mean = np.array([starts[case_of == k].mean() for k in range(count)])
            start_spread = np.array([starts[case_of == k].std(ddof=1) for k in range(count)])
        else:
            start_mean = logic.unit_weight(registers.kick, np.array([run[2][1] for run in runs_each]))
            start_mean = np.array([start_mean[case_of == k][0] for k in range(count)], dtype=float)
            start_spread = np.zeros(count)
        low, high = loop.runs.track_min, loop.runs.track_max
        if judge == "start":
            judged = np.round(start_mean + sides * JUDGED_SPREAD * start_spread)
            held = np.clip(judged[case_of], low, high).astype(np.int64)
            loop.runs.track_shift = np.full(loop.runs.batch, shift)
            loop.runs.track_min, loop.runs.track_max = held, held.copy()
            loop.accumulator = held << logic.used_shift(shift)
            loop.tracked[:] = True
        else:
            settled = converge_tracking(loop, case_of, start_mean, converge, shift)
            settled = np.array([settled[case_of == k][0] for k in range(count)])
            wander = tracking_wander(loop, case_of, count, settled, shift)
            judged = settled + sides * JUDGED_SPREAD * wander
            loop.accumulator = np.round((np.clip(judged[case_of], low, high) + 0.5)
                                        * 2.0 ** logic.used_shift(shift)).astype(np.int64)
    else:
        loop.runs.track_shift = np.full(loop.runs.batch, shift)

    # settle, then lock in on fb's deviation edge by edge
    for _ in range(settle):
        loop.step()
    loop.correlation[:] = 0
    loop.updates[:] = 0
    omega = 2 * np.pi * tone_frequency / f_ref
    turn = -1j * omega
    sums = np.zeros(loop.runs.batch, dtype=complex)
    weights = np.zeros(loop.runs.batch)
    for _ in range(measure):
        deviation = loop.time - loop.index / f_ref
        sums += deviation * np.exp(turn * loop.index)
        weights += loop.weight_in_use()
        loop.step()
    lock_output = 2 * sums / measure
    readings = tracking_reading(loop, case_of, count) if tracking else None

    found, case = [], 0
    for corner, cases, jitter, shares in blocks:
        results = []
        for _ in cases:
            chosen = case_of == case
            response, error = [], []
            for frequency in frequencies:
                point = np.nonzero(chosen & (frequency_each == frequency))[0]
                mean, spread = pair_transfer(lock_output[point].reshape(-1, 2), tone[point[0]], phases[point][::2])
                response.append(20 * np.log10(abs(mean)))
                error.append(spread)
            results.append(dict(frequency=tone_frequency[chosen].reshape(len(frequencies), -1)[:, 0],
                                response_db=np.array(response), error_db=np.array(error), tone=tone[chosen][0],
                                weight=float(weights[chosen].mean() / measure),
                                tracked_gain=float(readings[case]) if tracking else math.nan,
                                start_mean=float(start_mean[case]), start_spread=float(start_spread[case]),
                                judged_weight=float(judged[case]), wander=float(wander[case])))
            case += 1
        found.append(results)
    return found


def start_wait(registers):
    """Cycles that a batch runs from lock before its tracking is judged: START_WAIT with a
    measured start, else the few edges until the tracking first runs."""
    return START_WAIT if registers.track_measure else 16


def measured_start(loop, cycles=START_WAIT):
    """Run a batch that has just locked for exactly `cycles` steps, so that the batch's other
    runs do not change a run's own, and return every run's measured start weight (-1 where the
    start was loaded from KICK). Every run's tracking must have started by then.
    """
    for _ in range(cycles):
        loop.step()
    if not np.all(loop.tracked):
        raise Unresolved(f"the tracking of {int(np.sum(~loop.tracked))} runs had not started "
                         f"{cycles} cycles after lock")
    return loop.start_weight.astype(float)


def tracking_wander(loop, groups, count, weights, shift):
    """Standard deviation of the tracked weight about its settled value, per group of runs.

    From the tracking's updates since its correlation was last cleared: an update of A has a
    variance of (16*kp)^2*E[y^2], and the weight's pull back to its settled value w is
    r*alpha*D/(w*2^F) per update, r the share of the correlation that the +-1 codes give,
    because only they scale with the weight. The stationary deviation of A/2^F is then
    16*kp*sqrt(E[y^2]*w/(2*r*alpha*D*2^F)).
    """
    shift = int(logic.used_shift(shift))
    wander = np.empty(count)
    for k, chosen, updates, first in tracking_groups(loop, groups, count):
        correlation = float(loop.correlation[chosen].sum())
        share = float(loop.relay_correlation[chosen].sum()) / correlation if correlation > 0 else 1.0
        share = min(max(share, RELAY_SHARE_MIN), 1.0)
        mean_square = float(loop.squares[chosen].sum()) / updates
        pull = share * loop.runs.alpha[first] * loop.runs.track_dither[first] / 2.0 ** shift
        wander[k] = 16 * loop.kp[first] * math.sqrt(mean_square * weights[k] / (2 * pull)) / 2.0 ** shift
    return wander


def converge_tracking(loop, groups, start, converge=CONVERGE, shift=Registers.track_shift):
    """Bring the gain tracking of a batch near its settled weight, then run it at `shift`.

    groups: each run's group, whose runs share gains and noise; start: each group's first
    weight. The accumulator is held at HELD_SHIFT while each stage of `converge` runs, and
    every run of a group then takes the group's mean weight divided by the tracking's reading
    over the stage, which is proportional to the weight near its settled value. The stages
    dither at every edge, whatever the register's rate, because the settled weight does not
    depend on the rate and the reading's noise falls with the updates. Returns the weights in
    force at the end. The tracking's sums then hold the last stage's updates.
    """
    count = len(start)
    low, high = loop.runs.track_min, loop.runs.track_max
    if np.any(loop.runs.track_enable == 0) or np.any(loop.runs.track_dither == 0):
        raise ValueError("the gain tracking is off in some runs")
    weight = np.asarray(start, dtype=float)
    loop.runs.track_shift = np.full(loop.runs.batch, HELD_SHIFT)
    rate = loop.runs.track_rate.copy()
    loop.runs.track_rate = np.zeros_like(rate)
    if not np.all(loop.tracked):
        raise RuntimeError("the gain tracking has not started in every run")
    for length in converge:
        loop.accumulator = np.round((np.clip(weight[groups], low, high) + 0.5) * 2 ** HELD_SHIFT).astype(np.int64)
        loop.correlation[:] = 0
        loop.updates[:] = 0
        loop.squares[:] = 0
        loop.relay_correlation[:] = 0
        used = np.zeros(loop.runs.batch)
        for _ in range(length):
            loop.step()
            used += loop.weight_in_use()
        reading = tracking_reading(loop, groups, count)
        weight = np.array([used[groups == k].mean() / length for k in range(count)]) / reading
    loop.runs.track_shift = np.full(loop.runs.batch, shift)
    loop.runs.track_rate = rate
    # The filter takes the floor of A / 2^F, so A starts half a step up.
    weight = np.clip(weight[groups], low, high)
    loop.accumulator = np.round((weight + 0.5) * 2.0 ** shift).astype(np.int64)
    return weight


def tracking_groups(loop, groups, count):
    """Each group of runs as (k, its runs, its tracking updates, its first run); a group
    without an update fails."""
    for k in range(count):
        chosen = groups == k
        updates = int(loop.updates[chosen].sum())
        if updates == 0:
            raise RuntimeError("the gain tracking made no update")
        yield k, chosen, updates, np.nonzero(chosen)[0][0]


def tracking_reading(loop, groups, count):
    """The gain tracking's reading of the in-lock gain against its target, 16*kp*S/(alpha*D), per group of runs.

    S is the mean of -(filter input)*(sign) over the loop's tracking updates since its
    correlation was last cleared, divided by D. Runs of a group share alpha, kp and D.
    """
    readings = np.empty(count)
    for k, chosen, updates, first in tracking_groups(loop, groups, count):
        readings[k] = (16 * loop.kp[first] * loop.correlation[chosen].sum() / updates
                       / (loop.runs.alpha[first] * loop.runs.track_dither[first]))
    return readings


PROBE = 0.3e-12


def gain_check(scenarios, runs=32, converge=CONVERGE, measure=40000, probe=PROBE, registers=None, seed=51):
    """The in-lock gain with the tracking settled, read by the tracking and by an independent probe.

    scenarios: [(corner, f_ref, kp, ki, noise)], noise a Noise or the reference's own rms
    jitter. Each scenario's runs settle the tracking
    as the bandwidth runs do and then run at the register's shift for `measure` cycles. The
    reference edges carry a white +-probe sequence of their own, and the gain that the loop
    has for it is G = -E[y(k+1) p(k)] h / probe^2 (64ths of a half step per half step, y the
    filter input of the code of edge k, h the half step). The loop's in-lock gain against
    its target is then 16*kp*G*s/alpha with s the fine code's slope, 1 on target. Returns,
    per scenario, that ratio with its standard error over the runs, the tracking's own
    reading and the mean weight.
    """
    registers = registers or Registers()
    rows = [scenario for scenario in scenarios for _ in range(runs)]
    groups = np.repeat(np.arange(len(scenarios)), runs)
    f_ref = np.array([row[1] for row in rows])
    total = start_wait(registers) + sum(converge) + measure + 64
    signs = np.random.default_rng(seed + 1).choice(np.array([-1, 1], dtype=np.int8),
                                                   (len(rows), total + REFERENCE_WINDOW + 64))
    batch = Runs([row[0] for row in rows], f_ref, [registers.for_reference(f) for f in f_ref],
                 seed=seed, probe=signs, probe_size=probe, **noise_fields([row[4] for row in rows]))
    codes = [locked_codes(row[0], row[1]) for row in rows]
    loop = Loop(batch, "lock", 1 / f_ref, 1, [c[0] for c in codes], [c[1] for c in codes], [c[2] for c in codes],
                [row[2] for row in rows], [row[3] for row in rows], cycles=total, record=(),
                window=REFERENCE_WINDOW)
    start = np.array([RELAY_WEIGHT * as_noise(scenario[4]).total / (scenario[0].step / 2) for scenario in scenarios])
    measured_start(loop, start_wait(registers))
    converge_tracking(loop, groups, start, converge, int(registers.track_shift))

    # correlate the filter input with the probe on the edge whose code it holds
    loop.correlation[:] = 0
    loop.updates[:] = 0
    products = np.zeros(loop.runs.batch)
    weights = np.zeros(loop.runs.batch)
    for _ in range(measure):
        loop.step()
        products += loop.filter_input * signs[loop.runs.rows, loop.index - 2]
        weights += loop.weight_in_use()
    reading = tracking_reading(loop, groups, len(scenarios))

    results = []
    for k, (corner, f_ref_k, kp, ki, jitter) in enumerate(scenarios):
        chosen = groups == k
        band, _, _ = locked_codes(corner, f_ref_k)
        slope = corner.slope(band, f_ref_k)
        gain = -products[chosen] / measure * (corner.step / 2) / probe
        ratio = 16 * kp * gain * slope / registers.for_reference(f_ref_k).alpha
        results.append(dict(ratio=float(ratio.mean()), ratio_error=float(ratio.std(ddof=1) / math.sqrt(runs)),
                            reading=float(reading[k]), weight=float(weights[chosen].mean() / measure)))
    return results


def resolved(result):
    """Whether a case's sweep resolves its tone: every point above RESOLVED_FROM_DB within TONE_RESOLUTION_DB."""
    judged = result["response_db"] > RESOLVED_FROM_DB
    return bool(np.all(result["error_db"][judged] <= TONE_RESOLUTION_DB))


def bandwidth(corner, cases, jitter, registers=None, **options):
    """Bandwidth and peaking with the gain tracking running, at given gains.

    cases: [(f_ref, kp, ki)], jitter: {f_ref: Noise, or the reference's own rms jitter (s)}. Each case runs
    at the smallest tone of TONE_SHARES that its sweep resolves, trying the next share for
    the cases that are not resolved. Returns bw_min_mhz, bw_max_mhz, peaking_db and the rows.
    """
    result = bandwidth_sets([(corner, cases, jitter)], registers, **options)[0]
    if result["unresolved"]:
        raise Unresolved(result["unresolved"])
    return result


def bandwidth_sets(sets, registers=None, shares=TONE_SHARES, **options):
    """bandwidth() of several corners in one batch: sets [(corner, cases, jitter)], tried at each of shares.

    Returns bandwidth()'s result for each set. A set with a case whose sweep resolves no tone
    has no rows, and its unresolved entry gives the case.
    """
    registers = registers or Registers()
    done = [{} for _ in sets]
    waiting = [list(cases) for _, cases, _ in sets]
    every_side = [judged_sides(cases) for _, cases, _ in sets]
    for share in shares:
        running = [index for index, cases in enumerate(waiting) if cases]
        if not running:
            break
        blocks = [(sets[index][0], waiting[index], sets[index][2], [share] * len(waiting[index])) for index in running]
        sides = [[every_side[index][sets[index][1].index(case)] for case in waiting[index]] for index in running]
        for index, results in zip(running, tracked_blocks(blocks, registers=registers, sides=sides, **options)):
            for case, result in zip(waiting[index], results):
                if resolved(result) or share == shares[-1]:
                    done[index][case] = result
            waiting[index] = [case for case in waiting[index] if case not in done[index]]
    return [_bandwidth_rows(corner, cases, found) for (corner, cases, _), found in zip(sets, done)]


def _bandwidth_rows(corner, cases, done):
    rows = []
    for case in cases:
        result = done[case]
        if not resolved(result):
            return dict(rows=[], unresolved=f"the sweep at {case[0] / 1e6:.0f} MHz, kp {case[1]}, does not resolve "
                                            f"a tone of {result['tone'] * 1e12:.2f} ps to {TONE_RESOLUTION_DB} dB")
        width, peaking, bound = bounded_figures(result["frequency"], result["response_db"])
        f_ref, kp, ki = case
        alpha, beta = loop_gains(corner, f_ref, kp, ki)
        linear_width, linear_peaking = linear.bandwidth(alpha, beta, f_ref)
        rows.append(dict(f_ref=f_ref, kp=kp, ki=ki, weight=result["weight"], tracked_gain=result["tracked_gain"],
                         start_mean=result.get("start_mean", math.nan),
                         start_spread=result.get("start_spread", math.nan),
                         judged_weight=result.get("judged_weight", math.nan), wander=result.get("wander", math.nan),
                         tone_ps=result["tone"] * 1e12,
                         error_db=float(result["error_db"][result["response_db"] > RESOLVED_FROM_DB].max()),
                         bw_mhz=width / 1e6, bound=bound, peaking_db=peaking, linear_bw_mhz=linear_width / 1e6,
                         linear_peaking_db=linear_peaking))
    return dict(rows=rows, unresolved=None, bw_min_mhz=min(r["bw_mhz"] for r in rows),
                bw_max_mhz=max(r["bw_mhz"] for r in rows), peaking_db=max(r["peaking_db"] for r in rows))


def cold_starts(corner, registers, runs=1000, references=ENDS, noise=None, spread=0.015,
                gain_factor=1.0, cycles=4000, until="lock", seed=31):
    """Cold starts from reset over start phases and DCO offsets, in one batch.

    Each run starts its ring at a random phase of the first reference cycle, with the DCO
    moved by a random offset within +-spread (about a band step either way, so the search
    ends at every position of the target inside a band). Default gains are multiplied by
    gain_factor. Runs stop at lock, or at the end of acquisition with until="acquire".
    noise is as noise_of() takes it, the corner's own at the targets' gains by default.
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
    levels = {f_ref: noise_of(noise, corner, f_ref) for f_ref in references}
    batch = Runs([corner] * f_refs.size, f_refs, registers_each, frequency_error=offsets, seed=seed,
                 **noise_fields([levels[f_ref] for f_ref in f_refs]))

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
