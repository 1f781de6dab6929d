"""In-lock gain tracking in Icarus, against known answers and the definition"""

import random
from dataclasses import astuple, dataclass, replace
from pathlib import Path

import pytest

from logic_bench import build, run
from nenuphar.logic_sim import compile_bench

RTL = Path(__file__).resolve().parents[1] / "rtl"
ACCUMULATOR_MAX = (1 << 31) - 1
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

    def line(self):
        return " ".join(str(value) for value in astuple(self)) + "\n"


def weighted(error, weight):
    return error * weight if abs(error) == 1 else 64 * error


def lfsr_signs(count):
    """Dither signs from the seed: x^15 + x^14 + 1, new bit b14 ^ b13, +1 for a 1."""
    state, signs = 1, []
    for _ in range(count):
        bit = (state >> 14 ^ state >> 13) & 1
        state = (state << 1 | bit) & 0x7FFF
        signs.append(1 if bit else -1)
    return signs


class Reference:
    """The tracking as defined, one fb edge a row: (weight before, fine after, accumulator after)."""

    def __init__(self, lag=2, sign=1):
        self.lag, self.sign = lag, sign
        self.updates = self.clamps = self.loads = 0
        self.reset()

    def reset(self):
        self.accumulator, self.lfsr, self.loaded, self.started = 0, 1, False, False
        self.pipeline = [(False, 1)] * 3

    def step(self, row):
        if row.reset:
            self.reset()
        if row.reset or row.rst:
            self.pipeline = [(False, 1)] * 3
            return None
        weight = min(self.accumulator >> row.shift, 127) if self.started else row.start_weight
        running = row.valid and row.in_lock and row.enable and row.dither > 0
        usable = row.valid and not row.saturated and -15 < row.error < 15
        applied, sign = self.pipeline[self.lag - 1]
        bit = (self.lfsr >> 14 ^ self.lfsr >> 13) & 1
        if running:
            self.lfsr = (self.lfsr << 1 | bit) & 0x7FFF
        if row.restart:
            self.loaded = self.started = False
        elif row.valid and row.in_lock and not self.loaded:
            self.accumulator = min(row.start_weight << row.shift, ACCUMULATOR_MAX)
            self.loaded, self.started = True, bool(running)
            self.loads += 1
        else:
            if running and applied and usable:
                moved = self.accumulator + row.alpha * row.dither \
                    + self.sign * 16 * row.kp * weighted(row.error, weight) * sign
                low, high = row.low << row.shift, ((row.high + 1) << row.shift) - 1
                self.accumulator = min(min(max(moved, low), high), ACCUMULATOR_MAX)
                self.updates += 1
                self.clamps += self.accumulator != moved
            self.started = self.started or bool(running)
        self.pipeline = [(bool(running), 1 if bit else -1)] + self.pipeline[:-1]
        offset = self.pipeline[0][1] * row.dither if running else 0
        fine = min(max(row.filter_fine + offset, 0), 1023)
        return weight, fine, self.accumulator


def expected(rows, **options):
    reference = Reference(**options)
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
    copy.write_text(source.replace(old, new))
    program = compile_bench(folder, Path(__file__).resolve().parent / "cases" / "gain_track_tb.sv",
                            "gain_track_tb", [copy], name=name)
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
    swapped = stand_in(folder, "swapped_sign", "+ paired;", "- paired;")
    out = swapped("swapped_constant", start(12, error=3))
    assert out[-1][2] == (40 << 16) + 10 * (3703 + 3072)
    assert out[-1][2] != 2627750


def test_swapped_dither_sign_is_caught(folder):
    swapped = stand_in(folder, "swapped_dither", "signs[0] ? $signed({1'b0, applied})",
                       "!signs[0] ? $signed({1'b0, applied})")
    out = swapped("swapped_dither", start(12, error=3))
    assert [fine for _, fine, _ in out[1:]] == [501] * 12


def test_pairing_one_edge_early_is_caught(folder):
    early = stand_in(folder, "early_pairing", "assign update = running && dithered[1] && usable;",
                     "assign update = running && dithered[0] && usable;")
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


def test_range_clamps_known_values(tracker):
    rows = start(4, error=3) + [Row(error=3, low=20, high=20)] * 3 + [Row(error=3, low=100, high=110)] * 2
    out = tracker("clamp", rows)
    assert out == expected(rows)
    assert out[5][2] == (21 << 16) - 1 and out[5][0] == 40 and out[6][0] == 20
    assert out[8][2] == 100 << 16 and out[9][0] == 100


def test_restart_uses_the_start_weight_and_loads_again(tracker):
    rows = start(5, error=3) + [Row(error=3, restart=1, in_lock=0, start_weight=33)] * 2 \
        + [Row(error=3, start_weight=33)] * 3
    out = tracker("restart", rows)
    assert out == expected(rows)
    assert [weight for weight, _, _ in out[6:]] == [40, 33, 33, 33, 33]
    assert out[8][2] == 33 << 16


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


def test_shift_above_24_saturates(tracker):
    rows = start(3, error=3, shift=25, start_weight=64, low=127, high=127)
    out = tracker("wide", rows)
    assert out == expected(rows)
    assert out[1][2] == ACCUMULATOR_MAX and out[3][2] == ACCUMULATOR_MAX


def test_weights_up_to_127(tracker):
    # Loaded at 127 with +-1 samples, the update moves by 16*kp*127
    rows = start(4, error=1, start_weight=127, kp=3, high=127)
    out = tracker("full", rows)
    assert out == expected(rows)
    assert out[3][2] == min((127 << 16) + 3703 - 16 * 3 * 127, (128 << 16) - 1)


def random_rows(generator, count):
    rows, settings = [Row(reset=1, rst=1)], Row()
    for number in range(count):
        if number % 50 == 0:
            settings = replace(settings, kp=generator.randint(0, 255), alpha=generator.randint(0, 0xFFFF),
                               start_weight=generator.randint(0, 127), shift=generator.randint(6, 24),
                               low=generator.randint(1, 60), high=generator.randint(60, 127),
                               dither=generator.choice((0, 1, 2, 3, 3)), enable=int(generator.random() < 0.9))
        if number % 100 == 0:
            settings = replace(settings, in_lock=int(generator.random() < 0.8),
                               restart=int(generator.random() < 0.2))
        error = generator.choice((-1, 1, 1, -1, 3, -3, 5, -13, 15, -15, 17, -47))
        row = replace(settings, error=error, saturated=int(abs(error) >= 15 and generator.random() < 0.7),
                      valid=int(generator.random() < 0.98), filter_fine=generator.choice((0, 1, 2, 500, 1021, 1022, 1023)))
        # fb stops while the run reset is asserted, so a reset row uses nothing
        if generator.random() < 0.003:
            row = replace(row, rst=1, valid=0, in_lock=0, restart=0)
        rows.append(row)
    return rows


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_runs_against_the_definition(tracker, seed):
    rows = random_rows(random.Random(seed), 6000)
    out = tracker(f"random{seed}", rows)
    reference = Reference()
    wanted = [reference.step(row) for row in rows]
    mismatches = [(number, found, value) for number, (found, value) in enumerate(zip(out, wanted)) if found != value]
    assert not mismatches, f"{len(mismatches)} edges differ, first {mismatches[0]}"
    # The run must load, update and clamp often, or it proves little
    print(f"  {reference.loads} loads, {reference.updates} updates, {reference.clamps} clamped")
    assert reference.loads >= 3 and reference.updates > 1000 and reference.clamps > 50


def test_garbled_stimulus_fails(folder):
    program = build(folder, "gain_track_tb.sv", "gain_track_tb")
    broken = folder / "garbled.txt"
    broken.write_text(Row().line() + "0 0 1 1 0 three 0 1 3703 40 1 1 16 8 127 500\n")
    with pytest.raises(RuntimeError, match="vvp"):
        run(program, folder, "garbled", [f"+stimulus={broken}"])


def test_short_output_fails(folder):
    program = build(folder, "gain_track_tb.sv", "gain_track_tb")
    rows = start(3)
    stimulus = folder / "short.txt"
    stimulus.write_text("".join(row.line() for row in rows[:2]))
    with pytest.raises(AssertionError, match="printed 2 of 4"):
        parse(run(program, folder, "short", [f"+stimulus={stimulus}"]), rows)
