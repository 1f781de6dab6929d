"""Logic bench cases"""

import numpy as np
from cocotb.triggers import RisingEdge, Timer

from harness import CASES  # noqa: F401
from harness import (ACQUIRE, LOCK, NORMALISE, RESET, SEARCH, STANDBY, STATE_NAMES, WAKE, Address, Bench,
                     CycleLog, PortSchedule, case)
from model import logic, params
from model.loop import Loop, Runs, band_search
from model.params import DIVIDE, Registers

COLD_LOCK_US = 10
RELOCK_US = 1
RELOCK_PS = 25
LOCKED_HOLD = 128
NORMALISATION_ERROR = 0.08
# The register file leaves reset through a synchroniser, so the first writes wait for it.
RESET_SYNCHRONISER = 4
# 15 ones and q15 low: +15 half steps, not saturated
LATE_CODE = 0x7FFF
DEFAULTS = Registers()
# TIMEOUT at reset, in 16 reference cycles
TIMEOUT_UNITS = 256

# Gain tracking register fields at reset
TRACK_ENABLE = 1
TRACK_MEASURE = 1
TRACK_DITHER = 1
TRACK_RATE = 3
TRACK_SHIFT = 22
TRACK_MIN = 8
TRACK_MAX = 127


def track_word(enable=TRACK_ENABLE, dither=TRACK_DITHER, shift=TRACK_SHIFT, measure=TRACK_MEASURE, rate=TRACK_RATE):
    return enable | measure << 1 | dither << 4 | rate << 6 | shift << 8


def range_word(low=TRACK_MIN, high=TRACK_MAX):
    return low | high << 8


# Take the extreme sets by phase slope per fine LSB
CORNERS = ("tt", "ss_hot", "ff_cold")


def extreme_sets(f_ref):
    """(slowest, fastest) corner names by the loop gain at the target frequency."""
    slopes = {}
    for name in CORNERS:
        bench_corner = params.corner(name)
        band, _ = bench_corner.locked_code(DIVIDE * f_ref)
        slopes[name] = bench_corner.slope(band, f_ref)
    ordered = sorted(slopes, key=slopes.get)
    return ordered[0], ordered[-1]


# Shared steps
async def cold_start(bench, limit_us=COLD_LOCK_US):
    """Reset and run to lock. Returns the lock time after reset release (us) or None."""
    await bench.power_on()
    await program_targets(bench)
    bench.check(bench.dut.band.value == 32 and bench.dut.fine.value == 512,
                f"band {bench.dut.band.value}, fine {bench.dut.fine.value} after reset, not 32 and 512")
    bench.start_monitor()
    locked = await bench.wait_locked(int(limit_us * 1e-6 * bench.f_ref))
    if locked is None:
        bench.check(False, f"no lock within {limit_us} us of reset release "
                           f"(states {bench.state_history()})")
        return None
    return (locked - bench.release_fs) * 1e-9


def expected_band_ok(bench):
    """Band search result against the model: the largest band whose mid-scale frequency
    is at or above the target, allowing the one-count resolution of a 128-cycle window."""
    band = int(bench.dut.band.value)
    target = DIVIDE * bench.f_ref
    slack = 1 / 128
    above = bench.plant.frequency(band, 512) >= target * (1 - slack)
    next_below = band == 63 or bench.plant.frequency(band + 1, 512) < target * (1 + slack)
    return band, above and next_below


def normalised_targets(bench, band):
    """kp and ki fields that a perfect slope measurement would give."""
    slope = bench.corner.slope(band, bench.f_ref)
    return DEFAULTS.for_reference(bench.f_ref).alpha / 1024 / slope, \
        DEFAULTS.for_reference(bench.f_ref).beta / 1024 / slope


async def program_targets(bench):
    """Set ALPHA and BETA for the reference, as the link would before a start."""
    registers = DEFAULTS.for_reference(bench.f_ref)
    await bench.ref_cycles(RESET_SYNCHRONISER)
    await bench.write(Address.ALPHA, registers.alpha)
    await bench.write(Address.BETA, registers.beta)
    alpha, beta = await bench.read(Address.ALPHA), await bench.read(Address.BETA)
    bench.check((alpha, beta) == (registers.alpha, registers.beta),
                f"ALPHA and BETA read {alpha} and {beta} after writing {registers.alpha} "
                f"and {registers.beta}")


async def hold_lock(bench, cycles=LOCKED_HOLD):
    """Stay locked for `cycles` ref cycles with the phase error under the relock bound."""
    start = bench.now_fs()
    await bench.ref_cycles(cycles)
    errors = [abs(error) for _, error in bench.errors_since(start)]
    dropped = any(value == 0 for time, name, value in bench.events_of("locked") if time >= start)
    bench.check(not dropped, "lock dropped while held")
    bench.check(errors and max(errors) < RELOCK_PS * 1e-12,
                f"phase error {max(errors) * 1e12 if errors else float('nan'):.1f} ps while locked")


def filter_bounds(integrator, total, kp, ki, weight, residue=None):
    """Least and greatest fine code that the model's filter gives for one update.

    The model's modulator carries a residue. When pll_logic does not show its own, the code
    is bounded over every residue. Without a modulator both bounds are the one code.
    """
    if not hasattr(logic, "FRACTION_BITS"):
        code = int(logic.filter_step(integrator, total, kp, ki, 1, weight)[1])
        return code, code
    residues = (residue,) if residue is not None else (0, (1 << logic.FRACTION_BITS) - 1)
    codes = [int(logic.filter_step(integrator, total, kp, ki, 1, weight, residue=value)[1])
             for value in residues]
    return min(codes), max(codes)


async def check_latency(bench):
    """Filter latency: the code retimed after fb's falling edge k-1 sets fine at rising edge k.

    One code of +15 unsaturated half steps replaces the plant's. Its total must reach the
    filter at the next edge and at no other, and each fine code around it must follow the
    model's filter arithmetic from the integrator before its edge. The filter's own code is
    compared, before the gain tracking's dither, with the weight in use at each edge.
    """
    gains = await bench.read(Address.GAINS_NOW)
    kp, ki = gains & 0xFF, gains >> 8
    bench.follow("latency_fine", "tracking", "filter_fine")
    bench.follow("latency_weight", "tracking", "weight")
    bench.inject_next(LATE_CODE)
    injected = bench.injected_at
    while len(bench.edges) < injected + 4:
        await RisingEdge(bench.dut.fb)
    await Timer(2, unit="ns")
    for edge in (injected, injected + 1, injected + 2):
        bench.require(edge in bench.totals and edge in bench.integrators
                      and edge in bench.traces["latency_weight"] and edge + 1 in bench.traces["latency_fine"],
                      f"latency: edge {edge} not probed")
    totals = [bench.totals[edge] for edge in range(injected, injected + 3)]
    bench.check(totals[1] == 15 and totals[0] != 15,
                f"latency: totals {totals} at the edges after the injected code, "
                "+15 expected at the next edge only")
    fines = [bench.traces["latency_fine"][edge + 1] for edge in range(injected - 1, injected + 3)]
    for edge in (injected, injected + 1, injected + 2):
        low, high = filter_bounds(bench.integrators[edge], bench.totals[edge], kp, ki,
                                  bench.traces["latency_weight"][edge], bench.residues.get(edge))
        fine = bench.traces["latency_fine"][edge + 1]
        bench.check(low <= fine <= high,
                    f"latency: fine {fine} at edge {edge - injected} after the injection, "
                    f"the model's filter gives {low} to {high}")
    bench.note(f"latency: filter fine {fines} at the edges around the injected code")


async def standby(bench):
    """Request standby and wait until the divider is held."""
    mark = bench.now_fs()
    await bench.write(Address.CTRL, 1)
    state = await bench.wait_state(STANDBY, 64)
    bench.require(state == STANDBY, "no standby within 64 ref cycles of the request")
    for _ in range(64):
        if bench.events_of("div_rst", since=mark, value=1):
            break
        await RisingEdge(bench.ref)
    await bench.ref_cycles(4)


async def wake(bench):
    mark = bench.now_fs()
    await bench.write(Address.CTRL, 0)
    for _ in range(64):
        if bench.events_of("en", since=mark, value=1):
            break
        await RisingEdge(bench.ref)
    rises = bench.events_of("en", since=mark, value=1)
    bench.require(rises, "en did not rise within 64 ref cycles of the wake request")
    return rises[0][0]


def check_standby_order(bench, since):
    """en falls on a rising ref edge, then div_rst rises on the next falling edge."""
    half = bench.period_fs // 2
    falls = bench.events_of("en", since=since, value=0)
    rises = bench.events_of("div_rst", since=since, value=1)
    bench.require(falls and rises, "standby: en did not fall or div_rst did not rise")
    en_time, rst_time = falls[0][0], rises[0][0]
    bench.check(en_time % bench.period_fs == 0, f"standby: en fell {en_time % bench.period_fs} fs "
                                                "after a rising ref edge")
    bench.check(rst_time - en_time == half, f"standby: div_rst rose {(rst_time - en_time) / 1e3:.1f} ps "
                                            "after en fell, not on the next falling ref edge")


def check_wake_order(bench, since):
    """div_rst falls on a falling ref edge, then en rises on the next rising edge."""
    half = bench.period_fs // 2
    falls = bench.events_of("div_rst", since=since, value=0)
    rises = bench.events_of("en", since=since, value=1)
    bench.require(falls and rises, "wake: div_rst did not fall or en did not rise")
    rst_time, en_time = falls[0][0], rises[0][0]
    bench.check(rst_time % bench.period_fs == half, f"wake: div_rst fell "
                                                    f"{rst_time % bench.period_fs} fs after a rising ref edge")
    bench.check(en_time - rst_time == half, f"wake: en rose {(en_time - rst_time) / 1e3:.1f} ps after "
                                            "div_rst fell, not on the next rising ref edge")


# Start from cold
async def cold_case(dut, verdict, extreme, f_ref):
    slowest, fastest = extreme_sets(f_ref)
    corner = slowest if extreme == "slowest" else fastest
    bench = Bench(dut, verdict, corner, f_ref)
    dut._log.info("cold start, %s gain set (%s), %.0f MHz", extreme, corner, f_ref / 1e6)
    lock_us = await cold_start(bench)
    band, band_ok = expected_band_ok(bench)
    bench.check(band_ok, f"band search ended at band {band}")
    history = bench.state_history()
    wanted = [SEARCH, ACQUIRE, NORMALISE, LOCK]
    after_reset = [state for state in history if state != RESET]
    bench.check(history[:1] in ([RESET], [SEARCH]) and after_reset[:4] == wanted,
                f"state sequence {[STATE_NAMES[state] for state in history]}")
    if lock_us is None:
        return
    bench.note(f"{corner} at {f_ref / 1e6:.0f} MHz, band {band}, locked {lock_us:.2f} us after reset release")
    status = await bench.read(Address.STATUS)
    bench.check(status & 0b110 == 0b100, f"STATUS {status:#06x}: calibration not done cleanly")
    gains = await bench.read(Address.GAINS_NOW)
    kp_target, ki_target = normalised_targets(bench, band)
    kp, ki = gains & 0xFF, gains >> 8
    bench.note(f"kp {kp} ki {ki} against {kp_target:.1f} and {ki_target:.1f} from the model's slope "
               f"({(kp / kp_target - 1) * 100:+.1f}% and {(ki / ki_target - 1) * 100:+.1f}%)")
    weight = await bench.read(Address.WEIGHT_NOW)
    kick = await bench.read(Address.KICK)
    bench.check(weight == int(logic.unit_weight(kick, kp)),
                f"WEIGHT_NOW {weight} with kp {kp}, the model's weight from KICK {kick} is "
                f"{int(logic.unit_weight(kick, kp))}")
    if status & 0b110 == 0b100:
        total, pairs = await bench.read(Address.SLOPE_SUM), await bench.read(Address.SLOPE_PAIRS)
        registers = DEFAULTS.for_reference(bench.f_ref)
        model_kp, model_ki, failed = logic.normalised_gains(registers.alpha, registers.beta,
                                                            np.int64(total - (total >> 15 << 16)), pairs)
        bench.note(f"fit sum {total}, pairs {pairs}")
        bench.check(not failed and (kp, ki) == (int(model_kp), int(model_ki)),
                    f"kp {kp} ki {ki} from sum {total} and {pairs} pairs, the model's division gives "
                    f"{int(model_kp)} and {int(model_ki)}")
    bench.check(abs(kp / kp_target - 1) < NORMALISATION_ERROR,
                f"kp {kp} against {kp_target:.1f} from the model's slope")
    bench.check(abs(ki / ki_target - 1) < NORMALISATION_ERROR,
                f"ki {ki} against {ki_target:.1f} from the model's slope")
    await hold_lock(bench)
    if extreme == "fastest" and f_ref > 350e6:
        await check_latency(bench)


@case()
async def cold_start_slowest_300(dut, verdict):
    await cold_case(dut, verdict, "slowest", 300e6)


@case()
async def cold_start_slowest_400(dut, verdict):
    await cold_case(dut, verdict, "slowest", 400e6)


@case()
async def cold_start_fastest_300(dut, verdict):
    await cold_case(dut, verdict, "fastest", 300e6)


@case()
async def cold_start_fastest_400(dut, verdict):
    await cold_case(dut, verdict, "fastest", 400e6)


# Sweep the phase through the wrap with the counter skewed
SWEEP_REACH = 0.65
SWEEP_LEG = 160
SKEW = 150e-12


def sweep_profile(period):
    """fb phase against the reference for each step of the sweep: 0 to +reach, to -reach, to 0."""
    up = np.linspace(0, SWEEP_REACH, SWEEP_LEG + 1)
    down = np.linspace(SWEEP_REACH, -SWEEP_REACH, 2 * SWEEP_LEG + 1)[1:]
    back = np.linspace(-SWEEP_REACH, 0, SWEEP_LEG + 1)[1:]
    phases = np.concatenate([up, down, back]) * period
    legs = [1] * (SWEEP_LEG + 1) + [-1] * (2 * SWEEP_LEG) + [1] * SWEEP_LEG
    return phases, legs


async def sweep_case(dut, verdict, skew):
    bench = Bench(dut, verdict, "tt", 400e6, skew=skew)
    lock_us = await cold_start(bench)
    bench.require(lock_us is not None, "no lock before the sweep")
    await hold_lock(bench, 32)
    phases, legs = sweep_profile(bench.plant.period)
    offset = bench.edges[-1][2]
    first = len(bench.edges)
    start_index = bench.edges[-1][1]
    mark_sweep = bench.now_fs()
    bench.plant.start_sweep(lambda index: offset + phases[min(index - start_index, len(phases) - 1)])
    while len(bench.edges) < first + len(phases) + 2:
        await RisingEdge(dut.fb)
    bench.plant.end_sweep()

    # Pair each total with the phase of the code before it
    samples = []
    for number in range(first, len(bench.edges) - 1):
        step = bench.plant.swept.get(bench.edges[number][0], start_index) - start_index
        if 1 <= step < len(phases) and number + 1 in bench.totals:
            samples.append((phases[step], legs[step], bench.totals[number + 1]))
    bench.require(len(samples) > len(phases) - 8, f"only {len(samples)} totals probed in the sweep")
    reversals = [(phase, total, previous) for (phase, leg, total), (_, leg_before, previous)
                 in zip(samples[1:], samples[:-1]) if leg == leg_before and (total - previous) * leg < 0]
    bench.check(not reversals, f"total error not monotonic in phase at {len(reversals)} points, first "
                               f"{reversals[0][2]} -> {reversals[0][1]} at {reversals[0][0] * 1e12:.0f} ps"
                if reversals else "")
    totals = [total for _, _, total in samples]

    # Check where the wrap is counted
    # It must come where the reference's moved falling edge has just passed every tap.
    boundary = bench.plant.period / 2 + skew + bench.corner.thresholds[-1]
    wraps = [phase for phase, leg, total in samples if leg == 1 and total >= 17]
    step = SWEEP_REACH * bench.plant.period / SWEEP_LEG
    bench.check(wraps and boundary <= wraps[0] + offset < boundary + step + 1e-15,
                f"whole cycle counted at {(wraps[0] + offset) * 1e12 if wraps else float('nan'):.1f} ps, "
                f"the falling edge leaves the line at {boundary * 1e12:.1f} ps")
    bench.check(bench.events_of("locked", since=mark_sweep, value=0),
                "lock not lost by the slips of the sweep")
    bench.check(max(totals) >= 17 and min(totals) <= -17,
                f"the sweep past half a cycle gave totals {min(totals)} to {max(totals)}, "
                "no whole cycle counted")
    bench.check(abs(totals[-1]) <= 15, f"total {totals[-1]} after the sweep came back to zero phase")
    bench.note(f"totals {min(totals)} to {max(totals)}, wrap counted at "
               f"{(wraps[0] + offset) * 1e12 if wraps else float('nan'):.1f} ps")

    # Close the loop again from where the sweep left it
    mark = bench.now_fs()
    await bench.ref_cycles(2)
    relocked = await bench.wait_locked(int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.check(relocked is not None, f"no lock within {COLD_LOCK_US} us after the sweep")
    if relocked is not None:
        bench.note(f"relocked {(relocked - mark) * 1e-9:.2f} us after the sweep")
        await hold_lock(bench)


@case()
async def phase_sweep_skew_late(dut, verdict):
    await sweep_case(dut, verdict, SKEW)


@case()
async def phase_sweep_skew_early(dut, verdict):
    await sweep_case(dut, verdict, -SKEW)


# Stand by and wake with a frequency error
async def wake_case(dut, verdict, corner, f_ref, frequency_error):
    bench = Bench(dut, verdict, corner, f_ref)
    lock_us = await cold_start(bench)
    bench.require(lock_us is not None, "no lock before standby")
    await hold_lock(bench, 64)
    probe = bench.integrator

    # Stand by
    mark = bench.now_fs()
    band = int(dut.band.value)
    await standby(bench)
    check_standby_order(bench, mark)
    bench.check(int(dut.locked.value) == 0, "locked still high in standby")
    saved_fine = bench.edges[-1][3]
    saved_integrator = probe.value.integer if probe is not None else None
    bench.check(int(dut.fine.value) == saved_fine, f"fine {int(dut.fine.value)} in standby, "
                                                   f"{saved_fine} at the last fb edge")
    fine_register = (await bench.read(Address.FINE)) & 0x3FF
    bench.check(fine_register == saved_fine, f"FINE reads {fine_register} in standby, not {saved_fine}")
    snapshot = await bench.read(Address.INTEGRATOR)

    # Move the ring off frequency and give it the worst restart error
    restart = max(bench.corner.restart(bench.f_ref), key=abs)
    bench.plant.frequency_error = frequency_error
    bench.plant.restart_error = -abs(restart) if frequency_error > 0 else abs(restart)
    await bench.ref_cycles(32)
    bench.check(await bench.read(Address.INTEGRATOR) == snapshot, "INTEGRATOR moved in standby")
    if probe is not None:
        bench.check(probe.value.integer == saved_integrator, "integrator moved in standby")
        bench.check(snapshot == saved_integrator >> 6, f"INTEGRATOR reads {snapshot:#06x} in standby, "
                                                       f"integrator is {saved_integrator >> 6:#06x}")

    # Wake
    mark = bench.now_fs()
    woken = await wake(bench)
    check_wake_order(bench, mark)
    bench.check(int(dut.band.value) == band, f"band {int(dut.band.value)} after wake, {band} before")
    while not bench.edges or bench.edges[-1][0] < woken:
        await RisingEdge(dut.fb)
    await Timer(2, unit="ns")
    first = next(number for number, edge in enumerate(bench.edges) if edge[0] >= woken)
    bench.check(bench.edges[first][3] == saved_fine,
                f"first fb edge after wake gave fine {bench.edges[first][3]}, not the kept {saved_fine}")
    bench.note(f"first fb edge {bench.edges[first][2] * 1e12:+.1f} ps from its reference edge")

    await measure_relock(bench, woken)
    bench.check(WAKE in bench.state_history()[-3:] and bench.state_history()[-1] == LOCK,
                f"states after wake {[STATE_NAMES[state] for state in bench.state_history()[-4:]]}")


async def measure_relock(bench, woken):
    """Relock time after a wake: the last fb edge at or beyond the relock bound, 2 us on."""
    await bench.ref_cycles(int(2e-6 * bench.f_ref))
    errors = bench.errors_since(woken)
    late = [time for time, error in errors if abs(error) >= RELOCK_PS * 1e-12]
    relock_us = ((late[-1] - woken) * 1e-9) if late else 0.0
    worst = max(abs(error) for time, error in errors if time >= woken + 1e9) * 1e12
    bench.note(f"relock {relock_us:.3f} us, at most {worst:.1f} ps from 1 us after wake")
    bench.check(relock_us <= RELOCK_US, f"relock took {relock_us:.3f} us to stay under {RELOCK_PS} ps")
    bench.check(int(bench.dut.locked.value) == 1, "not locked 2 us after wake")
    return relock_us


@case()
async def wake_fast_0p3pct(dut, verdict):
    await wake_case(dut, verdict, extreme_sets(400e6)[1], 400e6, +0.003)


@case()
async def wake_slow_0p3pct(dut, verdict):
    await wake_case(dut, verdict, extreme_sets(300e6)[0], 300e6, -0.003)


# Calibrate where it can't succeed
async def calibration_case(dut, verdict, fault):
    bench = Bench(dut, verdict, "tt", 400e6)
    await bench.power_on()
    bench.start_monitor()
    await program_targets(bench)
    defaults = await bench.read(Address.GAINS)
    state = await bench.wait_state(NORMALISE, int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.require(state == NORMALISE, "normalisation never started")
    # Let the monitor, which shares the register port, record the state too
    for _ in range(8):
        if bench.state_times(NORMALISE):
            break
        await RisingEdge(bench.ref)
    bench.require(bench.state_times(NORMALISE), "the monitor did not record NORMALISE")
    entered = bench.state_times(NORMALISE)[0]
    before = [fine for time, _, _, fine, *_ in bench.edges if entered - 12 * bench.period_fs <= time
              < entered - 2 * bench.period_fs]
    if fault == "fine":
        bench.plant.frozen_fine = int(np.median(before))
    else:
        bench.plant.stuck_code = 0xFFFF
    dut._log.info("fault %s applied at %.3f us", fault, bench.now_fs() * 1e-9)

    for _ in range(2048):
        if int(dut.cal_error.value) == 1:
            break
        await RisingEdge(bench.ref)
    bench.check(int(dut.cal_error.value) == 1, "cal_error not raised")
    bench.note(f"cal_error {(bench.now_fs() - entered) * 1e-9:.3f} us after normalisation began")
    bench.plant.stuck_code = None
    await bench.ref_cycles(16)
    status = await bench.read(Address.STATUS)
    bench.check(status & 0b110 == 0b110, f"STATUS {status:#06x}: cal_error and cal_done not both set")
    gains = await bench.read(Address.GAINS_NOW)
    bench.note(f"GAINS_NOW {gains:#06x}, defaults {defaults:#06x}")
    bench.check(gains == defaults,
                f"GAINS_NOW {gains:#06x} after a failed calibration, defaults {defaults:#06x}")
    bench.check(LOCK in bench.state_history()[bench.state_history().index(NORMALISE):],
                f"states {[STATE_NAMES[state] for state in bench.state_history()]}")


@case(calibration_fail=True)
async def calibration_fine_dead(dut, verdict):
    await calibration_case(dut, verdict, "fine")


@case(calibration_fail=True)
async def calibration_tdc_stuck(dut, verdict):
    await calibration_case(dut, verdict, "tdc")


# Lose lock and relock
@case()
async def loss_of_lock(dut, verdict):
    slowest = extreme_sets(300e6)[0]
    bench = Bench(dut, verdict, slowest, 300e6)
    lock_us = await cold_start(bench)
    bench.require(lock_us is not None, "no lock before the disturbance")
    await bench.ref_cycles(32)
    gains = await bench.read(Address.GAINS_NOW)
    mark = bench.now_fs()
    bench.plant.frequency_error = 0.05
    for _ in range(256):
        if int(dut.locked.value) == 0:
            break
        await RisingEdge(bench.ref)
    lost = bench.now_fs()
    bench.check(int(dut.locked.value) == 0, "lock not lost with a 5% frequency step")
    await bench.ref_cycles(64)
    bench.plant.frequency_error = 0.0
    slipped = [total for number, total in bench.totals.items()
               if bench.edges[number - 1][0] >= mark and abs(total) > 15]
    bench.check(slipped, "the frequency step slipped no whole cycle")
    dut._log.info("lost lock %.3f us after the step", (lost - mark) * 1e-9)
    relocked = await bench.wait_locked(int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.check(relocked is not None, f"no relock within {COLD_LOCK_US} us")
    history = [state for time, state, _ in bench.states if time >= mark]
    bench.check(ACQUIRE in history and NORMALISE not in history,
                f"states after the loss {[STATE_NAMES[state] for state in history]}")
    bench.check(await bench.read(Address.GAINS_NOW) == gains, "gains changed by the relock")
    if relocked is not None:
        bench.note(f"relocked {(relocked - lost) * 1e-9:.2f} us after lock was lost")
        await hold_lock(bench)


# Reset in every state
@case(limit_us=120)
async def reset_every_state(dut, verdict):
    bench = Bench(dut, verdict, "tt", 400e6)
    await bench.power_on()
    reference = bench.outputs()
    bench.check(not bench.unknown_outputs(), f"unknown outputs after power-on: {bench.unknown_outputs()}")
    # Reset again while the sequencer is still in its reset state
    await bench.ref_cycles(1)
    state = bench.inner("control", "state")
    in_reset = state is not None and state.value.is_resolvable and int(state.value) == RESET
    bench.check(in_reset, f"sequencer state {state.value if state is not None else 'unseen'} "
                          "one cycle after reset release, not reset")
    dut.reset.value = 1
    await Timer(1, unit="ns")
    bench.check(not bench.unknown_outputs(), f"reset in reset: unknown outputs {bench.unknown_outputs()}")
    await bench.ref_cycles(3)
    bench.check(bench.outputs() == reference, f"reset in reset: outputs {bench.outputs()}, "
                                              f"after power-on {reference}")
    await bench.release_reset()
    bench.note("reset in reset: outputs known and as after power-on")

    bench.start_monitor()
    limit = int(COLD_LOCK_US * 1e-6 * bench.f_ref)
    for target in (SEARCH, ACQUIRE, NORMALISE, LOCK, STANDBY, WAKE):
        name = STATE_NAMES[target]
        if target in (STANDBY, WAKE):
            bench.require(await bench.wait_state(LOCK, limit) == LOCK, f"{name}: no lock to start from")
            await bench.ref_cycles(16)
            await standby(bench)
            if target == WAKE:
                await bench.write(Address.CTRL, 0)
        reached = await bench.wait_state(target, limit)
        bench.require(reached == target, f"state {name} never reached")
        if target != WAKE:
            await bench.write(Address.ALPHA, RESET_VALUES[Address.ALPHA] ^ 0x5555)
            await bench.ref_cycles(4)
        await Timer(bench.period_fs * 3 // 10, unit="fs")
        dut.reset.value = 1
        await Timer(1, unit="ns")
        unknown = bench.unknown_outputs()
        bench.check(not unknown, f"reset in {name}: unknown outputs {unknown}")
        await bench.ref_cycles(3)
        held = bench.outputs()
        bench.check(held == reference, f"reset in {name}: outputs {held}, after power-on {reference}")
        await bench.release_reset()
        await bench.ref_cycles(2)
        bench.check(not bench.unknown_outputs(), f"after reset in {name}: unknown {bench.unknown_outputs()}")
        state = await bench.wait_state(SEARCH, 32)
        bench.check(state == SEARCH, f"after reset in {name}: no band search")
        status = await bench.read(Address.STATUS)
        bench.check(status & 0x87 == 0, f"after reset in {name}: STATUS {status:#06x}")
        alpha = await bench.read(Address.ALPHA)
        bench.check(alpha == RESET_VALUES[Address.ALPHA], f"after reset in {name}: ALPHA {alpha:#06x}")
        bench.note(f"reset in {name}: outputs known and as after power-on, band search follows")


# Write and read every register
def register_name(address):
    return Address(address).name if address in Address._value2member_map_ else str(address)


RESERVED = (20, 31)
RW_MASKS = {Address.CTRL: 0x0001, Address.ALPHA: 0xFFFF, Address.BETA: 0xFFFF, Address.GAINS: 0xFFFF,
            Address.LOCK: 0xFFFF, Address.WAKE: 0xFFFF, Address.KICK: 0xFFFF, Address.TRACK: 0x1FF3,
            Address.TRACK_RANGE: 0x7F7F, Address.TIMEOUT: 0xFFFF}
RO_REGISTERS = (Address.STATUS, Address.GAINS_NOW, Address.BAND, Address.FINE, Address.INTEGRATOR,
                Address.SLOPE_SUM, Address.SLOPE_PAIRS, Address.WEIGHT_NOW, Address.TRACK_WEIGHT,
                Address.TIMEOUTS) + RESERVED
RESET_VALUES = {
    Address.CTRL: 0,
    Address.ALPHA: DEFAULTS.alpha,
    Address.BETA: DEFAULTS.beta,
    Address.GAINS: DEFAULTS.kp | DEFAULTS.ki << 8,
    Address.GAINS_NOW: DEFAULTS.kp | DEFAULTS.ki << 8,
    Address.LOCK: DEFAULTS.lock_count | DEFAULTS.norm_samples << 8,
    Address.WAKE: DEFAULTS.wake4_len | DEFAULTS.wake2_len << 8,
    Address.KICK: DEFAULTS.kick,
    Address.WEIGHT_NOW: int(logic.unit_weight(DEFAULTS.kick, DEFAULTS.kp)),
    Address.TRACK: track_word(),
    Address.TRACK_RANGE: range_word(),
    Address.TRACK_WEIGHT: int(logic.unit_weight(DEFAULTS.kick, DEFAULTS.kp)),
    Address.TIMEOUT: TIMEOUT_UNITS,
    Address.TIMEOUTS: 0,
    **{address: 0 for address in RESERVED},
}


@case()
async def registers(dut, verdict):
    bench = Bench(dut, verdict, "tt", 400e6)
    await bench.power_on()
    await bench.ref_cycles(2)
    for address, value in RESET_VALUES.items():
        read = await bench.read(address)
        bench.check(read == value, f"register {register_name(address)} resets to {read:#06x}, "
                                   f"the model's default is {value:#06x}")

    # Write every pattern to every rw field
    for address, mask in RW_MASKS.items():
        for pattern in (0xFFFF, 0x0000, 0xA5A5, 0x5A5A):
            await bench.write(address, pattern)
            read = await bench.read(address)
            bench.check(read & mask == pattern & mask,
                        f"register {register_name(address)}: wrote {pattern:#06x}, read {read:#06x}")
        await bench.write(address, RESET_VALUES[address])
    state = await bench.state()
    bench.check(state not in (STANDBY, WAKE), f"the standby bit acted in {STATE_NAMES[state]}")

    # Write to the read-only registers
    for address in RO_REGISTERS:
        for attempt in range(2):
            before = await bench.read(address)
            await bench.write(address, ~before & 0xFFFF)
            after = await bench.read(address)
            if after == before:
                break
        bench.check(after == before, f"register {register_name(address)} is read-only but changed "
                                        f"from {before:#06x} to {after:#06x}")
    for address, value in RESET_VALUES.items():
        if address in RW_MASKS:
            read = await bench.read(address)
            bench.check(read == value, f"register {register_name(address)} reads {read:#06x} "
                                       "after writes to read-only ones")

    # Recalibrate from acquisition
    bench.start_monitor()
    state = await bench.wait_state(ACQUIRE, int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.require(state == ACQUIRE, "band search never ended")
    mark = bench.now_fs()
    await bench.write(Address.CTRL, 0x0002)
    for _ in range(16):
        control = await bench.read(Address.CTRL)
        if control & 0x0002 == 0:
            break
    bench.check(control & 0x0002 == 0, f"CTRL reads {control:#06x} 16 reads after recalibrate, "
                                       "the bit must clear")
    await bench.wait_state(SEARCH, 64)
    history = [state for time, state, _ in bench.states if time >= mark]
    bench.check(SEARCH in history, f"recalibrate gave states {[STATE_NAMES[state] for state in history]}")


# Track the gain in lock
# White reference jitter stands for the timing noise at the TDC input, which sets the slope
# of the +-1 codes that the tracking measures. Shift 16 and dither 3 at every edge give a time
# constant of about 400 edges, so a weight settles within the settling run. The first settling run also
# covers the loop's own settling after normalisation, about 2000 edges.
TRACK_JITTER = 3.5e-12
FAST_SHIFT = 16
FAST_DITHER = 3
FAST_RATE = 0
TRACK_SETTLE = 2000
FIRST_SETTLE = 4000
TRACK_WINDOW = 20_000
TRACK_BATCH = 2000
TRACK_TOLERANCE = 0.2
LFSR_SEED = 1
FULL_WEIGHT = 64
SHIFT_MAX = 24
# Edges in lock that a start measurement takes with room for unusable samples, the reference of
# the start cases and the model's runs that they are judged against
START_EDGES = 640
START_REFERENCE = 300e6
START_RUNS = 32
START_CYCLES = 8000

FOLLOWED = {
    "accumulator": (("tracking", "accumulator"), True),
    "weight": (("tracking", "weight"), False),
    "dac_fine": (("tracking", "fine"), False),
    "filter_fine": (("tracking", "filter_fine"), False),
    "valid": (("valid",), False),
    "in_lock": (("in_lock",), False),
    "normalise": (("normalise",), False),
    "load": (("load",), False),
    "gear": (("gear",), False),
    "saturated": (("saturated",), False),
    "kp": (("kp",), False),
    "alpha": (("alpha",), False),
    "start_weight": (("weight",), False),
    "enable": (("track_enable",), False),
    "measure": (("track_measure",), False),
    "rate": (("track_rate",), False),
    "samples": (("tracking", "sample_count"), False),
    "dither": (("track_dither",), False),
    "shift": (("track_shift",), False),
    "low": (("track_min",), False),
    "high": (("track_max",), False),
}


def follow_tracking(bench):
    for name, (path, signed) in FOLLOWED.items():
        bench.follow(name, *path, signed=signed)


def weighted(total, weight):
    return total * weight if abs(total) == 1 else FULL_WEIGHT * total


class TrackReference:
    """The gain tracking as defined, edge by edge, from the fb side's mode, settings and samples."""

    def __init__(self):
        self.accumulator = 0
        self.lfsr = LFSR_SEED
        self.pending = True
        self.started = False
        self.signs = [1, 1]
        self.applied = [False, False]
        self.dither = 0
        self.updates = 0
        self.loads = 0
        self.settle = 0
        self.samples = 0
        self.hits = 0
        self.measured = []

    def offset(self):
        """Dither on the fine code after the last edge, before the DAC's clamp."""
        return self.signs[0] * self.dither if self.applied[0] else 0

    def step(self, edge, total, number=None):
        """One edge: returns the weight of the +-1 codes in use at it, from the state before it."""
        valid, in_lock, shift = edge["valid"], edge["in_lock"], min(edge["shift"], SHIFT_MAX)
        restart = edge["normalise"] or edge["load"]
        if not valid:
            self.applied = [False, False]
        running = valid and in_lock and edge["enable"] and edge["dither"] > 0
        usable = valid and not edge["saturated"] and -15 < total < 15

        # the first edge in lock after a normalisation loads KICK's weight, or the start is measured
        measuring = self.pending and edge["measure"]
        loading = self.pending and not edge["measure"] and in_lock and not restart
        sample = measuring and running and self.settle == logic.START_SETTLE and usable
        count = self.hits + (sample and abs(total) >= 3)
        measured = sample and self.samples == logic.START_SAMPLES - 1
        if not self.started or loading or measured or restart:
            weight = edge["start_weight"]
        else:
            weight = min(self.accumulator >> shift, 127)

        update = running and self.applied[1] and usable and not measuring
        bit = (self.lfsr >> 14 ^ self.lfsr >> 13) & 1
        mask = (1 << edge["rate"]) - 1
        applying = running and (self.lfsr >> 8 & mask) == mask
        if running:
            self.lfsr = (self.lfsr << 1 | bit) & 0x7FFF
        if loading:
            self.accumulator = edge["start_weight"] << shift
            self.loads += 1
        if measured:
            self.accumulator = int(logic.measured_weight(count)) << shift
            self.measured.append((number, count))
            self.loads += 1
        if update:
            moved = self.accumulator + edge["alpha"] * edge["dither"] \
                + 16 * edge["kp"] * weighted(total, weight) * self.signs[1]
            low, high = edge["low"] << shift, ((edge["high"] + 1) << shift) - 1
            self.accumulator = min(max(moved, low), high)
            self.updates += 1

        # count the measurement's edges and samples, from the start again out of lock
        if restart or not in_lock or not measuring:
            self.settle = self.samples = self.hits = 0
        elif running:
            self.settle = min(self.settle + 1, logic.START_SETTLE)
            if sample:
                self.samples += 1
                self.hits = count
        self.pending = restart or (self.pending and not (loading or measured))
        # a restart returns to the start weight until the next load, as after a cold start
        if restart:
            self.started = False
        elif loading or measured:
            self.started = running
        else:
            self.started = self.started or (running and not measuring)
        self.signs = [1 if bit else -1, self.signs[0]]
        self.applied = [applying, self.applied[0]]
        self.dither = edge["dither"]
        return weight


def edge_values(bench, number):
    values = {name: bench.traces[name].get(number) for name in FOLLOWED}
    return None if any(value is None for value in values.values()) else values


def check_tracking(bench):
    """Replay every recorded edge through the definition and count the disagreements.

    Checks the weight in use at each edge, the accumulator after it and the dither on the fine
    code until the next edge, from the first edge after reset.
    """
    reference = TrackReference()
    misses = {"weight": [], "accumulator": [], "dither": []}
    last = max(bench.traces["accumulator"], default=-1)
    for number in range(last):
        edge, after = edge_values(bench, number), edge_values(bench, number + 1)
        bench.require(edge is not None and after is not None and number in bench.totals,
                      f"tracking: edge {number} not probed")
        weight = reference.step(edge, bench.totals[number], number)
        if weight != edge["weight"]:
            misses["weight"].append((number, edge["weight"], weight))
        if after["accumulator"] != reference.accumulator:
            misses["accumulator"].append((number, after["accumulator"], reference.accumulator))
            reference.accumulator = after["accumulator"]
        expected = min(max(after["filter_fine"] + reference.offset(), 0), 1023)
        if after["dac_fine"] != expected:
            misses["dither"].append((number, after["dac_fine"] - after["filter_fine"], reference.offset()))
    for name, found in misses.items():
        bench.check(not found, f"tracking: {name} differs from the definition at {len(found)} edges, first "
                               f"(edge, found, defined) {found[0]}" if found else "")
    bench.note(f"tracking: {max(last, 0)} edges replayed through the definition, {reference.loads} loads, "
               f"{reference.updates} updates, {sum(len(found) for found in misses.values())} disagreements")
    return reference


async def fb_edges(bench, count):
    """Wait for `count` more fb edges and return the numbers of the edges waited for."""
    start = len(bench.edges)
    while len(bench.edges) < start + count + 1:
        await RisingEdge(bench.dut.fb)
    return range(start, start + count)


def weights(bench, numbers):
    """The accumulator in weight units (A / 2^F) before each of the given edges."""
    return np.array([bench.traces["accumulator"][number] / (1 << bench.traces["shift"][number])
                     for number in numbers])


def batch_error(values):
    """Standard error of a mean from the means of batches of TRACK_BATCH edges."""
    batches = len(values) // TRACK_BATCH
    means = values[:batches * TRACK_BATCH].reshape(batches, TRACK_BATCH).mean(axis=1)
    return float(means.std(ddof=1) / np.sqrt(batches))


def dither_offsets(bench, numbers):
    """Fine code offsets from the dither in the cycle after each of the given edges."""
    return [bench.traces["dac_fine"][number + 1] - bench.traces["filter_fine"][number + 1] for number in numbers]


def in_lock_edges(bench, since=0):
    return [number for number, value in sorted(bench.traces["in_lock"].items()) if value and number >= since]


async def tracking_start(bench, shift=FAST_SHIFT, dither=FAST_DITHER, rate=FAST_RATE):
    """Reset, set the tracking fields and run to lock. Returns the first edge in LOCK."""
    await bench.power_on()
    follow_tracking(bench)
    await program_targets(bench)
    await bench.write(Address.TRACK, track_word(1, dither, shift, rate=rate))
    bench.start_monitor()
    locked = await bench.wait_locked(int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.require(locked is not None, f"no lock within {COLD_LOCK_US} us of reset release "
                                      f"(states {bench.state_history()})")
    return in_lock_edges(bench)[0]


def lag_responses(bench, numbers, lags=(1, 2, 3)):
    """Filter-input response to the dither, -E[y*s]/D, at each lag after it.

    In 64ths of a half step per LSB, over the usable samples of the given edges, with the signs
    from the LFSR stepped at every edge where tracking runs since reset, at the edges that its
    rate gate applies.
    """
    lfsr, signs = LFSR_SEED, {}
    products = {lag: [] for lag in lags}
    for number in range(numbers[-1] + 1):
        edge = edge_values(bench, number)
        bench.require(edge is not None and number in bench.totals, f"tracking: edge {number} not probed")
        if edge["valid"] and edge["in_lock"] and edge["enable"] and edge["dither"] > 0:
            bit = (lfsr >> 14 ^ lfsr >> 13) & 1
            mask = (1 << edge["rate"]) - 1
            if (lfsr >> 8 & mask) == mask:
                signs[number] = 1 if bit else -1
            lfsr = (lfsr << 1 | bit) & 0x7FFF
        total = bench.totals[number]
        if number in numbers and edge["valid"] and not edge["saturated"] and -15 < total < 15:
            for lag in lags:
                if number - lag in signs:
                    products[lag].append(weighted(total, edge["weight"]) * signs[number - lag] / edge["dither"])
    return {lag: -float(np.mean(values)) if values else float("nan") for lag, values in products.items()}


async def pin_weight(bench, low, high, limit=64):
    """Set TRACK_RANGE and wait until the weight in use is inside it."""
    await bench.write(Address.TRACK_RANGE, range_word(low, high))
    weight = bench.inner("tracking", "weight")
    for _ in range(limit):
        if low <= int(weight.value) <= high:
            # Count from the next fb edge, because in lock the edge that clamped the
            # weight can come within a picosecond of this reference edge, before it is recorded.
            recorded = len(bench.edges)
            while len(bench.edges) == recorded:
                await RisingEdge(bench.dut.fb)
                await Timer(2, unit="ns")
            return len(bench.edges)
        await RisingEdge(bench.ref)
    bench.require(False, f"the weight {int(weight.value)} did not enter the range {low} to {high} "
                         f"within {limit} cycles")


def check_lock_kept(bench, since_edge, what):
    """Lock stays up and the sequencer stays in LOCK from an fb edge on."""
    since = bench.edges[since_edge][0]
    dropped = bench.events_of("locked", since=since, value=0)
    bench.check(not dropped, f"{what}: locked fell at {dropped[0][0] * 1e-9:.3f} us" if dropped else "")
    states = [STATE_NAMES[state] for time, state, _ in bench.states if time >= since]
    bench.check(all(state == "lock" for state in states), f"{what}: states {states}")


def start_count(bench, first):
    """The start measurement counted again from the traces: (edge of its last sample, count), from an edge in lock.

    The measurement runs its dither for START_SETTLE edges at which tracking runs, then counts the
    codes of 3 or more among START_SAMPLES usable samples. None where it has not ended.
    """
    settled, samples, hits = 0, 0, 0
    for number in range(first, len(bench.edges)):
        edge = edge_values(bench, number)
        if edge is None or number not in bench.totals:
            return None
        running = edge["valid"] and edge["in_lock"] and edge["enable"] and edge["dither"] > 0
        if not edge["in_lock"]:
            return None
        if not running:
            continue
        if settled < logic.START_SETTLE:
            settled += 1
            continue
        total = bench.totals[number]
        if not edge["saturated"] and -15 < total < 15:
            samples += 1
            hits += abs(total) >= 3
            if samples == logic.START_SAMPLES:
                return number, hits
    return None


def check_measured_start(bench, first, what):
    """The accumulator holds until the start measurement's last sample, which loads the table's weight."""
    found = start_count(bench, first)
    bench.require(found is not None, f"{what}: the start measurement did not end within {START_EDGES} edges")
    last, hits = found
    shift = min(bench.traces["shift"][last], SHIFT_MAX)
    weight = int(logic.measured_weight(hits))
    moved = [number for number in range(first, last + 1) if bench.traces["accumulator"][number]
             != bench.traces["accumulator"][first]]
    bench.check(not moved, f"{what}: the accumulator moved at {len(moved)} edges before the start was measured")
    used = sorted({bench.traces["weight"][number] for number in range(first, last + 1)})
    bench.check(used == [bench.traces["start_weight"][first]],
                f"{what}: weights {used} before the start was measured, not the one sent with the gains")
    loaded = bench.traces["accumulator"][last + 1]
    bench.check(loaded == weight << shift,
                f"{what}: {loaded} loaded at edge {last}, not {weight} << {shift} for {hits} codes of 3 or more")
    bench.note(f"{what}: start measured over edges {first} to {last}, {hits} codes of 3 or more in "
               f"{logic.START_SAMPLES} samples, weight {weight} (sent with the gains "
               f"{bench.traces['start_weight'][first]})")
    return last, hits, weight


def model_starts(bench, runs=START_RUNS, cycles=START_CYCLES):
    """Start weights that the model's cold starts measure at the bench's corner, reference and jitter.

    Each run starts its ring at its own phase of the first reference cycle, searches its band,
    acquires, normalises and measures its start, as the bench's run does. Returns the start
    weights and the fitted kp of the runs.
    """
    registers = Registers().for_reference(bench.f_ref)
    phases = np.random.default_rng(17).uniform(0, 1, runs) / bench.f_ref
    batch = Runs([bench.corner] * runs, bench.f_ref, [registers] * runs, jitter=TRACK_JITTER, seed=17)
    band, first = band_search(batch, phases)
    loop = Loop(batch, "acquire", first, np.rint(first * bench.f_ref).astype(np.int64), band, 512, 512 * 4096,
                cycles=cycles, record=())
    for _ in range(cycles):
        loop.step()
        if np.all(loop.start_weight >= 0):
            break
    bench.require(np.all(loop.start_weight >= 0), f"{int(np.sum(loop.start_weight < 0))} of the model's cold "
                                                   f"starts measured no start within {cycles} cycles")
    return loop.start_weight.astype(float), loop.kp.copy()


# Measure the start weight at each corner
async def start_case(dut, verdict, corner):
    bench = Bench(dut, verdict, corner, START_REFERENCE, jitter=TRACK_JITTER)
    first_lock = await tracking_start(bench, shift=TRACK_SHIFT, dither=TRACK_DITHER, rate=TRACK_RATE)
    await fb_edges(bench, START_EDGES)
    last, hits, weight = check_measured_start(bench, first_lock, f"{corner}, {START_REFERENCE / 1e6:.0f} MHz")
    starts, fitted = model_starts(bench)
    bench.note(f"the model's cold starts: starts {int(starts.min())} to {int(starts.max())} over {len(starts)} "
               f"runs, mean {starts.mean():.1f}, kp {int(fitted.min())} to {int(fitted.max())} (the bench's "
               f"{bench.traces['kp'][first_lock]})")
    bench.check(starts.min() - 1 <= weight <= starts.max() + 1,
                f"start weight {weight} outside the model's {int(starts.min())} to {int(starts.max())}")
    check_tracking(bench)


@case(limit_us=40)
async def gain_track_start_tt(dut, verdict):
    await start_case(dut, verdict, "tt")


@case(limit_us=40)
async def gain_track_start_ss_hot(dut, verdict):
    await start_case(dut, verdict, "ss_hot")


@case(limit_us=40)
async def gain_track_start_ff_cold(dut, verdict):
    await start_case(dut, verdict, "ff_cold")


# Land the start measurement's last sample on saturated codes
@case(limit_us=40)
async def gain_track_start_saturated(dut, verdict):
    bench = Bench(dut, verdict, "tt", START_REFERENCE, jitter=TRACK_JITTER)
    first_lock = await tracking_start(bench, shift=TRACK_SHIFT, dither=TRACK_DITHER, rate=TRACK_RATE)
    samples = bench.inner("tracking", "sample_count")
    for _ in range(START_EDGES):
        await RisingEdge(dut.fb)
        await Timer(2, unit="ns")
        if int(samples.value) == logic.START_SAMPLES - 2:
            break
    bench.require(int(samples.value) == logic.START_SAMPLES - 2, "the start measurement never reached its "
                                                                  f"{logic.START_SAMPLES - 2}nd sample")
    # The codes retimed after the next two edges are decoded two edges later, where the next
    # sample and the last would be
    marked = len(bench.edges)
    bench.inject_next(0xFFFF)
    await RisingEdge(dut.fb)
    await Timer(2, unit="ns")
    bench.inject_next(0x0000)
    await fb_edges(bench, 64)
    injected = [marked + 1, marked + 2]
    flagged = [bench.traces["saturated"][number] for number in injected]
    bench.require(all(flagged), f"the injected codes at edges {injected} were not decoded as saturated ({flagged})")
    counted = [bench.traces["samples"][number] for number in injected]
    bench.note(f"saturated codes at edges {injected}, where {counted} samples had been counted")
    bench.check(logic.START_SAMPLES - 1 in counted,
                f"no injected code landed where the last sample would be (samples counted {counted})")
    last, hits, weight = check_measured_start(bench, first_lock, "saturated last sample")
    bench.check(last > injected[-1], f"the start was loaded at edge {last}, not after the saturated codes")
    check_tracking(bench)


# Converge from a weight away from the settled one
async def convergence_case(dut, verdict, factor):
    bench = Bench(dut, verdict, "tt", 400e6, jitter=TRACK_JITTER, cycles=72_000)
    first_lock = await tracking_start(bench)
    kp, alpha = bench.traces["kp"][first_lock], bench.traces["alpha"][first_lock]
    bench.note(f"kp {kp}, alpha {alpha}, weight {bench.traces['start_weight'][first_lock]} from "
               f"normalisation, shift {FAST_SHIFT}, dither {FAST_DITHER} LSB, jitter "
               f"{TRACK_JITTER * 1e12:.1f} ps")

    # Settle from the weight that normalisation gave
    await fb_edges(bench, FIRST_SETTLE)
    window = await fb_edges(bench, TRACK_WINDOW)
    values = weights(bench, window)
    settled = float(values.mean())
    lags = lag_responses(bench, window)
    bench.note(f"settled weight {settled:.2f} (standard error {batch_error(values):.2f} from "
               f"{TRACK_BATCH}-edge batches), response to the dither at lags 1, 2, 3: "
               + ", ".join(f"{lags[lag]:.2f}" for lag in (1, 2, 3)) + " (64ths of a half step per LSB)")
    bench.check(lags[2] > 0 and abs(lags[1]) < 0.25 * lags[2],
                f"the dither shows at lag 1 ({lags[1]:.2f}) against {lags[2]:.2f} at lag 2, where the "
                "tracking pairs it")
    bench.note(f"loop gain 16*kp*S/alpha {16 * kp * lags[2] / alpha:.3f} at the settled weight")

    # Hold the weight at the start through the range, then let it go
    start = int(round(factor * settled))
    pinned = len(bench.edges)
    await pin_weight(bench, start, start)
    await bench.write(Address.TRACK_RANGE, range_word())
    await fb_edges(bench, TRACK_SETTLE)
    window = await fb_edges(bench, TRACK_WINDOW)
    values = weights(bench, window)
    final = float(values.mean())
    error = final / settled - 1
    bench.note(f"from {start} ({factor:.1f} of settled): weight {final:.2f} (standard error "
               f"{batch_error(values):.2f}) after {TRACK_SETTLE} edges, over {TRACK_WINDOW} edges, "
               f"{error * 100:+.1f}% from settled")
    bench.check(abs(error) <= TRACK_TOLERANCE,
                f"from {start}: weight {final:.2f} against {settled:.2f} settled, "
                f"{error * 100:+.1f}% (limit {TRACK_TOLERANCE * 100:.0f}%)")
    check_lock_kept(bench, pinned, "range writes")
    check_tracking(bench)


@case(limit_us=170)
async def gain_track_from_low(dut, verdict):
    await convergence_case(dut, verdict, 0.7)


@case(limit_us=170)
async def gain_track_from_high(dut, verdict):
    await convergence_case(dut, verdict, 1.3)


# Keep the weight through standby and wake
@case()
async def gain_track_standby(dut, verdict):
    bench = Bench(dut, verdict, "tt", 400e6, jitter=TRACK_JITTER)
    await tracking_start(bench)
    await fb_edges(bench, 3000)

    # Stand by
    mark = len(bench.edges)
    await standby(bench)
    await bench.ref_cycles(32)
    held = [number for number in sorted(bench.traces["in_lock"]) if number >= mark
            and not bench.traces["in_lock"][number]]
    bench.require(held, "no fb edge out of LOCK before standby")
    frozen = bench.traces["accumulator"][held[0]]
    kept_weight = bench.traces["weight"][held[-1]]
    moved = [number for number in held if bench.traces["accumulator"][number] != frozen]
    bench.check(not moved, f"standby: the accumulator moved in hold at {len(moved)} edges")
    dithered = [offset for offset in dither_offsets(bench, held[:-1]) if offset]
    bench.check(not dithered, f"standby: dither {dithered[:4]} in hold")
    register = await bench.read(Address.TRACK_WEIGHT)
    bench.check(register == kept_weight, f"standby: TRACK_WEIGHT reads {register}, the weight at the last "
                                         f"edge was {kept_weight}")
    bench.check(int(dut.fine.value) == int(bench.inner("core", "fine").value),
                f"standby: fine {int(dut.fine.value)} is not the filter's {int(bench.inner('core', 'fine').value)}")
    bench.note(f"standby: weight {kept_weight}, accumulator {frozen} held over {len(held)} edges in hold")

    # Wake and wait for the end of the wake gears
    woken = await wake(bench)
    first = next(number for number, edge in enumerate(bench.edges) if edge[0] >= woken) \
        if any(edge[0] >= woken for edge in bench.edges) else len(bench.edges)
    while not in_lock_edges(bench, first):
        await RisingEdge(dut.fb)
    resumed = in_lock_edges(bench, first)[0]
    await fb_edges(bench, 500)
    geared = list(range(first, resumed))
    bench.require(geared, "wake: no fb edge before tracking resumed")
    gears = sorted({bench.traces["gear"][number] for number in geared})
    bench.check(gears == [0, 1, 2], f"wake: gears {gears} before tracking resumed, 2 (4x), 1 (2x) and 0 expected")
    moved = [number for number in geared + [resumed] if bench.traces["accumulator"][number] != frozen]
    bench.check(not moved, f"wake: the accumulator moved at {len(moved)} edges before LOCK, first edge "
                           f"{moved[0] - first} after the wake" if moved else "")
    used = sorted({bench.traces["weight"][number] for number in geared})
    bench.check(used == [kept_weight], f"wake: weights {used} used in the wake gears, {kept_weight} kept")
    dithered = [offset for offset in dither_offsets(bench, geared[:-1]) if offset]
    bench.check(not dithered, f"wake: dither {dithered[:4]} in the wake gears")
    after = range(resumed, resumed + 500)
    updates = sum(1 for number in after if bench.traces["accumulator"][number + 1]
                  != bench.traces["accumulator"][number])
    offsets = sum(1 for offset in dither_offsets(bench, after) if offset)
    bench.check(updates > 250 and offsets > 450, f"wake: {updates} updates and {offsets} dithered cycles in "
                                                 "the 500 edges after tracking resumed")
    bench.note(f"wake: {len(geared)} edges in the wake gears, tracking resumed with the kept weight, "
               f"{updates} updates in the next 500 edges")
    await bench.ref_cycles(16)
    bench.check(await bench.state() == LOCK and int(dut.locked.value) == 1, "wake: not locked in LOCK")
    check_tracking(bench)


# Freeze outside LOCK, and when tracking is off
@case(limit_us=80)
async def gain_track_frozen(dut, verdict):
    bench = Bench(dut, verdict, "tt", 400e6, jitter=TRACK_JITTER)
    first_lock = await tracking_start(bench)
    before = range(0, first_lock)
    bench.check(all(bench.traces["accumulator"][number] == 0 for number in range(first_lock + 1)),
                "cold start: the accumulator moved before LOCK")
    bench.check(all(bench.traces["weight"][number] == bench.traces["start_weight"][number] for number in before),
                "cold start: a weight other than normalisation's before LOCK")
    dithered = [offset for offset in dither_offsets(bench, before) if offset]
    bench.check(not dithered, f"cold start: dither {dithered[:4]} before LOCK")
    bench.note(f"cold start: no dither and the accumulator at 0 over {first_lock} edges")
    await fb_edges(bench, START_EDGES)
    check_measured_start(bench, first_lock, "cold start")

    # Switch tracking off by each field, without restarting the lock
    for word, what in ((track_word(0, FAST_DITHER, FAST_SHIFT, rate=FAST_RATE), "enable 0"),
                       (track_word(1, 0, FAST_SHIFT, rate=FAST_RATE), "dither 0")):
        mark = len(bench.edges)
        await bench.write(Address.TRACK, word)
        await fb_edges(bench, 300)
        off = [number for number in range(mark, len(bench.edges) - 1)
               if not (bench.traces["enable"][number] and bench.traces["dither"][number])]
        bench.require(off, f"{what}: the setting never reached the fb side")
        span = off
        moved = [number for number in span if bench.traces["accumulator"][number + 1]
                 != bench.traces["accumulator"][span[0]]]
        dithered = [offset for offset in dither_offsets(bench, span) if offset]
        bench.check(not moved and not dithered, f"{what}: {len(moved)} accumulator moves and "
                                                f"{len(dithered)} dithered cycles while off")
        check_lock_kept(bench, mark, what)
        bench.note(f"{what}: {len(span)} edges frozen without dither, lock kept")
        await bench.write(Address.TRACK, track_word(1, FAST_DITHER, FAST_SHIFT, rate=FAST_RATE))
        await fb_edges(bench, 300)

    # Lose lock: ACQUIRE keeps the tracked weight, frozen
    mark = len(bench.edges)
    bench.plant.frequency_error = 0.05
    for _ in range(256):
        if int(dut.locked.value) == 0:
            break
        await RisingEdge(bench.ref)
    bench.require(int(dut.locked.value) == 0, "lock not lost with a 5% frequency step")
    await bench.ref_cycles(64)
    bench.plant.frequency_error = 0.0
    relocked = await bench.wait_locked(int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.require(relocked is not None, "no relock after the frequency step")
    await fb_edges(bench, 200)
    out = [number for number in range(mark, len(bench.edges) - 1) if not bench.traces["in_lock"][number]]
    bench.require(out, "the fb side never left LOCK after the frequency step")
    span = range(out[0] + 1, out[-1] + 1)
    frozen = bench.traces["accumulator"][span[0]]
    moved = [number for number in span if bench.traces["accumulator"][number] != frozen]
    dithered = [offset for offset in dither_offsets(bench, span[:-1]) if offset]
    bench.check(not moved and not dithered, f"acquisition: {len(moved)} accumulator moves and "
                                            f"{len(dithered)} dithered cycles out of LOCK")
    kept = bench.traces["accumulator"][out[-1] + 2]
    bench.check(kept == frozen, f"acquisition: the accumulator was {kept} after the relock, "
                                    f"{frozen} held")
    bench.check(NORMALISE not in [state for time, state, _ in bench.states if time >= bench.edges[mark][0]],
                "acquisition: normalisation ran again")
    bench.note(f"acquisition: {len(span)} edges frozen without dither, kept through the relock")

    # Recalibrate: the next LOCK loads the new normalisation's weight
    mark = len(bench.edges)
    await bench.write(Address.CTRL, 2)
    state = await bench.wait_state(NORMALISE, int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.require(state == NORMALISE, "recalibration never reached NORMALISE")
    state = await bench.wait_state(LOCK, int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.require(state == LOCK, "recalibration never reached LOCK")
    await fb_edges(bench, START_EDGES)
    left = [number for number in range(mark, len(bench.edges) - 1) if not bench.traces["in_lock"][number]]
    again = in_lock_edges(bench, left[0]) if left else []
    bench.require(again, "no return to LOCK after the recalibration")
    gap = range(left[0], again[0])
    check_measured_start(bench, again[0], "recalibration")
    opened = [number for number in gap if bench.traces["load"][number] or bench.traces["normalise"][number]]
    bench.require(opened, "recalibration: the fb side never opened the loop")
    wrong = [number for number in gap if number > opened[0]
             and bench.traces["weight"][number] != bench.traces["start_weight"][number]]
    bench.check(not wrong, f"recalibration: {len(wrong)} edges after the loop opened used a weight other "
                           "than the one sent with the gains")
    dithered = [offset for offset in dither_offsets(bench, gap[:-1]) if offset]
    bench.check(not dithered, f"recalibration: dither {dithered[:4]} out of LOCK")
    check_tracking(bench)


# Clamp the weight to TRACK_RANGE
@case()
async def gain_track_range(dut, verdict):
    bench = Bench(dut, verdict, "tt", 400e6, jitter=TRACK_JITTER)
    await tracking_start(bench)
    await fb_edges(bench, 1000)
    released = len(bench.edges)
    for low, high in ((20, 20), (100, 110), (30, 90)):
        written = len(bench.edges)
        entered = await pin_weight(bench, low, high)
        span = await fb_edges(bench, 600)
        used = [bench.traces["weight"][number] for number in span]
        accumulators = [bench.traces["accumulator"][number] for number in span]
        bench.check(low <= min(used) and max(used) <= high,
                    f"range {low} to {high}: weights {min(used)} to {max(used)}")
        bench.check(all(low << FAST_SHIFT <= value < (high + 1) << FAST_SHIFT for value in accumulators),
                    f"range {low} to {high}: accumulator {min(accumulators)} to {max(accumulators)}")
        register = await bench.read(Address.TRACK_WEIGHT)
        bench.check(low <= register <= high, f"range {low} to {high}: TRACK_WEIGHT reads {register}")
        bench.note(f"range {low} to {high}: in range {entered - written} edges after the write began, "
                   f"weights {min(used)} to {max(used)}, TRACK_WEIGHT {register}")
    await bench.write(Address.TRACK_RANGE, range_word())
    await fb_edges(bench, 200)
    check_lock_kept(bench, released, "range writes")
    check_tracking(bench)


# Sequencer handshakes
# A KICK below 64 times the default kp keeps the weight divider busy for 7 cycles after
# each change, and 1700 and 1701 give the same weight for every kp in use.
SWEEP_KICK = 1700
SWEEP_WINDOW = (-8, 2)
ACK_WINDOW = (-3, 2)
SNAPSHOT_WINDOW = (-4, 2)
SWEEP_ITERATIONS = 24
MODE_OPEN, MODE_ACQUIRE, MODE_NORMALISE, MODE_LOCK, MODE_HOLD, MODE_WAKE = range(6)
WALK = 0
LOCK_LEAD = 12
WAKE_LEAD = 10

SEQUENCE_SIGNALS = {
    "state": ("control", "state"),
    "step": ("control", "step"),
    "delay": ("control", "delay"),
    "search_done": ("control", "search_done"),
    "toggle": ("control", "command_toggle"),
    "ack": ("control", "command_ack"),
    "mode": ("control", "command_mode"),
    "defaults": ("control", "command_defaults"),
    "config": ("control", "command_config"),
    "fb_locked": ("control", "fb_locked"),
    "calibrated": ("control", "fb_calibrated"),
    "wake_done": ("control", "fb_wake_done"),
    "captured": ("control", "captured"),
    "ready": ("control", "settings_ready"),
    "timeouts": ("control", "timeouts"),
    "timed_out": ("control", "timed_out"),
    "kick": ("registers", "kick"),
    "locked": ("locked",),
    "en": ("en",),
    "search_busy": ("search", "busy"),
    "search_bit": ("search", "bit_index"),
    "search_counting": ("search", "counting"),
    "search_timer": ("search", "timer"),
    "quiet": ("core", "detector", "quiet_cycles"),
    "fb_mode": ("fb_control", "mode"),
    "lock_count": ("fb_control", "lock_count"),
    "walk_phase": ("normalisation", "phase"),
    "wake_cycles": ("fb_control", "wake_cycles"),
    "wake_total": ("fb_control", "wake_total"),
    "wake_armed": ("fb_control", "wake_armed"),
    "gear": ("gear",),
}


def config_fields(config):
    """The fields of a command's settings."""
    return {"beta": config & 0xFFFF, "alpha": config >> 16 & 0xFFFF, "wake2": config >> 32 & 0xFF,
            "wake4": config >> 40 & 0xFF, "norm_samples": config >> 48 & 0xFF, "lock_count": config >> 56 & 0xFF,
            "kick": config >> 64 & 0xFFFF, "weight": config >> 80 & 0x7F, "ki": config >> 87 & 0xFF,
            "kp": config >> 95 & 0xFF}


def other_kick(entry):
    return SWEEP_KICK + 1 if entry["kick"] == SWEEP_KICK else SWEEP_KICK


def rose(entries, n, name):
    return n > 0 and entries[n][name] == 1 and entries[n - 1][name] == 0


def toggled(entries, n, mode, before=None):
    """A command of the given mode was sent at edge n, from the state `before` if given."""
    return n > 0 and entries[n]["toggle"] != entries[n - 1]["toggle"] and entries[n]["mode"] == mode \
        and (before is None or entries[n - 1]["state"] == before)


def acknowledged(entries, n):
    return n > 0 and entries[n]["ack"] == entries[n]["toggle"] and entries[n - 1]["ack"] != entries[n - 1]["toggle"]


class Handshake:
    """A handshake of the sequence, the cycle that anchors its prediction, and the writes around it.

    anchor(entries, n) is true at the cycle that predicts the event, `delay` cycles ahead.
    event(entries, n, anchored) is true at the cycle after which the sequencer's input
    shows the event. Offsets are the write's landing edge minus the event's cycle.
    """

    def __init__(self, name, window, delay, anchor, event, exact=None):
        self.name = name
        self.window = window
        self.guess = delay
        self.anchor = anchor
        self.event = event
        self.exact = exact
        self.achieved = set()
        self.delays = []
        self.events = 0
        self.begin()

    def begin(self):
        self.anchored = None
        self.planned = None
        self.seen = None

    def missing(self):
        return [offset for offset in range(self.window[0], self.window[1] + 1) if offset not in self.achieved]

    def delay(self):
        return int(np.median(self.delays)) if self.delays else self.guess

    def watch(self, schedule, n, entries):
        if self.seen is not None:
            return
        predicted = None
        if self.exact is not None:
            predicted = self.exact(entries, n)
        elif self.anchor(entries, n):
            self.anchored = n
            predicted = n + self.delay()
        if predicted is not None and self.planned is None:
            missing = self.missing()
            offsets = missing if missing else [0]
            for offset in offsets:
                if schedule.plan(predicted + offset, Address.KICK, other_kick):
                    self.planned = predicted + offset
                    break
        if self.event(entries, n, self.anchored):
            self.seen = n
            self.events += 1
            if self.anchored is not None:
                self.delays.append(n - self.anchored)

    def collect(self, schedule):
        """Every KICK write that landed around this iteration's event."""
        if self.seen is None:
            return []
        offsets = [cycle - self.seen for cycle, (address, _) in schedule.landed.items()
                   if address == Address.KICK and self.window[0] <= cycle - self.seen <= self.window[1]]
        self.achieved.update(offsets)
        return offsets


def search_end_prediction(entries, n):
    """Cycle of band search's done pulse, from its last count window."""
    entry = entries[n]
    if entry["search_busy"] and entry["search_counting"] and entry["search_bit"] == 0:
        return n + 127 - entry["search_timer"] + 1
    return None


def handshakes():
    return [
        Handshake("recalibration acknowledge", ACK_WINDOW, 5,
                  lambda e, n: toggled(e, n, MODE_OPEN),
                  lambda e, n, a: a is not None and n > a and acknowledged(e, n)),
        Handshake("search end", SWEEP_WINDOW, 0, None,
                  lambda e, n, a: e[n]["search_done"] == 1 and e[n]["state"] == SEARCH,
                  exact=search_end_prediction),
        Handshake("closing acknowledge", ACK_WINDOW, 5,
                  lambda e, n: toggled(e, n, MODE_ACQUIRE, SEARCH),
                  lambda e, n, a: a is not None and n > a and acknowledged(e, n)),
        Handshake("lock in acquisition", SWEEP_WINDOW, LOCK_LEAD + 2,
                  lambda e, n: e[n]["state"] == ACQUIRE and e[n]["fb_mode"] == MODE_ACQUIRE
                  and e[n]["quiet"] == e[n]["lock_count"] - LOCK_LEAD and e[n - 1]["quiet"] != e[n]["quiet"],
                  lambda e, n, a: e[n]["state"] == ACQUIRE and rose(e, n, "fb_locked")),
        Handshake("normalisation acknowledge", ACK_WINDOW, 5,
                  lambda e, n: toggled(e, n, MODE_NORMALISE),
                  lambda e, n, a: a is not None and n > a and acknowledged(e, n)),
        Handshake("calibration done", SWEEP_WINDOW, 18,
                  lambda e, n: e[n]["state"] == NORMALISE and e[n]["walk_phase"] != WALK
                  and e[n - 1]["walk_phase"] == WALK,
                  lambda e, n, a: e[n]["state"] == NORMALISE and rose(e, n, "calibrated")),
        Handshake("lock acknowledge", ACK_WINDOW, 5,
                  lambda e, n: toggled(e, n, MODE_LOCK, NORMALISE),
                  lambda e, n, a: a is not None and n > a and acknowledged(e, n)),
        Handshake("hold acknowledge", ACK_WINDOW, 5,
                  lambda e, n: toggled(e, n, MODE_HOLD),
                  lambda e, n, a: a is not None and n > a and acknowledged(e, n)),
        Handshake("standby snapshot", SNAPSHOT_WINDOW, 6,
                  lambda e, n: e[n]["state"] == STANDBY and e[n]["step"] == 1 and e[n]["captured"] == 1
                  and e[n]["delay"] == 0,
                  lambda e, n, a: e[n]["state"] == STANDBY and e[n]["step"] == 1 and e[n]["captured"] == 1
                  and e[n]["delay"] == 1),
        Handshake("wake done", SWEEP_WINDOW, WAKE_LEAD + 2,
                  lambda e, n: e[n]["state"] == WAKE and e[n]["wake_armed"] == 1
                  and e[n]["wake_cycles"] == e[n]["wake_total"] - WAKE_LEAD
                  and e[n - 1]["wake_cycles"] != e[n]["wake_cycles"],
                  lambda e, n, a: e[n]["state"] == WAKE and rose(e, n, "wake_done")),
    ]


def state_runs(entries, start, stop):
    """The states entered from cycle start to stop, each run once."""
    runs = []
    for entry in entries[start:stop]:
        if not runs or runs[-1] != entry["state"]:
            runs.append(entry["state"])
    return runs


def check_commands(bench, log, start, stop):
    """Every command carries the weight of the kp and KICK beside it, and the KICK in force.

    Returns the number of commands checked.
    """
    entries = log.entries
    checked = 0
    for n in log.changes("config", start, stop) + log.changes("toggle", start, stop):
        fields = config_fields(entries[n]["config"])
        sent = entries[n]["toggle"] != entries[n - 1]["toggle"]
        if entries[n]["defaults"]:
            weight = int(logic.unit_weight(fields["kick"], fields["kp"]))
            bench.check(fields["weight"] == weight,
                        f"command at cycle {n} carries weight {fields['weight']} with kp {fields['kp']} and "
                        f"KICK {fields['kick']}, not {weight}")
        if sent:
            bench.check(fields["kick"] == entries[n - 1]["kick"],
                        f"command at cycle {n} carries KICK {fields['kick']}, the register held "
                        f"{entries[n - 1]['kick']}")
        checked += 1
    return checked


async def wait_until(bench, log, condition, limit, what):
    """Wait for a condition on the newest log entry, for at most `limit` ref cycles."""
    for _ in range(limit):
        if log.entries and condition(log.entries[-1]):
            return log.cycle
        await RisingEdge(bench.ref)
    states = [STATE_NAMES[state] for state in state_runs(log.entries, max(0, log.cycle - limit), None)]
    bench.require(False, f"{what} not within {limit} cycles (states {states})")


async def sequence_start(bench, kick=None):
    """Reset, set the targets, and hand the register port to a schedule with a cycle log."""
    await bench.power_on()
    await program_targets(bench)
    if kick is not None:
        await bench.write(Address.KICK, kick)
    log = CycleLog(bench, SEQUENCE_SIGNALS)
    schedule = PortSchedule(bench, log)
    await RisingEdge(bench.ref)
    return log, schedule


# Write KICK in each cycle around every handshake
@case(limit_us=200)
async def kick_write_handshakes(dut, verdict):
    bench = Bench(dut, verdict, "tt", 400e6, cycles=120_000)
    log, schedule = await sequence_start(bench, SWEEP_KICK)
    shakes = handshakes()
    log.watchers.append(lambda n, entry: [shake.watch(schedule, n, log.entries) for shake in shakes])
    cold = int(COLD_LOCK_US * 1e-6 * bench.f_ref)
    checked = 0
    sequences = 0
    for iteration in range(SWEEP_ITERATIONS):
        if iteration and not any(shake.missing() for shake in shakes):
            break
        sequences += 1
        for shake in shakes:
            shake.begin()
        start = max(log.cycle, 0)

        # Recalibrate, lock, stand by, wake and lock again
        if iteration:
            await schedule.write(Address.CTRL, 2)
        await wait_until(bench, log, lambda e: e["state"] == NORMALISE, cold, f"iteration {iteration}: NORMALISE")
        await wait_until(bench, log, lambda e: e["state"] == LOCK and e["locked"] == 1, cold,
                         f"iteration {iteration}: lock")
        await bench.ref_cycles(16)
        await schedule.write(Address.CTRL, 1)
        await wait_until(bench, log, lambda e: e["state"] == STANDBY and e["step"] == 3, 256,
                         f"iteration {iteration}: standby")
        await bench.ref_cycles(8)
        await schedule.write(Address.CTRL, 0)
        await wait_until(bench, log, lambda e: e["state"] == LOCK and e["locked"] == 1, 1024,
                         f"iteration {iteration}: lock after the wake")
        await bench.ref_cycles(16)

        # Check the iteration
        stop = log.cycle
        runs = [state for state in state_runs(log.entries, start, stop) if state != RESET]
        wanted = [SEARCH, ACQUIRE, NORMALISE, LOCK, STANDBY, WAKE, LOCK]
        bench.check(runs[-len(wanted):] == wanted and RESET not in state_runs(log.entries, start + 1, stop)[1:],
                    f"iteration {iteration}: states {[STATE_NAMES[state] for state in runs]}")
        bench.check(log.entries[-1]["timeouts"] == 0, f"iteration {iteration}: "
                                                      f"{log.entries[-1]['timeouts']} timeouts")
        checked += check_commands(bench, log, start + 1, stop)
        unseen = [shake.name for shake in shakes
                  if shake.seen is None and (iteration or shake.name != "recalibration acknowledge")]
        bench.check(not unseen, f"iteration {iteration}: no {', '.join(unseen)}")
        for shake in shakes:
            shake.collect(schedule)

    # Report the offsets covered
    writes = sum(1 for shake in shakes for _ in shake.achieved)
    for shake in shakes:
        missing = shake.missing()
        bench.check(not missing, f"{shake.name}: no write landed at offsets {missing}")
        bench.note(f"{shake.name}: KICK writes landed at {min(shake.achieved) if shake.achieved else 'none'} to "
                   f"{max(shake.achieved) if shake.achieved else 'none'} cycles from the event"
                   f"{', missing ' + str(missing) if missing else ''} over {shake.events} events"
                   + (f", anchor {shake.delay()} cycles ahead" if shake.exact is None else ""))
    bench.note(f"{sequences} sequences, {writes} offsets covered, {checked} commands checked, no timeout")


# Time out a wait on the loop
# Codes of +5 and -5 half steps in turn are never quiet, never saturated and never slip.
NOISY_CODES = (0x03FF, 0x001F)
SHORT_TIMEOUT = 64


async def timed_out_wait(bench, log, state, units, count):
    """Wait in `state` until the sequencer's timeout count reaches `count`; check the restart.

    Returns the cycles from entering the state to the timeout.
    """
    entered = await wait_until(bench, log, lambda e: e["state"] == state, int(COLD_LOCK_US * 1e-6 * bench.f_ref),
                               f"{STATE_NAMES[state]} before timeout {count}")
    await wait_until(bench, log, lambda e: e["timeouts"] == count, units * 16 + 64, f"timeout {count}")
    expired = log.changes("timeouts", entered)[0]
    waited = expired - entered
    bench.check(units * 16 <= waited <= units * 16 + 3,
                f"timeout {count}: {waited} cycles in {STATE_NAMES[state]}, TIMEOUT is {units} units of 16")
    after = log.entries[expired]
    bench.check(after["state"] == RESET and after["en"] == 0 and after["timed_out"] == 1,
                f"timeout {count}: state {STATE_NAMES[after['state']]}, en {after['en']}, flag {after['timed_out']} "
                "at the timeout")
    status = await bench.read(Address.STATUS)
    record = await bench.read(Address.TIMEOUTS)
    bench.check(status >> 3 & 1 == 1, f"timeout {count}: STATUS {status:#06x} without the timeout flag")
    bench.check(record == state << 8 | count, f"timeout {count}: TIMEOUTS reads {record:#06x}, "
                                              f"{state << 8 | count:#06x} expected")
    mark = bench.now_fs()
    await wait_until(bench, log, lambda e: e["state"] == SEARCH, 64, f"search after timeout {count}")
    stops = bench.events_of("div_rst", since=mark - 64 * bench.period_fs)
    bench.check([value for _, _, value in stops][-2:] == [1, 0],
                f"timeout {count}: div_rst changes {stops[-2:]} around the restart")
    return waited


@case(limit_us=100)
async def acquisition_timeout(dut, verdict):
    bench = Bench(dut, verdict, "tt", 400e6)
    await bench.power_on()
    await program_targets(bench)
    bench.plant.code_cycle = NOISY_CODES
    log = CycleLog(bench, SEQUENCE_SIGNALS)

    # A plant that never gives quiet cycles, at the reset TIMEOUT and then a shorter one
    waited = await timed_out_wait(bench, log, ACQUIRE, TIMEOUT_UNITS, 1)
    bench.note(f"never quiet: timeout after {waited} cycles in acquisition at TIMEOUT {TIMEOUT_UNITS}, "
               "sequence restarted")
    await bench.write(Address.TIMEOUT, SHORT_TIMEOUT)
    waited = await timed_out_wait(bench, log, ACQUIRE, SHORT_TIMEOUT, 2)
    bench.note(f"never quiet: timeout after {waited} cycles in acquisition at TIMEOUT {SHORT_TIMEOUT}, "
               "sequence restarted")

    # Give quiet cycles again: the flag clears in LOCK and the count stays
    bench.plant.code_cycle = None
    locked = await bench.wait_locked(int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.require(locked is not None, "no lock once the plant gave quiet cycles again")
    status = await bench.read(Address.STATUS)
    bench.check(status & 0b1111 == 0b0101, f"STATUS {status:#06x} in lock after the timeouts")
    bench.note(f"quiet again: locked {(locked - bench.release_fs) * 1e-9:.2f} us after reset release, flag cleared")

    # Stop the ring in standby: the wake's schedule, then the closing acknowledge, time out
    await hold_lock(bench, 32)
    await standby(bench)
    bench.plant.dead = True
    await bench.write(Address.CTRL, 0)
    await timed_out_wait(bench, log, WAKE, SHORT_TIMEOUT, 3)
    await timed_out_wait(bench, log, ACQUIRE, SHORT_TIMEOUT, 4)
    pending = [entry["toggle"] != entry["ack"] for entry in log.entries[-8:]]
    bench.check(all(pending), "dead ring: the closing command was acknowledged")
    # Run the ring again, at the reset TIMEOUT, which an acquisition never reaches
    await bench.write(Address.TIMEOUT, TIMEOUT_UNITS)
    bench.plant.dead = False
    revived = bench.now_fs()
    locked = await bench.wait_locked(int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.require(locked is not None, "no lock once the ring ran again")
    record = await bench.read(Address.TIMEOUTS)
    bench.check(record == ACQUIRE << 8 | 4, f"TIMEOUTS reads {record:#06x} after the dead ring")
    bench.note(f"dead ring: timeouts in wake and in acquisition, locked {(locked - revived) * 1e-9:.2f} us "
               "after it ran again")
    await hold_lock(bench, 32)


# Write registers in LOCK after a wake
LONGEST_WAKE = 0xFFFF


def gear_counts(bench, numbers):
    """fb edges at each gear (0 normal, 1 2x, 2 4x) among the given edge numbers."""
    counts = {}
    for number in numbers:
        gear = bench.traces["gear"].get(number)
        counts[gear] = counts.get(gear, 0) + 1
    return counts


@case()
async def write_after_wake(dut, verdict):
    bench = Bench(dut, verdict, "tt", 400e6)
    await bench.power_on()
    bench.follow("gear", "gear")
    bench.follow("mode", "fb_control", "mode")
    bench.follow("wake4", "fb_control", "wake4_length")
    await program_targets(bench)
    bench.start_monitor()
    locked = await bench.wait_locked(int(COLD_LOCK_US * 1e-6 * bench.f_ref))
    bench.require(locked is not None, "no lock before standby")
    await hold_lock(bench, 64)

    # Wake, and write every configuration register in LOCK
    for round_number in (1, 2):
        await standby(bench)
        await wake(bench)
        first = len(bench.edges)
        state = await bench.wait_state(LOCK, int(2e-6 * bench.f_ref))
        bench.require(state == LOCK, f"wake {round_number}: no LOCK after the wake")
        await bench.ref_cycles(32)
        woke = gear_counts(bench, range(first, len(bench.edges)))
        lengths = DEFAULTS.wake4_len, DEFAULTS.wake2_len
        if round_number == 2:
            lengths = LONGEST_WAKE & 0xFF, LONGEST_WAKE >> 8
        bench.check(woke.get(2, 0) == lengths[0] and woke.get(1, 0) == lengths[1],
                    f"wake {round_number}: {woke.get(2, 0)} edges at 4x and {woke.get(1, 0)} at 2x, the "
                    f"schedule is {lengths[0]} and {lengths[1]}")
        bench.require(int(dut.locked.value) == 1, f"wake {round_number}: not locked in LOCK")
        mark = len(bench.edges)
        since = bench.now_fs()
        for address, value in ((Address.WAKE, LONGEST_WAKE), (Address.ALPHA, await bench.read(Address.ALPHA)),
                               (Address.KICK, DEFAULTS.kick - 1), (Address.KICK, DEFAULTS.kick)):
            await bench.write(address, value)
            await bench.ref_cycles(16)
        await bench.ref_cycles(600)
        after = range(mark, len(bench.edges))
        taken = [number for number in after if bench.traces["wake4"].get(number) == LONGEST_WAKE & 0xFF]
        bench.require(taken, f"wake {round_number}: the written WAKE never reached the fb side")
        modes = {bench.traces["mode"].get(number) for number in after}
        geared = gear_counts(bench, after)
        bench.check(set(geared) == {0}, f"wake {round_number}: gears {geared} over the {len(after)} edges after "
                                        "the writes in LOCK, only normal expected")
        dropped = bench.events_of("locked", since=since, value=0)
        bench.check(not dropped, f"wake {round_number}: locked fell after the writes in LOCK")
        bench.check(await bench.state() == LOCK, f"wake {round_number}: left LOCK after the writes")
        bench.note(f"wake {round_number}: {woke.get(2, 0)} edges at 4x and {woke.get(1, 0)} at 2x, then writes in "
                   f"LOCK with the fb side in mode {sorted(modes)}: gears {geared}, lock kept")


# Hold LOCK and standby past the timeout, then relock within the relock row
@case(limit_us=80)
async def standby_past_timeout(dut, verdict):
    corner = extreme_sets(400e6)[1]
    bench = Bench(dut, verdict, corner, 400e6)
    lock_us = await cold_start(bench)
    bench.require(lock_us is not None, "no lock before standby")
    hold = int(TIMEOUT_UNITS * 16 * 1.25)

    # Stay in LOCK past the timeout
    mark = bench.now_fs()
    await hold_lock(bench, hold)
    bench.check(bench.state_history()[-1] == LOCK, "LOCK left while held")

    # Stand by past the timeout with a frequency error and the worst restart error
    band = int(dut.band.value)
    await standby(bench)
    saved_fine = bench.edges[-1][3]
    restart = max(bench.corner.restart(bench.f_ref), key=abs)
    bench.plant.frequency_error = 0.003
    bench.plant.restart_error = -abs(restart)
    await bench.ref_cycles(hold)
    status = await bench.read(Address.STATUS)
    bench.check(status >> 4 & 0xF == 0x8 | STANDBY, f"STATUS {status:#06x} after {hold} cycles of standby")

    # Wake and relock
    woken = await wake(bench)
    while not bench.edges or bench.edges[-1][0] < woken:
        await RisingEdge(dut.fb)
    await Timer(2, unit="ns")
    first = next(number for number, edge in enumerate(bench.edges) if edge[0] >= woken)
    bench.check(bench.edges[first][3] == saved_fine and int(dut.band.value) == band,
                f"wake: fine {bench.edges[first][3]} and band {int(dut.band.value)}, {saved_fine} and {band} kept")
    relock_us = await measure_relock(bench, woken)
    states = [state for time, state, _ in bench.states if time >= mark]
    bench.check(states == [LOCK, STANDBY, WAKE, LOCK][-len(states):] and SEARCH not in states,
                f"states {[STATE_NAMES[state] for state in states]} from the hold on")
    record = await bench.read(Address.TIMEOUTS)
    status = await bench.read(Address.STATUS)
    bench.check(record == 0 and status >> 3 & 1 == 0, f"TIMEOUTS {record:#06x}, STATUS {status:#06x} after the holds")
    bench.note(f"{corner} at 400 MHz: {hold} cycles in LOCK and {hold} in standby against a timeout of "
               f"{TIMEOUT_UNITS * 16}, no timeout, relock {relock_us:.3f} us with +0.3% and "
               f"{-abs(restart) * 1e12:.0f} ps at the wake")
