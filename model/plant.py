"""DCO, divider, reference and TDC"""

import numpy as np

from .params import DIVIDE, TAPS, check_drift

WEIGHTS = 1 << np.arange(TAPS, dtype=np.int64)
AROUND = np.arange(-1, 2)[None, :]
TAP_BITS = (1 << np.arange(TAPS, dtype=np.uint16))[:, None]
# edges a run of the sampler's block of reference edges holds
BLOCK = 512


def reference_edges(f_ref, count, batch=1, jitter=0.0, tone=0.0, tone_frequency=0.0,
                    tone_phase=0.0, step=0.0, step_after=0, seed=0, noise_rows=None, first=0):
    """Rising reference edges first to first + count - 1, shape (batch, count), edge 0 at time 0 before jitter.

    Every argument but count, batch, seed, noise_rows and first may be one value per run.
    The tone moves edge k by tone*sin(2*pi*tone_frequency*k/f_ref + tone_phase), and every
    edge after edge step_after moves by step. noise_rows gives each run the row of unit
    jitter that it scales, so runs with the same row share their jitter (each run has its
    own by default). A block that starts past edge 0 draws its jitter from the seed and its
    first edge.
    """
    f_ref = np.broadcast_to(np.asarray(f_ref, dtype=float), (batch,))[:, None]
    index = np.arange(first, first + count)[None, :]
    edges = index / f_ref
    jitter = np.broadcast_to(np.asarray(jitter, dtype=float), (batch,))[:, None]

    # Add each part in place, and take the noise's array for the tone's, because a fresh
    # array of a whole window costs more in page faults than the sums on it.
    spare = None
    if np.any(jitter):
        rng = np.random.default_rng(seed if first == 0 else (seed, first))
        if noise_rows is None:
            noise = rng.standard_normal((batch, count))
        else:
            noise_rows = np.asarray(noise_rows)
            if noise_rows.shape != (batch,) or noise_rows.dtype.kind not in "iu" or np.any(noise_rows < 0):
                raise ValueError("noise_rows must give one row index of 0 or more for every run")
            noise = rng.standard_normal((int(noise_rows.max()) + 1, count))[noise_rows]
        noise *= jitter
        edges += noise
        spare = noise
    tone = np.broadcast_to(np.asarray(tone, dtype=float), (batch,))[:, None]
    if np.any(tone):
        omega = 2 * np.pi * np.asarray(tone_frequency, dtype=float).reshape(-1, 1) / f_ref
        wave = np.multiply(omega, index, out=spare if spare is not None and spare.shape == edges.shape else None)
        wave += np.asarray(tone_phase, dtype=float).reshape(-1, 1)
        np.sin(wave, out=wave)
        wave *= tone
        edges += wave
    step = np.broadcast_to(np.asarray(step, dtype=float), (batch,))[:, None]
    if np.any(step):
        edges = edges + step * (index > np.asarray(step_after).reshape(-1, 1))
    return edges


def tdc_code(time, edges, thresholds, period):
    """16-bit code that the TDC gives for fb edges at `time` (q_i in bit i).

    Tap i holds the reference level at time - thresholds[i], with the reference high for
    half a period after each rising edge. The three rising edges nearest the fb edge
    cover every skew, so wraps and the falling-edge pattern come out on their own.
    """
    time = np.atleast_1d(np.asarray(time, dtype=float))
    edges = np.atleast_2d(edges)
    batch = time.shape[0]
    period = np.broadcast_to(np.asarray(period, dtype=float), (batch,))
    thresholds = np.asarray(thresholds, dtype=float)

    # gather the nearest rising edges
    nearest = np.rint((time - edges[:, 0]) / period).astype(np.int64)
    rows = np.arange(batch)[:, None]
    around = np.minimum(np.maximum(nearest[:, None] + AROUND, 0), edges.shape[1] - 1)
    rising = edges[rows, around]

    # sample the reference level at every tap against the last rising edge before it
    sampled = time[:, None] - thresholds
    last = np.where(sampled >= rising[:, 2:3], rising[:, 2:3],
                    np.where(sampled >= rising[:, 1:2], rising[:, 1:2], rising[:, 0:1]))
    since = sampled - last
    level = (since >= 0) & (since < period[:, None] / 2)
    return level.astype(np.int64) @ WEIGHTS


class Sampler:
    """tdc_code() of one batch of runs, with the runs' thresholds and periods kept.

    The taps lie along the first axis, so every step works on rows a batch long. The
    nearest edges are gathered from a block of the window with the runs along its rows,
    because the runs sit at about the same edge and a gather across the window's rows
    misses the cache on every run.
    """

    def __init__(self, thresholds, period):
        period = np.asarray(period, dtype=float)
        self.batch = period.shape[0]
        self.taps = np.ascontiguousarray(np.broadcast_to(np.asarray(thresholds, dtype=float),
                                                         (self.batch, TAPS)).T)
        self.period = period
        self.half = period / 2
        self.ascending = bool(np.all(self.taps[1:] >= self.taps[:-1]))
        self.rows = np.arange(self.batch, dtype=np.int64)
        self.steps = AROUND.T * self.batch
        self.sampled = np.empty_like(self.taps)
        self.since = np.empty_like(self.taps)
        self.above = np.empty(self.taps.shape, dtype=bool)
        self.level = np.empty(self.taps.shape, dtype=bool)
        self.edges = None

    def _window(self, edges):
        self.edges = edges
        self.first = np.ascontiguousarray(edges[:, 0])
        self.block_start = 0
        self.block = None

    def _block(self, low, high):
        if self.block is not None and low >= self.block_start and high < self.block_start + self.block_edges:
            return
        width = self.edges.shape[1]
        start = max(low - 4, 0)
        stop = min(max(high + 1, start + BLOCK), width)
        block = np.empty((stop - start, self.batch))

        # Copy 64 runs at a time: a copy of every run at once misses the TLB on every element.
        for first in range(0, self.batch, 64):
            block[:, first:first + 64] = self.edges[first:first + 64, start:stop].T
        self.block_start = start
        self.block = block.reshape(-1)
        self.block_edges = stop - start

    def code(self, time, edges):
        if edges is not self.edges:
            self._window(edges)
        width = self.edges.shape[1]

        # gather the nearest rising edges, one row each, clipped to the window only near its ends
        nearest = np.rint((time - self.first) / self.period).astype(np.int64)
        low, high = int(nearest.min()), int(nearest.max())
        if low >= 1 and high <= width - 2:
            self._block(low - 1, high + 1)
            nearest -= self.block_start
            nearest *= self.batch
            nearest += self.rows
            around = nearest + self.steps
        else:
            around = nearest + AROUND.T
            np.maximum(around, 0, out=around)
            np.minimum(around, width - 1, out=around)
            self._block(int(around.min()), int(around.max()))
            around -= self.block_start
            around *= self.batch
            around += self.rows
        rising = self.block.take(around)

        # sample the reference level at every tap against the last rising edge before it
        sampled = np.subtract(time, self.taps, out=self.sampled)
        if self.ascending:
            top, bottom = sampled[0], sampled[-1]
        else:
            top, bottom = sampled.max(axis=0), sampled.min(axis=0)
        above = np.greater_equal(sampled, rising[1], out=self.above)
        since = np.subtract(sampled, rising[0], out=self.since)
        np.subtract(sampled, rising[1], out=since, where=above)
        if (top >= rising[2]).any():
            np.subtract(sampled, rising[2], out=since, where=sampled >= rising[2])

        # A tap at or after its last edge can't be before it, so the test is left out
        # where every tap is at or after the earliest edge.
        level = np.less(since, self.half, out=self.level)
        if not (bottom >= rising[0]).all():
            level &= since >= 0
        return packed(level)


def packed(level):
    """Code of 16 tap levels along the first axis, tap i in bit i."""
    bits = level.view(np.uint8) * TAP_BITS

    # fold the taps' bits together, halving the rows each time
    bits[0:8] |= bits[8:16]
    bits[0:4] |= bits[4:8]
    bits[0:2] |= bits[2:4]
    return (bits[0] | bits[1]).astype(np.int64)


def drift_factor(drift, since):
    """1 plus the relative frequency error of a drift table at each time since wake.

    drift is (times in s, relative errors), interpolated and held beyond its first and last
    points. The last point is held, not dropped to zero, because a current table's errors are
    against the operating point before standby, which the DAC has not returned to by then.
    """
    times, errors = drift
    return 1 + np.interp(since, times, errors)


def fine_table(corner):
    """Effective fine code, in mean LSB, for every code through the DAC's bit weights."""
    codes = np.arange(1024)
    bits = (codes[:, None] >> np.arange(10)) & 1
    return bits @ corner.dac_weights * (1023 / corner.dac_weights.sum())


class Plant:
    """The analog loop as seen by the logic: fb edges and TDC codes for the codes in force.

    Call start() at the reference edge where en rises, then next_edge() with the band and
    fine codes in force after each fb edge. The first fb edge comes 16 DCO periods plus
    the restart error after the enable edge, so at the locked code the restart error is
    exactly the first edge's error against the following reference edge.

    An optional drift table (times since the enable edge, relative frequency errors) moves
    every later period, taken at its middle. The first edge keeps the measured restart
    error, which already holds the drift's share.
    """

    def __init__(self, corner, f_ref, cycles=100_000, jitter=0.0, tone=0.0, tone_frequency=0.0,
                 frequency_error=0.0, restart_error=0.0, step=0.0, step_after=0, seed=0, drift=None):
        self.corner = corner
        self.f_ref = f_ref
        self.period = 1 / f_ref
        self.edges = reference_edges(f_ref, cycles, 1, jitter, tone, tone_frequency, 0.0, step,
                                     step_after, seed)[0]
        self.table = fine_table(corner)
        self.frequency_error = frequency_error
        self.restart_error = restart_error
        self.drift = None if drift is None else check_drift(drift)
        self.time = None
        self.enabled = False

    def reference_edge(self, index):
        """Time of rising reference edge `index` (s)."""
        return float(self.edges[index])

    def frequency(self, band, fine):
        if not (0 <= band < 64 and 0 <= fine < 1024):
            raise ValueError(f"codes out of range: band {band}, fine {fine}")
        f = self.corner.f_low[band] + self.table[fine] * self.corner.kdco[band]
        return f * (1 + self.frequency_error)

    def start(self, time):
        """en rises at `time`, with the divider already released."""
        self.enabled = True
        self.time = None
        self.start_time = time

    def stop(self):
        """en falls: the ring stops and no more fb edges come."""
        self.enabled = False
        self.time = None

    def next_edge(self, band, fine):
        """(time, code) of the next fb rising edge, given the codes in force since the last one."""
        if not self.enabled:
            raise RuntimeError("the ring is stopped (en low)")
        period = DIVIDE / self.frequency(band, fine)
        if self.time is None:
            self.time = self.start_time + self.restart_error + period
        elif self.drift is None:
            self.time = self.time + period
        else:
            since = self.time - self.start_time + period / 2
            self.time = self.time + period / float(drift_factor(self.drift, since))
        if self.time + self.period >= self.edges[-1]:
            raise RuntimeError("run is longer than the reference edges made for it")
        code = int(tdc_code(self.time, self.edges[None, :], self.corner.thresholds, self.period)[0])
        return self.time, code
