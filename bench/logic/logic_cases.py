"""Logic bench cases"""

import numpy as np
from cocotb.triggers import RisingEdge, Timer

from harness import CASES  # noqa: F401
from harness import ACQUIRE, LOCK, NORMALISE, RESET, SEARCH, STANDBY, STATE_NAMES, WAKE, Address, Bench, case
from model import logic, params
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
    model's filter arithmetic from the integrator before its edge.
    """
    gains = await bench.read(Address.GAINS_NOW)
    kp, ki = gains & 0xFF, gains >> 8
    weight = int(logic.unit_weight(await bench.read(Address.KICK), kp))
    bench.inject_next(LATE_CODE)
    injected = bench.injected_at
    while len(bench.edges) < injected + 4:
        await RisingEdge(bench.dut.fb)
    await Timer(2, unit="ns")
    for edge in (injected, injected + 1, injected + 2):
        bench.require(edge in bench.totals and edge in bench.integrators,
                      f"latency: edge {edge} not probed")
    totals = [bench.totals[edge] for edge in range(injected, injected + 3)]
    bench.check(totals[1] == 15 and totals[0] != 15,
                f"latency: totals {totals} at the edges after the injected code, "
                "+15 expected at the next edge only")
    for edge in (injected, injected + 1, injected + 2):
        low, high = filter_bounds(bench.integrators[edge], bench.totals[edge], kp, ki, weight,
                                  bench.residues.get(edge))
        bench.check(low <= bench.edges[edge][3] <= high,
                    f"latency: fine {bench.edges[edge][3]} at edge {edge - injected} after the injection, "
                    f"the model's filter gives {low} to {high}")
    bench.note(f"latency: fine {[bench.edges[edge][3] for edge in range(injected - 1, injected + 3)]} "
               "at the edges around the injected code")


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

    # Measure the relock
    await bench.ref_cycles(int(2e-6 * bench.f_ref))
    errors = bench.errors_since(woken)
    late = [time for time, error in errors if abs(error) >= RELOCK_PS * 1e-12]
    relock_us = ((late[-1] - woken) * 1e-9) if late else 0.0
    worst = max(abs(error) for time, error in errors if time >= woken + 1e9) * 1e12
    bench.note(f"relock {relock_us:.3f} us, at most {worst:.1f} ps from 1 us after wake")
    bench.check(relock_us <= RELOCK_US, f"relock took {relock_us:.3f} us to stay under {RELOCK_PS} ps")
    bench.check(int(dut.locked.value) == 1, "not locked 2 us after wake")
    bench.check(WAKE in bench.state_history()[-3:] and bench.state_history()[-1] == LOCK,
                f"states after wake {[STATE_NAMES[state] for state in bench.state_history()[-4:]]}")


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


RW_MASKS = {Address.CTRL: 0x0001, Address.ALPHA: 0xFFFF, Address.BETA: 0xFFFF, Address.GAINS: 0xFFFF,
            Address.LOCK: 0xFFFF, Address.WAKE: 0xFFFF, Address.KICK: 0xFFFF}
RO_REGISTERS = (Address.STATUS, Address.GAINS_NOW, Address.BAND, Address.FINE, Address.INTEGRATOR,
                Address.SLOPE_SUM, Address.SLOPE_PAIRS, Address.WEIGHT_NOW, 15)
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
    15: 0,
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
