"""Logic bench harness"""

import enum
import functools
import os
import traceback

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, Lock, ReadOnly, RisingEdge, Timer

from model import params
from model.plant import Plant, tdc_code
from nenuphar.logic_bench import CaseRecord, write_record

FS = 1e-15
RETIME_FS = 30_000
READ_SETTLE_FS = 1_000


class Address(enum.IntEnum):
    CTRL = 0
    STATUS = 1
    ALPHA = 2
    BETA = 3
    GAINS = 4
    GAINS_NOW = 5
    LOCK = 6
    WAKE = 7
    KICK = 8
    BAND = 9
    FINE = 10
    INTEGRATOR = 11
    SLOPE_SUM = 12
    SLOPE_PAIRS = 13
    WEIGHT_NOW = 14
    TRACK = 15
    TRACK_RANGE = 16
    TRACK_WEIGHT = 17
    TIMEOUT = 18
    TIMEOUTS = 19


# sequencer states in STATUS[6:4]
RESET, SEARCH, ACQUIRE, NORMALISE, LOCK, STANDBY, WAKE = range(7)
STATE_NAMES = ("reset", "search", "acquire", "normalise", "lock", "standby", "wake")

OUTPUTS = ("rdata", "band", "fine", "en", "div_rst", "locked", "cal_error")


def reference_period_fs(f_ref):
    """Even reference period in fs, so that both half periods are whole steps."""
    return 2 * round(0.5e15 / f_ref)


def corner_set(name):
    return params.corner(name)


def skewed_code(time, edges, thresholds, period, skew):
    """TDC code with the reference's falling edge moved by `skew` (s).

    Tap i holds the reference level at time - thresholds[i]. The reference is high from
    each rising edge until half a period plus the skew after it.
    """
    nearest = int(np.rint((time - edges[0]) / period))
    around = edges[np.clip(nearest + np.arange(-1, 2), 0, len(edges) - 1)]
    after = (time - np.asarray(thresholds))[:, None] - around[None, :]
    level = np.any((after >= 0) & (after < period / 2 + skew), axis=1)
    return int(level.astype(np.int64) @ (1 << np.arange(params.TAPS, dtype=np.int64)))


class BenchPlant(Plant):
    """The model's plant with the disturbances that the cases need.

    skew moves the reference's falling edge as the TDC sees it. A sweep gives fb's phase
    against the reference per fb edge and ignores the codes. frozen_fine keeps the DCO at
    one fine code, stuck_code replaces every TDC code, code_cycle replaces them with its
    codes in turn, and a dead ring gives no fb edge at all.
    """

    def __init__(self, corner, f_ref, **options):
        self.skew = options.pop("skew", 0.0)
        super().__init__(corner, f_ref, **options)
        self.sweep = None
        self.sweep_index = 0
        self.swept = {}
        self.frozen_fine = None
        self.stuck_code = None
        self.code_cycle = None
        self.cycled = 0
        self.dead = False

    def next_edge(self, band, fine):
        if self.frozen_fine is not None:
            fine = self.frozen_fine
        if self.sweep is not None:
            if not self.enabled:
                raise RuntimeError("the ring is stopped (en low)")
            self.sweep_index += 1
            self.time = self.reference_edge(self.sweep_index) + self.sweep(self.sweep_index)
            self.swept[round(self.time / FS)] = self.sweep_index
            code = self.code(self.time)
        else:
            time, code = super().next_edge(band, fine)
            if self.skew:
                code = self.code(time)
        if self.stuck_code is not None:
            code = self.stuck_code
        if self.code_cycle is not None:
            code = self.code_cycle[self.cycled % len(self.code_cycle)]
            self.cycled += 1
        return self.time, code

    def code(self, time):
        if not self.skew:
            return int(tdc_code(time, self.edges[None, :], self.corner.thresholds, self.period)[0])
        return skewed_code(time, self.edges, self.corner.thresholds, self.period, self.skew)

    def start_sweep(self, phase):
        """Drive fb at reference edge k plus phase(k) from the next edge on."""
        self.sweep_index = int(np.rint(self.time / self.period)) if self.time is not None else 0
        self.sweep = phase

    def end_sweep(self):
        self.sweep = None


class CheckFailed(AssertionError):
    pass


class Verdict:
    """Misses of one case."""

    def __init__(self, log):
        self.log = log
        self.misses = []
        self.notes = []

    def note(self, text):
        """A figure of the case for the bench's summary."""
        self.notes.append(text)
        self.log.info("%s", text)

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
            self.log.error("miss: %s", message)
        return bool(condition)

    def require(self, condition, message):
        if not self.check(condition, message):
            raise CheckFailed(message)


class Bench:
    """pll_logic with its reference, the plant on fb and q, and the register port."""

    last = None

    def __init__(self, dut, verdict, corner="tt", f_ref=400e6, restart_error=0.0, cycles=40_000,
                 **plant_options):
        self.dut = dut
        self.verdict = verdict
        # ref is a SystemVerilog keyword, so the port may be called ref_clock
        self.ref = next(getattr(dut, name) for name in ("ref_clock", "ref") if hasattr(dut, name))
        self.log = dut._log
        self.corner_name = corner
        self.corner = corner_set(corner)
        self.period_fs = reference_period_fs(f_ref)
        self.f_ref = 1e15 / self.period_fs
        self.plant = BenchPlant(self.corner, self.f_ref, cycles=cycles, restart_error=restart_error,
                                **plant_options)
        self.edges = []
        self.events = []
        self.fine_now = None
        self.band_now = None
        self.injected = {}
        self.injected_at = None
        self.driver = None
        self.port = Lock()
        self.states = []
        self.monitor = None
        self.probe = None
        self.totals = {}
        self.integrator = None
        self.integrators = {}
        self.residue = None
        self.residues = {}
        self.followed = {}
        self.traces = {}
        Bench.last = self

    # Record misses
    def check(self, condition, message):
        return self.verdict.check(condition, message)

    def require(self, condition, message):
        return self.verdict.require(condition, message)

    def note(self, text):
        self.verdict.note(text)

    # Tell the time
    def now_fs(self):
        return cocotb.simtime.get_sim_time("fs")

    def now_s(self):
        return self.now_fs() * FS

    async def ref_cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.ref)

    # Start and reset
    async def power_on(self, reset_cycles=4):
        dut = self.dut
        dut.reset.value = 1
        dut.fb.value = 0
        dut.q.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        Clock(self.ref, self.period_fs, unit="fs").start(start_high=True)
        await Timer(1, unit="ps")
        self.probe = self.inner("core", "error")
        self.integrator = self.inner("core", "integrator")
        self.residue = self.inner("core", "residue")
        self.require(self.probe is not None and self.integrator is not None,
                     "pll_logic has no core.error or core.integrator to probe")
        self.driver = cocotb.start_soon(self.drive_fb())
        cocotb.start_soon(self.watch(dut.en, "en"))
        cocotb.start_soon(self.watch(dut.div_rst, "div_rst"))
        cocotb.start_soon(self.watch(dut.locked, "locked"))
        await Timer(self.period_fs // 4, unit="fs")
        await self.ref_cycles(reset_cycles)
        await FallingEdge(self.ref)
        dut.reset.value = 0
        self.release_fs = self.now_fs()

    async def release_reset(self):
        await FallingEdge(self.ref)
        self.dut.reset.value = 0
        self.release_fs = self.now_fs()

    async def watch(self, signal, name):
        while True:
            await signal.value_change
            self.events.append((self.now_fs(), name, int(signal.value)))

    # Drive fb and q from the plant
    def running(self):
        dut = self.dut
        return dut.en.value.is_resolvable and dut.div_rst.value.is_resolvable \
            and int(dut.en.value) == 1 and int(dut.div_rst.value) == 0 and not self.plant.dead

    def code_now(self, signal, fallback):
        """A code that the plant needs. An unknown code is a miss, and the last one is kept."""
        if signal.value.is_resolvable:
            return int(signal.value)
        self.check(False, f"{signal._name} unknown ({signal.value}) at {self.now_fs() * 1e-6:.1f} ps "
                          "while the ring runs")
        return fallback

    async def drive_fb(self):
        dut = self.dut
        while True:
            while not self.running():
                # Poll a dead ring, which comes back to life without a change of en
                if self.plant.dead:
                    await First(dut.en.value_change, dut.div_rst.value_change, Timer(self.period_fs, unit="fs"))
                else:
                    await First(dut.en.value_change, dut.div_rst.value_change)
            self.plant.start(self.now_s())
            self.band_now = self.code_now(dut.band, 32)
            self.fine_now = self.code_now(dut.fine, 512)
            while True:
                time, code = self.plant.next_edge(self.band_now, self.fine_now)
                while self.running() and round(time / FS) > self.now_fs():
                    await First(Timer(round(time / FS) - self.now_fs(), unit="fs"), dut.en.value_change,
                                dut.div_rst.value_change)
                if not self.running():
                    break
                if self.probe is not None and self.probe.value.is_resolvable:
                    self.totals[len(self.edges)] = self.probe.value.to_signed()
                if self.integrator is not None and self.integrator.value.is_resolvable:
                    self.integrators[len(self.edges)] = int(self.integrator.value)
                if self.residue is not None and self.residue.value.is_resolvable:
                    self.residues[len(self.edges)] = int(self.residue.value)
                for name, (handle, signed) in self.followed.items():
                    if handle.value.is_resolvable:
                        self.traces[name][len(self.edges)] = handle.value.to_signed() if signed \
                            else int(handle.value)
                dut.fb.value = 1
                await Timer(READ_SETTLE_FS, unit="fs")
                self.band_now = self.code_now(dut.band, self.band_now)
                self.fine_now = self.code_now(dut.fine, self.fine_now)
                index = int(np.rint(time / self.plant.period))
                error = time - self.plant.reference_edge(index)
                self.edges.append((self.now_fs() - READ_SETTLE_FS, index, error, self.fine_now,
                                   self.band_now, code))
                half = round(8 / self.plant.frequency(self.band_now, self.fine_now) / FS)
                await Timer(max(half - READ_SETTLE_FS, 1), unit="fs")
                dut.fb.value = 0
                await Timer(RETIME_FS, unit="fs")
                dut.q.value = self.injected.pop(len(self.edges), code)
            self.plant.stop()
            dut.fb.value = 0
            dut.q.value = 0

    # Use the register port
    async def write(self, address, value):
        dut = self.dut
        async with self.port:
            await FallingEdge(self.ref)
            dut.addr.value = address
            dut.wdata.value = value & 0xFFFF
            dut.we.value = 1
            await RisingEdge(self.ref)
            await FallingEdge(self.ref)
            dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        async with self.port:
            await FallingEdge(self.ref)
            dut.addr.value = address
            await RisingEdge(self.ref)
            await FallingEdge(self.ref)
            value = dut.rdata.value
        if not value.is_resolvable:
            self.check(False, f"rdata of register {address} is unknown ({value})")
            return 0
        return int(value)

    # Follow the sequencer through STATUS
    def start_monitor(self):
        if self.monitor is None:
            self.monitor = cocotb.start_soon(self.watch_states())

    async def watch_states(self):
        while True:
            status = await self.read(Address.STATUS)
            state = (status >> 4) & 7
            if not self.states or self.states[-1][1] != state:
                self.states.append((self.now_fs(), state, status))
                self.log.info("state %s at %.3f us (STATUS %#06x)", STATE_NAMES[state], self.now_fs() * 1e-9,
                              status)

    def state_history(self):
        return [state for _, state, _ in self.states]

    def state_times(self, state):
        return [time for time, seen, _ in self.states if seen == state]

    def events_of(self, name, since=0, value=None):
        return [event for event in self.events
                if event[1] == name and event[0] >= since and (value is None or event[2] == value)]

    def inject_next(self, code):
        """Replace the code that the TDC retimes after the next fb edge."""
        self.injected_at = len(self.edges)
        self.injected[len(self.edges) + 1] = code

    async def state(self):
        return (await self.read(Address.STATUS) >> 4) & 7

    async def wait_state(self, states, limit):
        """Poll STATUS until the state is one of `states`, for at most `limit` ref cycles."""
        if isinstance(states, int):
            states = (states,)
        start = self.now_fs()
        while self.now_fs() - start < limit * self.period_fs:
            state = await self.state()
            if state in states:
                return state
        return None

    async def wait_locked(self, limit):
        """Wait for the locked output, for at most `limit` ref cycles. Returns the time (fs)."""
        for _ in range(limit):
            if self.dut.locked.value.is_resolvable and int(self.dut.locked.value) == 1:
                return self.now_fs()
            await RisingEdge(self.ref)
        return None

    # Read the outputs
    def unknown_outputs(self):
        return [name for name in OUTPUTS if not getattr(self.dut, name).value.is_resolvable]

    def outputs(self):
        return {name: (int(getattr(self.dut, name).value)
                       if getattr(self.dut, name).value.is_resolvable else None)
                for name in OUTPUTS}

    # Reach inner signals
    def inner(self, *path):
        handle = self.dut
        for name in path:
            if not hasattr(handle, name):
                return None
            handle = getattr(handle, name)
        return handle

    def follow(self, name, *path, signed=False):
        """Record an inner signal just before every fb edge, in traces[name] by edge number."""
        handle = self.inner(*path)
        self.require(handle is not None, f"pll_logic has no {'.'.join(path)} to follow")
        self.followed[name] = (handle, signed)
        self.traces[name] = {}

    # Keep the fb edges
    def dump(self, path):
        """Write every fb edge: time (ps), reference index, phase error (ps), fine, band, code, total,
        and the followed signals before the edge."""
        names = list(self.traces)
        with open(path, "w") as stream:
            stream.write(",".join(["time_ps", "index", "error_ps", "fine", "band", "code", "total"] + names) + "\n")
            for number, (time, index, error, fine, band, code) in enumerate(self.edges):
                total = self.totals.get(number, "")
                followed = "".join(f",{self.traces[name].get(number, '')}" for name in names)
                stream.write(f"{time / 1e3:.3f},{index},{error * 1e12:.3f},{fine},{band},{code:#06x},"
                             f"{total}{followed}\n")

    def errors_since(self, start_fs):
        return [(time, error) for time, _, error, *_ in self.edges if time >= start_fs]


class CycleLog:
    """Inner signals after every rising reference edge, by cycle number.

    Entry n holds the values that the reference side samples at edge n+1. Watchers are
    called with the new entry and may plan writes on a PortSchedule.
    """

    def __init__(self, bench, signals):
        self.bench = bench
        self.handles = {}
        for name, path in signals.items():
            handle = bench.inner(*path)
            bench.require(handle is not None, f"pll_logic has no {'.'.join(path)} to log")
            self.handles[name] = handle
        self.entries = []
        self.watchers = []
        self.task = cocotb.start_soon(self.run())

    @property
    def cycle(self):
        return len(self.entries) - 1

    async def run(self):
        while True:
            await RisingEdge(self.bench.ref)
            await ReadOnly()
            entry = {name: int(handle.value) if handle.value.is_resolvable else None
                     for name, handle in self.handles.items()}
            self.entries.append(entry)
            for watcher in list(self.watchers):
                watcher(self.cycle, entry)

    def changes(self, name, start=0, stop=None):
        """Cycles at which a logged signal changed, from start up to stop."""
        stop = len(self.entries) if stop is None else stop
        return [n for n in range(max(start, 1), stop)
                if self.entries[n][name] != self.entries[n - 1][name]]


class PortSchedule:
    """The register port, driven cycle by cycle from planned writes.

    A write planned for cycle n is presented at the falling edge before rising edge n
    and lands there. It owns the port, so no STATUS monitor may run beside it.
    """

    def __init__(self, bench, log):
        self.bench = bench
        self.log = log
        self.planned = {}
        self.landed = {}
        self.task = cocotb.start_soon(self.run())

    def plan(self, cycle, address, value):
        """Plan a write, where value may be a function of the log entry before it lands."""
        if cycle <= self.log.cycle:
            return False
        self.planned.setdefault(cycle, (address, value))
        return True

    def cancel(self, cycle):
        self.planned.pop(cycle, None)

    async def write(self, address, value):
        """Write at the next free cycle and wait until it has landed."""
        cycle = self.log.cycle + 2
        while cycle in self.planned:
            cycle += 1
        self.planned[cycle] = (address, value)
        while self.log.cycle < cycle:
            await RisingEdge(self.bench.ref)
        return cycle

    async def run(self):
        dut = self.bench.dut
        while True:
            await FallingEdge(self.bench.ref)
            upcoming = self.log.cycle + 1
            job = self.planned.pop(upcoming, None)
            if job is None:
                dut.we.value = 0
                dut.addr.value = 1
                continue
            address, value = job
            if callable(value):
                value = value(self.log.entries[-1])
            dut.addr.value = address
            dut.wdata.value = value & 0xFFFF
            dut.we.value = 1
            self.landed[upcoming] = (address, value & 0xFFFF)


CASES = []


def case(calibration_fail=False, limit_us=60):
    """A self-checking case that writes its own verdict for the bench's accounting.

    A failed check is a miss and the case fails. Any other exception is a crash, which
    the bench reports as a run without a verdict.
    """
    def decorate(body):
        @functools.wraps(body)
        async def run(dut):
            verdict = Verdict(dut._log)
            record = CaseRecord(body.__name__, "pass", calibration_fail=calibration_fail)
            try:
                await body(dut, verdict)
            except CheckFailed:
                pass
            except Exception:
                record.status = "crash"
                verdict.misses.append(traceback.format_exc(limit=8))
                dut._log.error("crash:\n%s", traceback.format_exc())
            bench = Bench.last
            if bench is not None:
                bench.dump("edges.csv")
            record.misses = list(verdict.misses)
            record.notes = list(verdict.notes)
            if record.status != "crash" and record.misses:
                record.status = "fail"
            write_record(os.environ["LOGIC_RECORDS"], record)
            dut._log.info("case %s: %s", body.__name__, record.status)
            if record.status != "pass":
                raise AssertionError(f"{body.__name__}: {record.status}")
        CASES.append(body.__name__)
        return cocotb.test(timeout_time=limit_us, timeout_unit="us")(run)
    return decorate
