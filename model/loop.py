"""Sampled loop with the sequencer, one step per fb edge"""

import math
from dataclasses import dataclass

import numpy as np

from . import logic
from .params import BANDS, DIVIDE, Registers, check_drift
from .plant import Sampler, drift_factor, fine_table, reference_edges

# sequencer states, as in STATUS[6:4]
RESET, SEARCH, ACQUIRE, NORMALISE, LOCK, STANDBY, WAKE = range(7)

SEARCH_SETTLE = 8
SEARCH_WINDOW = 128
# The loop closes this many reference cycles after the last count window, for the
# synchronisers between the ref-domain sequencer and the fb-domain filter.
HANDOVER = 4
WALK_STEP = 16
WALK_LIMIT = 6
LEG_LIMIT = 128
SATURATED_LIMIT = 16
# gear factors of a cold acquisition on the default gains and of a relock in ACQUIRE
COLD_ACQUIRE_GEAR = 4
ACQUIRE_GEAR = 2
RECORDED = ("time", "error", "reading", "fine", "state", "locked", "total", "code")
# the edge noise's own stream of a seed, apart from the reference's
EDGE_NOISE_STREAM = 7
# edges kept either side of the runs when a window of reference edges moves on
WINDOW_MARGIN = 8


def per_run(value, batch, dtype=float):
    return np.broadcast_to(np.asarray(value, dtype=dtype), (batch,)).copy()


@dataclass(frozen=True)
class Noise:
    """White rms jitter per edge (s) of the three places where noise enters the loop.

    reference is the reference's own, on its edges. feedback is on fb's edges and stands for
    the divider and for the ring and DAC as they reach fb through the loop. path is the
    TDC's own line, replica and drivers, which only the TDC's reading carries. The first two
    move fb against ref, and the loop follows the third through H.
    """

    reference: float = 0.0
    feedback: float = 0.0
    path: float = 0.0

    def __post_init__(self):
        for name in ("reference", "feedback", "path"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                    or not math.isfinite(value) or value < 0:
                raise ValueError(f"the {name} jitter must be a finite value of 0 or more, not {value!r}")

    @property
    def total(self):
        """rms error at the TDC input."""
        return math.sqrt(self.reference ** 2 + self.feedback ** 2 + self.path ** 2)


def as_noise(value):
    """A Noise from a Noise, or from a single value taken as the reference's own jitter."""
    return value if isinstance(value, Noise) else Noise(reference=value)


def noise_fields(noises):
    """Runs' keyword arguments jitter, feedback_jitter and path_jitter from one Noise or value a run."""
    each = [as_noise(value) for value in noises]
    return dict(jitter=[item.reference for item in each], feedback_jitter=[item.feedback for item in each],
                path_jitter=[item.path for item in each])


@dataclass
class Runs:
    """A batch of runs: corner and stimulus of each, one value per run or one for all.

    drift is an optional table (times since the wake edge at time zero, relative frequency
    errors) shared by every run, which moves each period from the first fb edge on.
    jitter is the reference's own rms jitter per edge, feedback_jitter that of fb's edges and
    path_jitter that of the TDC's reading alone (see Noise). noise_rows gives runs that share
    all three the same row. probe is an
    optional array of signs, one row a run and one column a reference edge, that moves each
    edge by probe_size times its sign.
    """

    corners: list
    f_ref: np.ndarray
    registers: list
    jitter: object = 0.0
    feedback_jitter: object = 0.0
    path_jitter: object = 0.0
    tone: object = 0.0
    tone_frequency: object = 0.0
    tone_phase: object = 0.0
    frequency_error: object = 0.0
    step: object = 0.0
    seed: int = 0
    drift: object = None
    noise_rows: object = None
    probe: object = None
    probe_size: float = 0.0

    def __post_init__(self):
        self.batch = len(self.corners)
        self.f_ref = per_run(self.f_ref, self.batch)
        self.period = 1 / self.f_ref
        self.f_low = np.stack([corner.f_low for corner in self.corners])
        self.kdco = np.stack([corner.kdco for corner in self.corners])
        self.thresholds = np.stack([corner.thresholds for corner in self.corners])

        # one fine code table a corner, because a table a run costs a large batch its cache
        tables = {}
        self.owner = np.array([tables.setdefault(id(corner), len(tables)) for corner in self.corners], dtype=np.int64)
        distinct = {id(corner): corner for corner in self.corners}
        self.fine_tables = np.stack([fine_table(distinct[key]) for key in tables])
        self.frequency_error = per_run(self.frequency_error, self.batch)
        self.rows = np.arange(self.batch)
        self.feedback_jitter = per_run(self.feedback_jitter, self.batch)
        self.path_jitter = per_run(self.path_jitter, self.batch)
        for name in ("feedback_jitter", "path_jitter"):
            values = getattr(self, name)
            if not np.all(np.isfinite(values)) or np.any(values < 0):
                raise ValueError(f"{name} must be finite and 0 or more")
        if self.drift is not None:
            self.drift = check_drift(self.drift)

        # register fields
        for name in ("alpha", "beta", "kp", "ki", "lock_count", "norm_samples", "wake4_len",
                     "wake2_len", "kick", "track_enable", "track_measure", "track_dither", "track_rate", "track_shift", "track_min", "track_max"):
            setattr(self, name, np.array([getattr(r, name) for r in self.registers], dtype=np.int64))

    def frequency(self, band, fine):
        f = self.f_low[self.rows, band] + self.fine_tables[self.owner, fine] * self.kdco[self.rows, band]
        return f * (1 + self.frequency_error)

    def edge_noise(self):
        """A source of the feedback and path jitter of every run, one call an fb edge.

        Runs that share a noise row draw alike. The draws don't depend on the reference's
        window, so a sliding window and a whole run see the same noise.
        """
        if not (np.any(self.feedback_jitter) or np.any(self.path_jitter)):
            return None
        rows = self.rows if self.noise_rows is None else np.asarray(self.noise_rows)
        if rows.shape != (self.batch,) or rows.dtype.kind not in "iu" or np.any(rows < 0):
            raise ValueError("noise_rows must give one row index of 0 or more for every run")
        count = int(rows.max()) + 1
        steps = iter(range(2 ** 62))
        whole = count == self.batch and np.array_equal(rows, np.arange(count))

        # A generator of its own for each step, drawing one pair a row, gives a row the same
        # draws in a batch with more rows.
        def draw():
            generator = np.random.default_rng((self.seed, EDGE_NOISE_STREAM, next(steps)))
            unit = generator.standard_normal((count, 2))
            feedback, path = unit[:, 0], unit[:, 1]
            if not whole:
                feedback, path = feedback.take(rows), path.take(rows)
            return self.feedback_jitter * feedback, self.path_jitter * path
        return draw

    def edges(self, count, first=0):
        edges = reference_edges(self.f_ref, count, self.batch, self.jitter, self.tone,
                                self.tone_frequency, self.tone_phase, self.step, 0, self.seed, self.noise_rows, first)
        if self.probe is not None:
            if first + count > self.probe.shape[1]:
                raise ValueError(f"the probe covers {self.probe.shape[1]} edges, not {first + count}")
            edges = edges + self.probe_size * self.probe[:, first:first + count]
        return edges


def band_search(runs, start_phase, scale=1.0):
    """Mirror of the band search: (band, time of the last count's end, fb phase then).

    The ring starts start_phase (s) after reset is released at reference edge 0, at band
    32 and fine 512. fb's phase in whole fb cycles runs continuously across band changes,
    and a window counts the integer crossings inside it.
    """
    batch = runs.batch
    period = runs.period
    fine = np.full(batch, 512)
    band = np.zeros(batch, dtype=np.int64)
    phase = np.zeros(batch)
    now = start_phase.copy()
    edge = np.zeros(batch)

    for bit in range(5, -1, -1):
        band = band | (1 << bit)
        rate = runs.frequency(band, fine) * scale / DIVIDE

        # settle, then count over the window
        edge = edge + SEARCH_SETTLE * period
        phase = phase + rate * np.maximum(edge - now, 0)
        now = np.maximum(now, edge)
        begin = np.floor(phase)
        edge = edge + SEARCH_WINDOW * period
        phase = phase + rate * (edge - now)
        now = edge
        count = np.floor(phase) - begin
        band = np.where(count < SEARCH_WINDOW, band & ~(1 << bit), band)

    # run on at the final band until the loop closes
    rate = runs.frequency(band, fine) * scale / DIVIDE
    close = edge + HANDOVER * period
    phase = phase + rate * (close - now)
    first = close + (np.floor(phase) + 1 - phase) / rate
    return band, first


class Loop:
    """Closed loop of a batch of runs from a given first fb edge.

    mode "acquire" starts a cold start after band search (gear 4, default gains, integrator
    at fine 512), "wake" starts from restored codes in the wake gear, and "lock" starts
    from given codes and gains at gear 1 with normalisation done. The first fb edge keeps
    the presets and its code is not used, as after div_rst or at the loop's closing.

    tracking is the gain tracking's state kept across standby, as returned by kept(): its
    accumulator, whether it has run since the last normalisation, and the LFSR. Without it a
    "lock" or "wake" start loads the accumulator at its first LOCK cycle, as after a
    normalisation.
    """

    def __init__(self, runs, mode, first_edge, first_index, band, fine, integrator,
                 kp=None, ki=None, cycles=1000, record=RECORDED, tracking=None, window=None):
        batch = runs.batch
        self.runs = runs
        self.cycles = cycles
        self.window = window
        self.base = 0
        if window is None:
            self.reference = runs.edges(int(np.max(first_index)) + cycles + cycles // 8 + 16)
        else:
            self.reference = runs.edges(int(np.max(first_index)) + window)
        self.time = per_run(first_edge, batch)
        self.index = per_run(first_index, batch, np.int64)
        self.edge_noise = runs.edge_noise()
        self.feedback_noise = np.zeros(batch)
        self.path_noise = np.zeros(batch)
        self.band = per_run(band, batch, np.int64)
        self.fine = per_run(fine, batch, np.int64)
        self.integrator = per_run(integrator, batch, np.int64)
        self.kp = per_run(runs.kp if kp is None else kp, batch, np.int64)
        self.ki = per_run(runs.ki if ki is None else ki, batch, np.int64)
        self.weight = logic.unit_weight(runs.kick, self.kp)
        self.residue = np.zeros(batch, dtype=np.int64)

        # gain tracking: accumulator, run since normalisation, load or start measurement
        # pending, LFSR and the signs applied one and two edges ago (0 where none was)
        if tracking is None:
            self.accumulator = np.zeros(batch, dtype=np.int64)
            self.tracked = np.zeros(batch, dtype=bool)
            self.fresh = np.full(batch, mode in ("lock", "wake"))
            self.lfsr = np.full(batch, logic.LFSR_SEED, dtype=np.int64)
        else:
            self.accumulator = per_run(tracking["accumulator"], batch, np.int64)
            self.tracked = per_run(tracking["tracked"], batch, bool)
            self.fresh = per_run(tracking.get("fresh", False), batch, bool)
            self.lfsr = per_run(tracking["lfsr"], batch, np.int64)
        self.settle_count = np.zeros(batch, dtype=np.int64)
        self.sample_count = np.zeros(batch, dtype=np.int64)
        self.hits = np.zeros(batch, dtype=np.int64)
        self.start_weight = np.full(batch, -1, dtype=np.int64)
        self.start_time = np.full(batch, np.nan)
        self.applied = np.zeros((batch, 2), dtype=np.int64)
        self.correlation = np.zeros(batch, dtype=np.int64)
        self.updates = np.zeros(batch, dtype=np.int64)
        self.squares = np.zeros(batch, dtype=np.int64)
        self.relay_correlation = np.zeros(batch, dtype=np.int64)
        self.filter_input = np.zeros(batch, dtype=np.int64)

        self.late = np.ones(batch, dtype=bool)
        self.known = np.zeros(batch, dtype=bool)
        self.through = np.zeros(batch, dtype=bool)
        self.count = np.zeros(batch, dtype=np.int64)
        self.valid = np.zeros(batch, dtype=bool)
        self.quiet = np.zeros(batch, dtype=np.int64)
        self.saturated_run = np.zeros(batch, dtype=np.int64)
        self.locked = np.zeros(batch, dtype=bool)
        self.lock_time = np.full(batch, np.nan)
        self.acquire_time = np.full(batch, np.nan)
        self.cal_error = np.zeros(batch, dtype=bool)
        self.normalised = np.zeros(batch, dtype=bool)
        self.previous_code = np.zeros(batch, dtype=np.int64)

        # gear schedule and state
        if mode == "acquire":
            self.state = np.full(batch, ACQUIRE)
            self.wake_count = runs.wake4_len + runs.wake2_len
        elif mode == "wake":
            self.state = np.full(batch, WAKE)
            self.wake_count = np.zeros(batch, dtype=np.int64)
            self.normalised[:] = True
        elif mode == "lock":
            self.state = np.full(batch, LOCK)
            self.wake_count = runs.wake4_len + runs.wake2_len
            self.normalised[:] = True
        else:
            raise ValueError(f"unknown start mode {mode!r}")

        # normalisation bookkeeping
        self.walk_up = np.zeros(batch, dtype=bool)
        self.leg_length = np.zeros(batch, dtype=np.int64)
        self.leg_start = np.zeros(batch, dtype=bool)
        self.last_sample = np.zeros(batch, dtype=np.int64)
        self.last_valid = np.zeros(batch, dtype=bool)
        self.anchored = np.zeros(batch, dtype=bool)
        self.reversed = np.zeros(batch, dtype=bool)
        self.slope_sum = np.zeros(batch, dtype=np.int64)
        self.slope_pairs = np.zeros(batch, dtype=np.int64)
        self.walk_failed = np.zeros(batch, dtype=bool)

        self.trace = {name: [] for name in record}

        # per-run constants of the step
        self._sampler = None
        self._band_terms = None

    def _code(self, time):
        """tdc_code() of the runs at `time` against the window of reference edges."""
        runs = self.runs
        if self._sampler is None or self._sampler[0] is not runs.thresholds or self._sampler[1] is not runs.period:
            self._sampler = (runs.thresholds, runs.period, Sampler(runs.thresholds, runs.period))
        return self._sampler[2].code(time, self.reference)

    def _frequency(self, fine):
        """runs.frequency(self.band, fine) for fine codes in range, with the band's terms kept."""
        runs = self.runs
        sources = (self.band, runs.f_low, runs.kdco, runs.frequency_error, runs.owner, runs.fine_tables)
        if self._band_terms is None or any(kept is not source for kept, source in zip(self._band_terms[0], sources)):
            self._band_terms = (sources, runs.f_low[runs.rows, self.band], runs.kdco[runs.rows, self.band],
                                1 + runs.frequency_error, runs.owner * runs.fine_tables.shape[1],
                                runs.fine_tables.reshape(-1))
        _, low, slope, scale, offset, table = self._band_terms
        f = low + table.take(offset + fine) * slope
        return f * scale

    def gear(self):
        runs = self.runs

        # Acquire at 4x on the default gains and at 2x once a normalisation has run. The
        # defaults are a third of the slow corner's gains, and they are also the gains in lock
        # after a failed fit, so the gear raises the cold acquisition's gain instead of them.
        gear = np.where(self.state == ACQUIRE, np.where(self.normalised, ACQUIRE_GEAR, COLD_ACQUIRE_GEAR), 1)
        waking = self.state == WAKE
        gear = np.where(waking & (self.wake_count < runs.wake4_len), 4, gear)
        gear = np.where(waking & (self.wake_count >= runs.wake4_len)
                        & (self.wake_count < runs.wake4_len + runs.wake2_len), 2, gear)
        return gear

    def step(self):
        runs = self.runs
        batch = runs.batch
        if self.window is not None and np.max(self.index) + WINDOW_MARGIN >= self.base + self.reference.shape[1]:
            self._slide()
        if self.edge_noise is not None:
            self.feedback_noise, self.path_noise = self.edge_noise()
        code = self._code(self.time + self.feedback_noise + self.path_noise)
        used = self.previous_code
        valid = self.valid
        every_valid = valid.all()

        # decode the code retimed after the previous edge
        _, _, late, count, total, saturated_total, known, through = logic.decode(
            used, self.late, self.count, self.known, self.through)
        if every_valid:
            slipped = count != self.count
            self.late, self.known, self.through, self.count = late, known, through, count
        else:
            slipped = valid & (count != self.count)
            self.late = np.where(valid, late, self.late)
            self.known = np.where(valid, known, self.known)
            self.through = np.where(valid, through, self.through)
            self.count = np.where(valid, count, self.count)
            total = np.where(valid, total, 0)
            saturated_total = valid & saturated_total
        magnitude = np.abs(total)

        state = self.state
        in_lock = state == LOCK
        in_wake = state == WAKE
        in_acquire = state == ACQUIRE
        any_wake = in_wake.any()
        any_acquire = in_acquire.any()
        tracking = in_lock | in_wake
        closed = valid & (tracking | in_acquire)
        every_closed = closed.all()
        walking = valid & (state == NORMALISE)
        any_walking = walking.any()

        # load the tracking accumulator at the first LOCK after a normalisation, unless the
        # start is measured
        gear = self.gear() if any_wake or any_acquire else 1
        any_fresh = self.fresh.any()
        if any_fresh:
            measuring = self.fresh & (runs.track_measure == 1)
            loading = self.fresh & ~measuring & in_lock
            if np.any(loading):
                load = logic.track_load(runs.kick, self.kp, runs.track_shift)
                self.accumulator = np.where(loading, load, self.accumulator)
                self.fresh = self.fresh & ~loading
        running = closed & in_lock & (gear == 1) & (runs.track_enable == 1) & (runs.track_dither > 0)
        shift = logic.used_shift(runs.track_shift)
        weight = np.asarray(self.accumulator, dtype=np.int64) >> shift
        if not self.tracked.all():
            weight = np.where(self.tracked, weight, self.weight)
        usable = ~saturated_total
        usable &= magnitude < logic.FULL_SCALE
        if not every_valid:
            usable &= valid

        # filter
        scaled = logic.weighted(total, weight)
        integrator, fine, residue = logic.filter_core(self.integrator, total, self.kp, self.ki, gear,
                                                      weight, self.residue, scaled)
        if every_closed:
            self.integrator, self.residue = integrator, residue
            self.filter_input = scaled
        else:
            self.integrator = np.where(closed, integrator, self.integrator)
            self.residue = np.where(closed, residue, self.residue)
            fine = np.where(closed, fine, self.fine)
            self.filter_input = np.where(closed, scaled, 0)

        # track the gain on the decode that holds the dither of two edges ago
        if np.any(running):
            sample = self.filter_input
            earlier = self.applied[:, 0]
            updating = running & (earlier != 0) & usable
            if any_fresh:
                updating &= ~measuring
            product = sample * earlier
            self.correlation = self.correlation - np.where(updating, product, 0)
            self.updates = self.updates + updating
            self.squares = self.squares + np.where(updating, sample * sample, 0)
            self.relay_correlation = self.relay_correlation - np.where(updating & (magnitude == 1), product, 0)
            if np.any(updating):
                bottom, top = logic.used_bounds(shift, runs.track_min, runs.track_max)
                moved = logic.track_core(self.accumulator, runs.alpha, runs.track_dither, self.kp, sample, earlier,
                                         bottom, top)
                self.accumulator = np.where(updating, moved, self.accumulator)
            if any_fresh:
                self.tracked = self.tracked | (running & ~measuring)
                if np.any(measuring & running):
                    self._measure(running & measuring, usable, total, runs.track_shift)
            else:
                self.tracked = self.tracked | running
            gate, lfsr, sign = logic.dither_step(self.lfsr, runs.track_rate)
            self.lfsr = np.where(running, lfsr, self.lfsr)
            sign = np.where(running & gate, sign, 0)
        else:
            sign = np.zeros(batch, dtype=np.int64)
        applied = np.empty((batch, 2), dtype=np.int64)
        applied[:, 0] = self.applied[:, 1]
        applied[:, 1] = sign
        self.applied = applied
        if any_fresh:
            held = measuring & in_lock & self.fresh
            self.settle_count = np.where(held, self.settle_count, 0)
            self.sample_count = np.where(held, self.sample_count, 0)
            self.hits = np.where(held, self.hits, 0)
        else:
            self.settle_count = np.zeros(batch, dtype=np.int64)
            self.sample_count = np.zeros(batch, dtype=np.int64)
            self.hits = np.zeros(batch, dtype=np.int64)

        # lock detection
        quiet = ~saturated_total & (magnitude <= 3)
        if every_closed:
            self.quiet = np.where(quiet, self.quiet + 1, 0)
            self.saturated_run = np.where(saturated_total, self.saturated_run + 1, 0)
        else:
            quiet &= closed
            self.quiet = np.where(closed, np.where(quiet, self.quiet + 1, 0), self.quiet)
            self.saturated_run = np.where(closed & saturated_total, self.saturated_run + 1, 0)
        settled = closed & (self.quiet >= np.maximum(runs.lock_count, 1))
        tracking = closed & tracking
        lost = tracking & (slipped | (self.saturated_run >= SATURATED_LIMIT))
        any_lost = lost.any()
        newly = tracking & settled & ~self.locked & ~lost
        if newly.any():
            self.lock_time = np.where(newly & np.isnan(self.lock_time), self.time, self.lock_time)
        self.locked = self.locked | (tracking & settled)
        if any_lost:
            self.locked &= ~lost

        # gear schedule
        if any_wake:
            self.wake_count = np.where(closed & in_wake, self.wake_count + 1, self.wake_count)
            wake_done = in_wake & (self.wake_count >= runs.wake4_len + runs.wake2_len)

        # triangle walk
        if any_walking:
            fine = np.where(walking, self._walk(total, saturated_total, walking), fine)

        # state changes
        if any_acquire or any_wake or any_walking or any_lost:
            next_state = state.copy()
            to_normalise = in_acquire & settled & ~self.normalised
            to_lock = in_acquire & settled & self.normalised
            if any_wake:
                to_lock |= wake_done
            next_state[to_lock] = LOCK
            next_state[lost] = ACQUIRE
            next_state[to_normalise] = NORMALISE
            finished = walking & ((self.reversed & (self.slope_pairs >= runs.norm_samples)) | self.walk_failed)
            if any_walking and np.any(finished):
                kp, ki, failed = logic.normalised_gains(runs.alpha, runs.beta, self.slope_sum, self.slope_pairs)
                failed = failed | self.walk_failed
                self.kp = np.where(finished & ~failed, kp, self.kp)
                self.ki = np.where(finished & ~failed, ki, self.ki)
                self.weight = logic.unit_weight(runs.kick, self.kp)
                self.cal_error = np.where(finished, failed, self.cal_error)
                self.normalised = self.normalised | finished
                self.fresh = self.fresh | finished
                self.tracked = self.tracked & ~finished
                next_state[finished] = LOCK
            acquired = in_acquire & settled & np.isnan(self.acquire_time)
            self.acquire_time = np.where(acquired, self.time, self.acquire_time)
            entering = next_state != state
            self.quiet = np.where(entering, 0, self.quiet)
            if np.any(to_normalise):
                self._start_walk(to_normalise)
            self.state = next_state

        # record, then run the DCO to the next edge on the dithered code
        dithered = fine + runs.track_dither * sign
        np.maximum(dithered, 0, out=dithered)
        np.minimum(dithered, logic.FINE_MAX, out=dithered)
        if self.trace:
            values = dict(time=self.time, fine=dithered, state=state, locked=self.locked, total=total, code=used,
                          weight=weight)
            for name, trace in self.trace.items():
                if name == "error":
                    trace.append(self.phase_error())
                elif name == "reading":
                    trace.append(self.phase_error() + self.path_noise)
                else:
                    trace.append(values[name].copy())
        self.fine = fine
        self.previous_code = code
        self.valid = np.ones(batch, dtype=bool)
        if runs.drift is None:
            self.time = self.time + DIVIDE / self._frequency(dithered)
        else:
            period = DIVIDE / self._frequency(dithered)
            self.time = self.time + period / drift_factor(runs.drift, self.time + period / 2)
        self.index = self.index + 1

    def _measure(self, counting, usable, total, shift):
        """One edge of the start measurement: settle, then count |code| >= 3 among usable samples,
        and load the accumulator from the table at the last one."""
        settled = self.settle_count >= logic.START_SETTLE
        sample = counting & settled & usable
        self.settle_count = np.where(counting & ~settled, self.settle_count + 1, self.settle_count)
        self.hits = self.hits + (sample & (np.abs(total) >= 3))
        self.sample_count = self.sample_count + sample
        done = sample & (self.sample_count == logic.START_SAMPLES)
        if np.any(done):
            weight = logic.START_TABLE[np.minimum(self.hits, logic.START_SAMPLES)]
            self.accumulator = np.where(done, weight << logic.used_shift(shift), self.accumulator)
            self.start_weight = np.where(done, weight, self.start_weight)
            self.start_time = np.where(done, self.time, self.start_time)
            self.fresh = self.fresh & ~done
            self.tracked = self.tracked | done

    def _slide(self):
        """Move the window of reference edges on, so it starts just before the earliest run."""
        self.base = max(int(np.min(self.index)) - WINDOW_MARGIN, 0)
        if np.max(self.index) + 2 * WINDOW_MARGIN >= self.base + self.window:
            raise RuntimeError("the runs of the batch are further apart than the reference window")
        self.reference = self.runs.edges(self.window, self.base)

    def phase_error(self):
        """fb's edge against its reference edge, both with their own jitter, at the current edge (s)."""
        return self.time + self.feedback_noise - self.reference[self.runs.rows, self.index - self.base]

    def kept(self):
        """The gain tracking's state that standby keeps, for the next run's tracking argument."""
        return dict(accumulator=self.accumulator.copy(), tracked=self.tracked.copy(), lfsr=self.lfsr.copy(),
                    fresh=self.fresh.copy())

    def weight_in_use(self):
        """Weight of the +-1 codes that the filter uses now (64ths)."""
        return np.where(self.tracked, logic.track_weight(self.accumulator, self.runs.track_shift), self.weight)

    def _start_walk(self, entering):
        self.walk_up = np.where(entering, False, self.walk_up)
        self.leg_length = np.where(entering, 0, self.leg_length)
        self.leg_start = np.where(entering, True, self.leg_start)
        self.last_valid = np.where(entering, False, self.last_valid)
        self.anchored = np.where(entering, False, self.anchored)
        self.slope_sum = np.where(entering, 0, self.slope_sum)
        self.slope_pairs = np.where(entering, 0, self.slope_pairs)
        self.walk_failed = np.where(entering, False, self.walk_failed)

    def _walk(self, sample, saturated, walking):
        """One cycle of the triangle walk. Returns the fine code to apply.

        Each leg is fitted from its first change of code to the change that ends it, so
        both ends of the fit fall just after a bin boundary. Differences are signed along
        the walk, so a code that the jitter flips back and forth adds nothing.
        """
        usable = walking & ~saturated & ~self.leg_start
        pair = usable & self.last_valid
        rising = np.where(self.walk_up, -1, 1)
        counted = pair & self.anchored
        self.slope_sum = self.slope_sum + np.where(counted, rising * (sample - self.last_sample), 0)
        self.slope_pairs = self.slope_pairs + counted
        self.anchored = self.anchored | (pair & (sample != self.last_sample))
        self.last_sample = np.where(walking, sample, self.last_sample)
        self.last_valid = np.where(walking, usable, self.last_valid)
        self.leg_start = np.where(walking, False, self.leg_start)
        self.leg_length = np.where(walking, self.leg_length + 1, self.leg_length)
        self.walk_failed = self.walk_failed | (walking & (saturated | (self.leg_length > LEG_LIMIT)))

        # reverse at the ends: walking the code down makes fb late, so the error rises
        reverse = walking & np.where(self.walk_up, sample <= -WALK_LIMIT, sample >= WALK_LIMIT)
        self.reversed = reverse
        self.walk_up = np.where(reverse, ~self.walk_up, self.walk_up)
        self.leg_length = np.where(reverse, 0, self.leg_length)
        self.leg_start = np.where(reverse, True, self.leg_start)
        self.last_valid = np.where(reverse, False, self.last_valid)
        self.anchored = np.where(reverse, False, self.anchored)

        held = logic.integrator_code(self.integrator)
        return np.clip(held + np.where(self.walk_up, WALK_STEP, -WALK_STEP), 0, logic.FINE_MAX)

    def run(self, cycles=None):
        for _ in range(self.cycles if cycles is None else cycles):
            self.step()
        return self

    def traces(self):
        """Recorded values, each of shape (batch, cycles)."""
        return {name: np.stack(values, axis=1) for name, values in self.trace.items() if values}
