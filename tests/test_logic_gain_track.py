"""In-lock gain tracking in Icarus, against known answers and the definition"""

import random
from dataclasses import astuple, dataclass, replace
from pathlib import Path

import pytest

from logic_bench import build, run
from model import Registers, analysis, logic
from model.loop import LOCK, Loop, Runs
from model.params import corner
from nenuphar.logic_sim import compile_bench

RTL = Path(__file__).resolve().parents[1] / "rtl"
SHIFT_MAX = 24
# 3703 - 16*1*192: alpha*D against one +3 sample of the first signs, which are all -1
STEP_AT_PLUS_THREE = 631


@dataclass
class Row:
    reset: int = 0
    rst: int = 0
    valid: int = 1
    in_lock: int = 1
    restart: int = 0
    error: int = 1
    saturated: int = 0
    kp: int = 1
    alpha: int = 3703
    start_weight: int = 40
    enable: int = 1
    dither: int = 1
    shift: int = 16
    low: int = 8
    high: int = 127
    filter_fine: int = 500
    measure: int = 0
    rate: int = 0

    def line(self):
        return " ".join(str(value) for value in astuple(self)) + "\n"


def lfsr_signs(count):
    """Dither signs from the seed: x^15 + x^14 + 1, new bit b14 ^ b13, +1 for a 1."""
    state, signs = 1, []
    for _ in range(count):
        bit = (state >> 14 ^ state >> 13) & 1
        state = (state << 1 | bit) & 0x7FFF
        signs.append(1 if bit else -1)
    return signs


class Reference:
    """The model's tracking (the tracking lines of model.loop.Loop.step), one fb edge a row.

    Gives (weight before, fine after, accumulator after). in_lock stands for the model's LOCK and
    restart for a normalisation in progress, whose end is the first edge in lock after it. A
    restart returns to the start weight at once, as after a cold start, where the model's flag
    is clear. A sample updates only inside +-13 half steps, as in the model.
    """

    def __init__(self):
        self.updates = self.clamps = self.loads = 0
        self.reset()

    def reset(self):
        self.accumulator, self.lfsr, self.fresh, self.tracked = 0, logic.LFSR_SEED, True, False
        self.applied = [0, 0]
        self.settle = self.samples = self.hits = 0
        self.measured = []

    def step(self, row):
        if row.reset:
            self.reset()
        # the start measurement begins again out of lock, on a restart and once it is over
        if not (self.fresh and row.measure and row.in_lock and not row.restart):
            self.settle = self.samples = self.hits = 0
        if row.reset or row.rst:
            self.applied = [0, 0]
            return None
        shift = min(row.shift, SHIFT_MAX)

        # the end of a normalisation, then the load at the first LOCK edge or the start measurement
        measuring = self.fresh and bool(row.measure)
        loading = self.fresh and not measuring and row.in_lock and not row.restart
        if loading:
            self.tracked = False
            self.accumulator = row.start_weight << shift
            self.loads += 1
        self.fresh = bool(row.restart) or (self.fresh and not loading)
        if row.restart:
            self.tracked = False
        running = bool(row.valid and row.in_lock and row.enable and row.dither > 0)
        if self.tracked:
            weight = min(int(logic.track_weight(self.accumulator, shift)), logic.WEIGHT_MAX)
        else:
            weight = row.start_weight

        # update on the decode that holds the dither of two edges ago
        sign = 0
        usable = row.valid and not row.saturated and abs(row.error) < logic.FULL_SCALE
        if running:
            sample = int(logic.weighted(row.error, weight))
            earlier = self.applied[0]
            gate = bool(logic.dither_gate(self.lfsr, row.rate))
            if measuring:
                self.measure(usable, row.error, shift)
            elif earlier != 0 and usable:
                bottom, top = logic.track_bounds(shift, row.low, row.high)
                moved = self.accumulator + row.alpha * row.dither + 16 * row.kp * sample * earlier
                self.accumulator = int(logic.track_core(self.accumulator, row.alpha, row.dither, row.kp, sample,
                                                        earlier, bottom, top))
                self.updates += 1
                self.clamps += self.accumulator != moved
            self.tracked = self.tracked or not measuring
            self.lfsr, sign = (int(value) for value in logic.lfsr_step(self.lfsr))
            sign = sign if gate else 0
        self.applied = [self.applied[1], sign]
        fine = min(max(row.filter_fine + row.dither * sign, 0), logic.FINE_MAX)
        return weight, fine, self.accumulator

    def measure(self, usable, error, shift):
        if self.settle < logic.START_SETTLE:
            self.settle += 1
        elif usable:
            self.samples += 1
            self.hits += abs(error) >= 3
            if self.samples == logic.START_SAMPLES:
                self.accumulator = int(logic.measured_weight(self.hits)) << shift
                self.measured.append(self.hits)
                self.loads += 1
                self.fresh, self.tracked = False, True


def expected(rows):
    reference = Reference()
    return [reference.step(row) for row in rows]


def start(count, **fields):
    """Reset, then `count` rows in lock with the given fields."""
    return [Row(reset=1, rst=1, **fields)] + [Row(**fields) for _ in range(count)]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("gain_track")


@pytest.fixture(scope="module")
def tracker(folder):
    return simulator(folder, build(folder, "gain_track_tb.sv", "gain_track_tb"))


def parse(text, rows):
    """Outputs of each edge, None for a reset row; every row must have its edge, in order."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "edge":
            if int(words[1]) != len(out):
                raise AssertionError(f"edge out of order: {line}")
            out.append(tuple(map(int, words[2:])))
    if len(out) != len(rows):
        raise AssertionError(f"testbench printed {len(out)} of {len(rows)} edges")
    return [None if row.reset or row.rst else found for row, found in zip(rows, out)]


def simulator(folder, program):
    def simulate(name, rows):
        stimulus = folder / f"{name}.txt"
        stimulus.write_text("".join(row.line() for row in rows))
        return parse(run(program, folder, name, [f"+stimulus={stimulus}"]), rows)

    return simulate


def stand_in(folder, name, old, new):
    """A copy of the tracking with one deliberate change, compiled into the testbench."""
    source = (RTL / "gain_track.sv").read_text()
    if source.count(old) != 1:
        raise AssertionError(f"the stand-in {name} found {source.count(old)} places to change")
    copy = folder / f"{name}.sv"
    copy.write_text(f"// Deliberate test bug ({name}): a changed copy of the tracking, never the design\n"
                    + source.replace(old, new))
    program = compile_bench(folder, Path(__file__).resolve().parent / "cases" / "gain_track_tb.sv",
                            "gain_track_tb", [copy, RTL / "start_weight_table.sv", RTL / "ones_count.sv"], name=name)
    return simulator(folder, program)


def test_signs_start_with_thirteen_negatives():
    signs = lfsr_signs(20)
    assert signs[:13] == [-1] * 13 and signs[13:16] == [1, 1, -1]


def test_constant_error_known_accumulator(tracker):
    # Ten updates (edges 2 to 11) of +3 against the sign of edges 0 to 9, all -1
    out = tracker("constant", start(12, error=3))
    accumulator = out[-1][2]
    assert accumulator == (40 << 16) + 10 * STEP_AT_PLUS_THREE == 2627750
    # Swapped, each update would add 3703 + 3072
    assert accumulator != (40 << 16) + 10 * (3703 + 3072)
    assert [fine for _, fine, _ in out[1:]] == [499] * 12
    assert [weight for weight, _, _ in out[1:]] == [40] * 12


def responder(count, lag, kp=2):
    """Rows whose error answers each dither `lag` edges later: fine up, fb early, error -3."""
    signs = lfsr_signs(count)
    return [Row(reset=1, rst=1, kp=kp)] + [Row(kp=kp, error=-3 * signs[number - lag] if number >= lag else 3)
                                           for number in range(count)]


def test_response_two_edges_later_known_accumulator(tracker):
    # Every update of a perfect responder adds alpha*D - 16*kp*192, whatever the sign
    out = tracker("responder", responder(100, 2))
    assert out[-1][2] == (40 << 16) + 98 * (3703 - 16 * 2 * 192) == 2382222
    # A responder one or three edges late gives other sums, so the pairing is pinned
    for lag in (1, 3):
        assert expected(responder(100, lag))[-1][2] != 2382222
        assert tracker(f"responder{lag}", responder(100, lag)) == expected(responder(100, lag))


def test_swapped_correlation_sign_is_caught(folder):
    swapped = stand_in(folder, "swapped_sign", "= signs[1] ? $signed({26'd0, kp})", "= !signs[1] ? $signed({26'd0, kp})")
    out = swapped("swapped_constant", start(12, error=3))
    assert out[-1][2] == (40 << 16) + 10 * (3703 + 3072)
    assert out[-1][2] != 2627750


def test_swapped_dither_sign_is_caught(folder):
    swapped = stand_in(folder, "swapped_dither", "signs[0] ? $signed({1'b0, applied})",
                       "!signs[0] ? $signed({1'b0, applied})")
    out = swapped("swapped_dither", start(12, error=3))
    assert [fine for _, fine, _ in out[1:]] == [501] * 12


def test_pairing_one_edge_early_is_caught(folder):
    early = stand_in(folder, "early_pairing", "assign update = running && dithered[1] && usable && !measuring;",
                     "assign update = running && dithered[0] && usable && !measuring;")
    rows = responder(100, 2)
    assert early("early_responder", rows) != expected(rows)


def test_frozen_out_of_lock_and_when_off(tracker):
    rows = start(30, error=3)
    rows += [Row(error=3, in_lock=0) for _ in range(10)]
    rows += [Row(error=3, enable=0) for _ in range(10)]
    rows += [Row(error=3, dither=0) for _ in range(10)]
    rows += [Row(error=3, valid=0) for _ in range(3)]
    rows += [Row(error=3) for _ in range(30)]
    out = tracker("frozen", rows)
    assert out == expected(rows)
    held = [out[number][2] for number in range(31, 64)]
    assert held == [out[30][2]] * 33
    assert all(fine == 500 for _, fine, _ in out[31:64])
    # The signs go on from where they stopped
    offsets = [fine - 500 for _, fine, _ in out[1:31] + out[64:]]
    assert offsets == lfsr_signs(60)


def test_saturated_and_full_scale_samples_skip(tracker):
    rows = start(6, error=3) + [Row(error=15, saturated=1), Row(error=-15, saturated=1), Row(error=15),
                                Row(error=-15), Row(error=47, saturated=1)] + [Row(error=3)] * 2
    out = tracker("skip", rows)
    assert out == expected(rows)
    assert [out[number][2] for number in range(6, 12)] == [out[6][2]] * 6
    assert out[12][2] == out[6][2] + STEP_AT_PLUS_THREE



def test_fifteen_ones_code_skips(tracker):
    # 0x7FFF decodes to +15 and is not saturated in the model, which would update on it. The
    # definition keeps every sample of +-15 out, so the tracking skips it.
    error, saturated, *_ = logic.decode(0x7FFF, True, 0, True, False)
    assert (int(error), bool(saturated)) == (15, False)
    rows = start(6, error=3) + [Row(error=15, saturated=0)] * 2 + [Row(error=3)]
    out = tracker("fifteen_ones", rows)
    assert out == expected(rows)
    assert [accumulator for _, _, accumulator in out[6:]] == [(40 << 16) + 4 * 631] * 3 + [(40 << 16) + 5 * 631]

def test_range_clamps_known_values(tracker):
    rows = start(4, error=3) + [Row(error=3, low=20, high=20)] * 3 + [Row(error=3, low=100, high=110)] * 2
    out = tracker("clamp", rows)
    assert out == expected(rows)
    assert out[5][2] == (21 << 16) - 1 and out[5][0] == 40 and out[6][0] == 20
    assert out[8][2] == 100 << 16 and out[9][0] == 100


def test_restart_returns_to_the_start_weight(tracker):
    # Shift 8 lets four updates of +631 move the weight from 40 to 49
    rows = start(6, error=3, shift=8) + [Row(error=3, shift=8, restart=1, in_lock=0, start_weight=33)] * 3 \
        + [Row(error=3, shift=8, start_weight=33)] * 4
    out = tracker("restart", rows)
    assert out == expected(rows)
    assert out[6][2] == (40 << 8) + 4 * STEP_AT_PLUS_THREE == 12764
    # The open loop uses the weight sent with the gains, and A is held
    assert [weight for weight, _, _ in out[7:10]] == [33, 33, 33]
    assert [accumulator for _, _, accumulator in out[7:10]] == [12764] * 3
    # The first edge in lock ends the normalisation: the start weight, A loaded, no update
    assert out[10][0] == 33 and out[10][2] == 33 << 8 == 8448
    assert [accumulator for _, _, accumulator in out[11:]] == [8448, 8448 + 631, 8448 + 2 * 631]
    assert [weight for weight, _, _ in out[11:]] == [33, 33, 35]


@pytest.mark.parametrize("field", ["enable", "dither", "valid"])
def test_load_whatever_enable_and_dither(tracker, field):
    rows = start(6, error=3, shift=8) + [Row(error=3, shift=8, restart=1, in_lock=0, start_weight=33)] * 2 \
        + [Row(error=3, shift=8, start_weight=33, **{field: 0})] * 3 + [Row(error=3, shift=8, start_weight=33)] * 4
    out = tracker(f"load_{field}", rows)
    assert out == expected(rows)
    # Loaded at the first edge in lock although tracking is off, and the start weight kept until it runs
    assert [accumulator for _, _, accumulator in out[9:14]] == [33 << 8] * 5
    assert [weight for weight, _, _ in out[9:14]] == [33] * 5
    assert [fine for _, fine, _ in out[9:12]] == [500] * 3
    assert out[14][2] == (33 << 8) + STEP_AT_PLUS_THREE


def test_start_weight_until_tracking_first_runs(tracker):
    # Loaded at the first edge in lock, but switched to only once the tracking runs
    rows = start(3, error=3, enable=0, start_weight=50) + [Row(error=3, enable=0, start_weight=50, shift=12)] \
        + [Row(error=3, start_weight=50, shift=12)] * 2
    out = tracker("first_run", rows)
    assert out == expected(rows)
    assert out[1][2] == 50 << 16
    # A shift written after the load scales the held accumulator, here to 800 and so to 127
    assert [weight for weight, _, _ in out[1:]] == [50, 50, 50, 50, 50, 127]


def test_dither_clamps_at_the_code_ends(tracker):
    rows = start(3, filter_fine=0) + start(16, filter_fine=1023)[1:]
    out = tracker("ends", rows)
    assert out == expected(rows)
    assert [fine for _, fine, _ in out[1:4]] == [0, 0, 0]
    assert [fine for _, fine, _ in out[4:]] == [1023 if sign > 0 else 1022 for sign in lfsr_signs(19)[3:]]


def test_shift_31_acts_as_24(tracker):
    # 64 << 24 is loaded, and an update clamps A to the least weight, 127 << 24
    rows = start(4, error=3, shift=31, start_weight=64, low=127, high=127)
    out = tracker("wide", rows)
    assert out == expected(rows)
    assert out[1][2] == 64 << 24 == 1073741824 and out[2][2] == 64 << 24
    assert out[3][2] == 127 << 24 == 2130706432 and out[4][2] == 2130706432 + STEP_AT_PLUS_THREE
    assert [weight for weight, _, _ in out[1:]] == [64, 64, 64, 127]
    for shift in (24, 25):
        assert tracker(f"wide{shift}", start(4, error=3, shift=shift, start_weight=64, low=127, high=127)) == out
    # A shift of 23 is used as written
    assert tracker("wide23", start(1, shift=23, start_weight=64))[1][2] == 64 << 23


def test_shift_31_known_accumulator(tracker):
    rows = start(12, error=3, shift=31, start_weight=100)
    out = tracker("wide_constant", rows)
    assert out == expected(rows)
    assert out[-1][2] == (100 << 24) + 10 * STEP_AT_PLUS_THREE == 1677727910
    assert [weight for weight, _, _ in out[1:]] == [100] * 12


def test_freeze_and_restart_skip_two_decodes(tracker):
    # Out of lock at edges 7 to 9 and off at 13: a sign takes part only if it was applied
    rows = start(6, error=3) + [Row(error=3, in_lock=0)] * 3 + [Row(error=3)] * 3 + [Row(error=3, enable=0)] \
        + [Row(error=3)] * 4
    out = tracker("restart_after_freeze", rows)
    assert out == expected(rows)
    updates = [4, 4, 4, 4, 4, 4, 5, 5, 6, 6, 7, 8]
    assert [accumulator for _, _, accumulator in out[6:]] == [(40 << 16) + count * 631 for count in updates]
    assert [fine for _, fine, _ in out[1:]] == [499] * 6 + [500] * 3 + [499] * 3 + [500] + [499] * 4


def test_stale_sign_after_freeze_is_caught(folder):
    stale = stand_in(folder, "stale_sign", "dithered <= {dithered[0], applying};",
                     "dithered <= running ? {dithered[0], 1'b1} : dithered;")
    rows = start(6, error=3) + [Row(error=3, in_lock=0)] * 3 + [Row(error=3)] * 3
    out = stale("stale_restart", rows)
    assert out[10][2] == (40 << 16) + 5 * 631 and out != expected(rows)


def test_flag_survives_loss_of_lock_standby_and_wake(tracker):
    fields = dict(error=3, shift=8, start_weight=33)
    rows = start(10, error=3, shift=8) + [Row(in_lock=0, **fields)] * 3 + [Row(**fields)] * 3 \
        + [Row(rst=1, valid=0, in_lock=0, **fields), Row(valid=0, in_lock=0, **fields)] \
        + [Row(in_lock=0, **fields)] * 2 + [Row(**fields)] * 4
    out = tracker("kept", rows)
    assert out == expected(rows)
    # ACQUIRE and the relock use the tracked weight, with no load of the start weight
    assert out[10][2] == (40 << 8) + 8 * 631 == 15288
    assert [weight for weight, _, _ in out[11:17]] == [59] * 6
    assert out[16][2] == 15288 + 631
    # Standby keeps A, the weight and the LFSR: the wake resumes with the 14th sign, +1
    assert [weight for weight, _, _ in out[18:24]] == [62] * 6
    assert [accumulator for _, _, accumulator in out[18:23]] == [15919] * 5
    assert out[23][2] == 15919 + 3703 + 3072 == 22694
    offsets = [found[1] - 500 for found in out if found and found[1] != 500]
    assert offsets == lfsr_signs(17) and out[21][1] == 501


def test_late_return_to_the_start_weight_is_caught(folder):
    late = stand_in(folder, "late_return", "!tracked || load || restart ? start_weight", "!tracked || load ? start_weight")
    rows = start(6, error=3, shift=8) + [Row(error=3, shift=8, restart=1, in_lock=0, start_weight=33)] * 3 \
        + [Row(error=3, shift=8, start_weight=33)] * 2
    out = late("late_return", rows)
    assert [weight for weight, _, _ in out[7:10]] == [49, 33, 33] and out != expected(rows)


def test_shift_without_clamp_is_caught(folder):
    unclamped = stand_in(folder, "no_clamp", "SHIFT_MAX = 5'd24;", "SHIFT_MAX = 5'd31;")
    rows = start(4, error=3, shift=31, start_weight=64, low=127, high=127)
    assert unclamped("no_clamp", rows) != expected(rows)


def model_run(cycles, frozen):
    """A lock run of the loop model (tt, 400 MHz, 3.5 ps), with tracking off over `frozen`.

    Returns one row a step, as the fb side would present it, and the model's (weight, fine at the
    DAC, accumulator) after each step.
    """
    registers = replace(Registers().for_reference(400e6), track_shift=16, track_dither=3)
    found = corner("tt")
    kp, ki = (round(value) for value in analysis.ideal_gains(found, 400e6, registers))
    runs = Runs([found], 400e6, [registers], jitter=3.5e-12, seed=5)
    band, fine, integrator = analysis.locked_codes(found, 400e6)
    loop = Loop(runs, "lock", 1 / 400e6, 1, band, fine, integrator, kp, ki, cycles=cycles,
                record=("total", "code", "fine", "state", "weight"))
    start_weight = int(logic.unit_weight(registers.kick, kp))
    side = dict(late=True, cycles=0, known=False, through=False)
    rows, answers = [Row(reset=1, rst=1)], [None]
    for number in range(cycles):
        runs.track_enable[:] = 0 if number in frozen else 1
        valid = bool(loop.valid[0])
        loop.step()
        code = int(loop.trace["code"][-1][0])

        # decode again for the saturated flag, from the side kept at valid edges
        saturated = False
        if valid:
            _, _, late, count, _, flagged, known, through = logic.decode(code, side["late"], side["cycles"],
                                                                         side["known"], side["through"])
            side = dict(late=bool(late), cycles=int(count), known=bool(known), through=bool(through))
            saturated = bool(flagged)
        rows.append(Row(valid=int(valid), in_lock=int(loop.trace["state"][-1][0] == LOCK),
                        error=int(loop.trace["total"][-1][0]), saturated=int(saturated), kp=kp,
                        alpha=registers.alpha, start_weight=start_weight, enable=int(runs.track_enable[0]),
                        dither=3, shift=16, filter_fine=int(loop.fine[0]), measure=registers.track_measure,
                        rate=registers.track_rate))
        answers.append((int(loop.trace["weight"][-1][0]), int(loop.trace["fine"][-1][0]),
                        int(loop.accumulator[0])))
    return rows, answers, loop


def test_model_run_replayed_edge_by_edge(tracker):
    rows, answers, loop = model_run(3000, range(1500, 1510))
    print(f"  model: kp {rows[1].kp}, {int(loop.updates[0])} updates, weight "
          f"{answers[1][0]} to {answers[-1][0]}")
    # the measured start takes about 450 edges, and the dither runs at one edge in 8 from then on
    assert 230 < int(loop.updates[0]) < 400 and answers[-1][0] != answers[1][0]
    out = tracker("model_run", rows)
    misses = [(number, found, wanted) for number, (found, wanted) in enumerate(zip(out, answers)) if found != wanted]
    assert not misses, f"{len(misses)} edges differ from the model, first (edge, found, model) {misses[0]}"
    assert out == expected(rows)


def test_weights_up_to_127(tracker):
    # Loaded at 127 with +-1 samples, the update moves by 16*kp*127
    rows = start(4, error=1, start_weight=127, kp=3, high=127)
    out = tracker("full", rows)
    assert out == expected(rows)
    assert out[3][2] == min((127 << 16) + 3703 - 16 * 3 * 127, (128 << 16) - 1)


def random_rows(generator, count, measure=0, rates=(0,)):
    rows, settings = [Row(reset=1, rst=1)], Row(measure=measure)
    for number in range(count):
        if number % 50 == 0:
            settings = replace(settings, kp=generator.randint(0, 255), alpha=generator.randint(0, 0xFFFF),
                               start_weight=generator.randint(0, 127), shift=generator.randint(6, 31),
                               low=generator.randint(1, 60), high=generator.randint(60, 127),
                               dither=generator.choice((0, 1, 2, 3, 3)), enable=int(generator.random() < 0.9))
            if len(rates) > 1:
                settings = replace(settings, rate=generator.choice(rates))
        # restart and in_lock come from one fb-side mode, so they never meet. A measured start
        # needs about 600 edges in lock, so its runs stay longer in each mode.
        if number % (800 if measure else 100) == 0:
            restart = int(generator.random() < (0.3 if measure else 0.2))
            settings = replace(settings, in_lock=int(not restart and generator.random() < 0.8), restart=restart)
        error = generator.choice((-1, 1, 1, -1, 3, -3, 5, -13, 15, -15, 17, -47))
        row = replace(settings, error=error, saturated=int(abs(error) >= 15 and generator.random() < 0.7),
                      valid=int(generator.random() < 0.98),
                      filter_fine=generator.choice((0, 1, 2, 500, 1021, 1022, 1023)))
        # fb stops while the run reset is asserted, so a reset row uses nothing
        if generator.random() < (0.0005 if measure else 0.003):
            row = replace(row, rst=1, valid=0, in_lock=0, restart=0)
        rows.append(row)
    return rows


@pytest.mark.parametrize("seed, measure, rates", [(1, 0, (0,)), (2, 0, (0,)), (3, 0, (0,)), (4, 1, (0,)),
                                                   (5, 1, (0,)), (6, 0, (0, 1, 2, 3)), (7, 1, (0, 1, 2, 3))])
def test_random_runs_against_the_definition(tracker, seed, measure, rates):
    # a measured start and a low dither rate both leave fewer edges that update
    count = 6000 * (1 + 4 * measure) * (3 if len(rates) > 1 else 1)
    rows = random_rows(random.Random(seed), count, measure, rates)
    out = tracker(f"random{seed}", rows)
    reference = Reference()
    wanted = [reference.step(row) for row in rows]
    mismatches = [(number, found, value) for number, (found, value) in enumerate(zip(out, wanted)) if found != value]
    assert not mismatches, f"{len(mismatches)} edges differ, first {mismatches[0]}"
    # The run must load, update and clamp often, or it proves little
    print(f"  {reference.loads} loads, {len(reference.measured)} measured, {reference.updates} updates, "
          f"{reference.clamps} clamped")
    assert reference.loads >= 3 and reference.updates > 1000 and reference.clamps > 50
    assert len(reference.measured) == (reference.loads if measure else 0)


def test_garbled_stimulus_fails(folder):
    program = build(folder, "gain_track_tb.sv", "gain_track_tb")
    broken = folder / "garbled.txt"
    broken.write_text(Row().line() + "0 0 1 1 0 three 0 1 3703 40 1 1 16 8 127 500 0 0\n")
    with pytest.raises(RuntimeError, match="vvp"):
        run(program, folder, "garbled", [f"+stimulus={broken}"])


def test_short_output_fails(folder):
    program = build(folder, "gain_track_tb.sv", "gain_track_tb")
    rows = start(3)
    stimulus = folder / "short.txt"
    stimulus.write_text("".join(row.line() for row in rows[:2]))
    with pytest.raises(AssertionError, match="printed 2 of 4"):
        parse(run(program, folder, "short", [f"+stimulus={stimulus}"]), rows)


# start measurement

SETTLE = logic.START_SETTLE
SAMPLES = logic.START_SAMPLES


def measured_rows(errors, **fields):
    """Reset, then the settling edges at +1 and one row a given error, all in lock with a measured start."""
    fields = dict(measure=1, **fields)
    return start(SETTLE, **fields) + [Row(error=error, **fields) for error in errors]


def test_measured_start_known_count(tracker):
    # Codes of 3 or more at the first, 101st and last samples: the count is 3, weight 61
    errors = [3 if number in (0, 100, SAMPLES - 1) else (1 if number % 2 else -1) for number in range(SAMPLES)]
    rows = measured_rows(errors + [1] * 3)
    out = tracker("measured", rows)
    assert out == expected(rows)
    last = SETTLE + SAMPLES
    assert all(accumulator == 0 for _, _, accumulator in out[1:last])
    assert out[last][2] == 61 << 16 and out[last][0] == 40
    assert [weight for weight, _, _ in out[last + 1:]] == [61] * 3
    # the dither runs through the measurement
    assert [fine - 500 for _, fine, _ in out[1:17]] == lfsr_signs(16)


def test_measurement_skips_unusable_samples(tracker):
    # A saturated, an invalid and an out-of-range sample where the last would be: the load waits
    # for the next usable one, whose +3 is the only code of 3 or more
    fields = [dict(error=15, saturated=1), dict(valid=0), dict(error=-17), dict(error=-15)]
    rows = measured_rows([1] * (SAMPLES - 1)) + [Row(measure=1, **field) for field in fields] \
        + [Row(measure=1, error=3), Row(measure=1)]
    out = tracker("measured_unusable", rows)
    assert out == expected(rows)
    last = SETTLE + SAMPLES + len(fields)
    assert out[last - 1][2] == 0 and out[last][2] == 57 << 16
    assert out[last + 1][0] == 57


@pytest.mark.parametrize("break_row", [dict(in_lock=0), dict(restart=1, in_lock=0), dict(rst=1, valid=0, in_lock=0)])
def test_leaving_lock_begins_the_measurement_again(tracker, break_row):
    rows = measured_rows([3] * 100) + [Row(measure=1, **break_row)] \
        + [Row(measure=1)] * (SETTLE + SAMPLES - 1) + [Row(measure=1, error=-3), Row(measure=1)]
    out = tracker("measured_again", rows)
    assert out == expected(rows)
    last = len(rows) - 2
    assert all(found is None or found[2] == 0 for found in out[1:last])
    assert out[last][2] == 57 << 16


def test_tracking_off_holds_the_measurement(tracker):
    rows = measured_rows([3] * 10) + [Row(measure=1, error=3, enable=0)] * 7 \
        + [Row(measure=1)] * (SAMPLES - 10) + [Row(measure=1)]
    out = tracker("measured_held", rows)
    assert out == expected(rows)
    last = SETTLE + SAMPLES + 7
    assert out[last - 1][2] == 0 and out[last][2] == int(logic.measured_weight(10)) << 16


def test_measured_start_after_a_restart_then_kept(tracker):
    # A tracked weight, a normalisation, then a measured start: the tracked weight is dropped
    rows = start(6, error=3, shift=8) + [Row(error=3, shift=8, restart=1, in_lock=0, start_weight=33)] * 3 \
        + [Row(shift=8, start_weight=33, measure=1)] * (SETTLE + SAMPLES) + [Row(shift=8, measure=1)] * 2
    out = tracker("measured_restart", rows)
    assert out == expected(rows)
    last = 9 + SETTLE + SAMPLES
    assert [weight for weight, _, _ in out[7:last + 1]] == [33] * (last - 6)
    assert out[last][2] == 52 << 8 and out[last + 1][0] == 52


def test_measurement_without_settling_is_caught(folder):
    hurried = stand_in(folder, "no_settle", " && settle_count == SETTLE;", ";")
    rows = measured_rows([1] * SAMPLES)
    out = hurried("no_settle", rows)
    assert out[SAMPLES][2] == 52 << 16 and out != expected(rows)


def test_last_sample_left_out_of_the_count_is_caught(folder):
    short = stand_in(folder, "last_uncounted", "assign counted_value  = pick(hit, next_value, measured_value);",
                     "assign counted_value  = measured_value;")
    rows = measured_rows([1] * (SAMPLES - 1) + [3, 1])
    out = short("last_uncounted", rows)
    assert out[SETTLE + SAMPLES][2] == 52 << 16 and out != expected(rows)


# dither rate

def gates(count, rate):
    """Whether the dither of each of the first edges is applied: bits 10 to 8 of the state before it all ones."""
    state, found = 1, []
    mask = (1 << rate) - 1
    for _ in range(count):
        found.append((state >> 8 & mask) == mask)
        bit = (state >> 14 ^ state >> 13) & 1
        state = (state << 1 | bit) & 0x7FFF
    return found


def test_rate_one_first_dither_at_the_ninth_edge(tracker):
    # The state is 1 << k before the (k+1)th step, so bit 8 is first set before the ninth
    rows = start(12, rate=1)
    out = tracker("rate_one", rows)
    assert out == expected(rows)
    assert [fine - 500 for _, fine, _ in out[1:]] == [0] * 8 + [-1, 0, 0, 0]
    assert gates(12, 1) == [False] * 8 + [True, False, False, False]


def test_rate_three_dithers_one_edge_in_eight(tracker):
    rows = start(4000, rate=3, error=3)
    out = tracker("rate_three", rows)
    assert out == expected(rows)
    applied = [fine != 500 for _, fine, _ in out[1:]]
    signs = [sign for sign, gate in zip(lfsr_signs(4000), gates(4000, 3)) if gate]
    print(f"  {sum(applied)} of 4000 edges dithered, {signs.count(1)} of them +1")
    assert applied == gates(4000, 3)
    assert 400 < sum(applied) < 600 and abs(signs.count(1) - signs.count(-1)) < 60
    # only the samples of dithered edges update
    moves = sum(1 for before, after in zip(out[1:], out[2:]) if after[2] != before[2])
    assert moves == sum(applied[:-2])


def test_ungated_dac_is_caught(folder):
    ungated = stand_in(folder, "ungated", "applied  <= applying ? dither : 2'd0;", "applied  <= running ? dither : 2'd0;")
    rows = start(12, rate=1)
    assert ungated("ungated", rows) != expected(rows)
