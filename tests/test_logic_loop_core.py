"""Cycle counter, weighting and filter arithmetic in Icarus, against the loop model"""

import random
import sys

import pytest

from logic_bench import build, run, thermometer
from model import logic as model

FALLING = 0xffe0
INTEGRATOR_MAX = (1 << 22) - 1
GEAR_FACTOR = (1, 2, 4, 4)


class Step:
    def __init__(self, q, rst=0, kp=64, ki=64, gear=0, hold=0, load=0, clear_cycles=0, clear_lock=0,
                 weight=64, fine=512, integrator=512 << 12, lock_count=255):
        self.values = (rst, q, kp, ki, gear, hold, load, clear_cycles, clear_lock, weight, fine,
                       integrator, lock_count)
        self.q, self.rst, self.kp, self.ki, self.gear = q, rst, kp, ki, gear
        self.hold, self.load, self.clear_cycles, self.weight = hold, load, clear_cycles, weight
        self.fine, self.integrator = fine, integrator

    def line(self):
        rst, q, *rest = self.values
        return f"{rst} {q:04x} " + " ".join(str(value) for value in rest) + "\n"


class Reference:
    """The model's decode and filter, one fb edge at a time, with the core's presets and hold."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.valid = False
        self.late = True
        self.known = False
        self.through = False
        self.cycles = 0
        self.fine = None
        self.integrator = None
        self.residue = 0

    def step(self, row):
        if row.rst:
            self.reset()
            return self.outputs(row)
        if not self.valid or row.load:
            # The first edge of a run and a preset load use no code
            self.valid = True
            self.fine, self.integrator, self.residue = row.fine, row.integrator, 0
            if row.load:
                self.late, self.known, self.through, self.cycles = True, False, False, 0
            return self.outputs(row)
        error, _, late, cycles, total, _, known, through = model.decode(row.q, self.late, self.cycles, self.known,
                                                                       self.through)
        self.late, self.known, self.through, self.cycles = bool(late), bool(known), bool(through), int(cycles)
        if row.clear_cycles:
            self.cycles, total = 0, error
        if not row.hold:
            integrator, fine, residue = model.filter_step(self.integrator, int(total), row.kp, row.ki,
                                                          GEAR_FACTOR[row.gear], row.weight, self.residue)
            self.integrator, self.fine, self.residue = int(integrator), int(fine), int(residue)
        return self.outputs(row)

    def outputs(self, row):
        if not self.valid:
            return (row.fine, row.integrator, 0, 0)
        return (self.fine, self.integrator, self.residue, self.cycles)


def observed(out):
    return [(cycle["fine"], cycle["integrator"], cycle["residue"], cycle["cycles"]) for cycle in out]


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_core")
    program = build(folder, "loop_core_tb.sv", "loop_core_tb")

    def simulate(name, rows):
        stimulus = folder / f"{name}.txt"
        stimulus.write_text("".join(row.line() for row in rows))
        text = run(program, folder, name, [f"+stimulus={stimulus}"])
        out = []
        for line in text.splitlines():
            words = line.split()
            if words and words[0] == "cycle":
                if int(words[1]) != len(out):
                    raise AssertionError(f"cycle out of order: {line}")
                fine, integrator, error, saturated, cycles, locked, lost, residue = map(int, words[2:])
                out.append(dict(fine=fine, integrator=integrator, error=error, saturated=saturated,
                                cycles=cycles, locked=locked, lost=lost, residue=residue))
        if len(out) != len(rows):
            raise AssertionError(f"testbench printed {len(out)} of {len(rows)} cycles")
        return out

    return simulate


def start(codes, **settings):
    """Reset, the wake edge, then one code a cycle."""
    return [Step(0, rst=1, **settings), Step(0, **settings)] + [Step(code, **settings) for code in codes]


def test_wraps_both_ways(simulator):
    late_slip = [thermometer(12), 0xffff, FALLING, 0, thermometer(3), thermometer(12), 0xffff, FALLING, 0]
    early_slip = [thermometer(3), 0, FALLING, 0xffff, thermometer(12), thermometer(3), 0, FALLING, 0xffff]
    out = simulator("wrap_late", start(late_slip + early_slip, kp=0, ki=0))
    cycles = [cycle["cycles"] for cycle in out[2:]]
    errors = [cycle["error"] for cycle in out[2:]]
    assert cycles == [0, 0, 0, 1, 1, 1, 1, 1, 2] + [2, 2, 2, 1, 1, 1, 1, 1, 0]
    assert errors == [9, 15, 15, 17, 23, 41, 47, 47, 49] + [55, 49, 49, 47, 41, 23, 17, 17, 15]
    # Each wrap keeps the total error monotonic through half a cycle
    assert all(cycle["saturated"] for cycle in out[5:19])


def test_step_across_the_linear_range_is_no_wrap(simulator):
    # A jump from one saturation to the other, or from a linear code into the other
    # saturation, passes no falling edge and counts no cycle
    codes = [thermometer(12), 0xffff, 0, thermometer(5), 0xffff, thermometer(3), 0xffff]
    out = simulator("jump", start(codes, kp=0, ki=0))
    assert [cycle["cycles"] for cycle in out[2:]] == [0] * 7
    assert [cycle["error"] for cycle in out[2:]] == [9, 15, -15, -5, 15, -9, 15]


def test_saturates_at_seven(simulator):
    up = [thermometer(12), FALLING, 0] * 9
    down = [thermometer(3), FALLING, 0xffff] * 16
    out = simulator("saturation", start(up + down, kp=0, ki=0))
    cycles = [cycle["cycles"] for cycle in out[2:]]
    assert cycles[:27] == [0, 0, 1, 1, 1, 2, 2, 2, 3, 3, 3, 4, 4, 4, 5, 5, 5, 6, 6, 6, 7, 7, 7, 7, 7, 7, 7]
    assert cycles[-1] == -7 and min(cycles) == -7
    assert out[2 + 20]["error"] == -15 + 32 * 7


def test_first_sample_counts_no_wrap(simulator):
    # The side after reset is only its reset value
    out = simulator("first", start([0, 0, thermometer(12), FALLING, 0], kp=0, ki=0))
    assert [cycle["cycles"] for cycle in out[2:]] == [0, 0, 0, 0, 1]


def test_falling_edge_leaves_the_side_unknown(simulator):
    # A falling-edge code sets no side, so the all-zeros code after it counts no wrap
    codes = [FALLING, FALLING, 0, thermometer(12), FALLING, 0]
    rows = start(codes, kp=0, ki=0)
    out = simulator("unknown_side", rows)
    assert [cycle["cycles"] for cycle in out[2:]] == [0, 0, 0, 0, 0, 1]
    assert [cycle["error"] for cycle in out[2:]] == [15, 15, -15, 9, 15, 17]
    reference = Reference()
    assert observed(out) == [reference.step(row) for row in rows]


def test_load_starts_the_side_afresh(simulator):
    # After a preset load the kept late side is not trusted either
    codes = [thermometer(12), 0xffff, FALLING]
    rows = start(codes, kp=0, ki=0) + [Step(FALLING, kp=0, ki=0, load=1), Step(0, kp=0, ki=0),
                                       Step(thermometer(12), kp=0, ki=0), Step(FALLING, kp=0, ki=0),
                                       Step(0, kp=0, ki=0)]
    out = simulator("load_side", rows)
    assert [cycle["cycles"] for cycle in out[2:]] == [0, 0, 0, 0, 0, 0, 0, 1]


def test_reset_and_clear_zero_the_count(simulator):
    rows = start([thermometer(12), FALLING, 0, thermometer(12), FALLING, 0], kp=0, ki=0)
    rows += [Step(thermometer(12), kp=0, ki=0, clear_cycles=1), Step(0, kp=0, ki=0, clear_cycles=1)]
    rows += [Step(0, rst=1, kp=0, ki=0), Step(0, kp=0, ki=0), Step(thermometer(9), kp=0, ki=0)]
    out = simulator("clear", rows)
    assert [cycle["cycles"] for cycle in out[2:]] == [0, 0, 1, 1, 1, 2, 0, 0, 0, 0, 0]
    assert out[-1]["error"] == 3


def test_slip_drops_lock(simulator):
    codes = [thermometer(8), thermometer(7)] * 3 + [thermometer(12), FALLING, 0]
    out = simulator("slip", start(codes, kp=0, ki=0, lock_count=4))
    assert [cycle["locked"] for cycle in out[2:]] == [0, 0, 0, 1, 1, 1, 1, 1, 0]
    assert [cycle["lost"] for cycle in out[2:]] == [0] * 8 + [1]


@pytest.mark.parametrize("weight", [0, 1, 30, 63, 64])
def test_weight_of_one_codes(simulator, weight):
    # Gear 2 (4x) with ki = 64: a +-1 code moves the integrator by 4*weight / 4096 LSB
    codes = [thermometer(8), thermometer(7), thermometer(7), thermometer(9)]
    rows = start(codes, kp=32, ki=64, gear=2, weight=weight)
    out = simulator(f"weight{weight}", rows)
    reference = Reference()
    assert observed(out) == [reference.step(row) for row in rows]
    base = 512 << 12
    assert out[2]["integrator"] == base + 4 * weight
    assert out[3]["integrator"] == base
    assert out[5]["integrator"] == base - 4 * weight + 3 * 64 * 4 * 64 // 64


def filter_equations(integrator, residue, total, kp, ki, weight):
    """One gear-1 update of the filter from its documented equations: (integrator, fine, residue)."""
    scaled = total * weight if abs(total) == 1 else 64 * total
    integrator = min(max(integrator + ((scaled * ki) >> 6), 0), INTEGRATOR_MAX)
    modulated = ((integrator + scaled * kp) >> 6) + residue
    return integrator, min(max(modulated >> 6, 0), 1023), modulated & 63


@pytest.mark.parametrize("weight", [65, 100, 127])
def test_weights_above_64(simulator, weight):
    # Tracked weights reach 127; the +-1 codes and the full-scale codes beside them, at the
    # largest gains and gear 1, must keep every bit of the filter input and the increment
    codes = [thermometer(8), thermometer(7), thermometer(7), thermometer(15), 1, thermometer(8)]
    rows = start(codes, kp=255, ki=255, gear=0, weight=weight)
    out = simulator(f"weight{weight}", rows)
    base = 512 << 12
    assert out[2]["integrator"] == base + (weight * 255 >> 6)
    assert out[3]["integrator"] == base + (weight * 255 >> 6) + (-weight * 255 >> 6)
    integrator, residue = 512 << 12, 0
    for row, cycle in zip(rows[2:], out[2:]):
        integrator, fine, residue = filter_equations(integrator, residue, cycle["error"], 255, 255, weight)
        assert (cycle["integrator"], cycle["fine"], cycle["residue"]) == (integrator, fine, residue)
    assert [cycle["error"] for cycle in out[2:]] == [1, -1, -1, 15, -13, 1]


@pytest.mark.parametrize("gear", range(4))
def test_gears_against_the_model(simulator, gear):
    generator = random.Random(11 + gear)
    codes = [thermometer(generator.randint(1, 15)) for _ in range(60)]
    rows = start(codes, kp=67, ki=61, gear=gear, weight=37)
    out = simulator(f"gear{gear}", rows)
    reference = Reference()
    assert observed(out) == [reference.step(row) for row in rows]


def test_negative_increment_rounds_down(simulator):
    # -1 with weight 13 and ki 5 is -65/64 of a unit, floored to -2
    rows = start([thermometer(7)], kp=0, ki=5, weight=13, integrator=1000)
    out = simulator("floor", rows)
    assert out[2]["integrator"] == 1000 - 2
    rows = start([thermometer(8)], kp=0, ki=5, weight=13, integrator=1000)
    assert simulator("floor_up", rows)[2]["integrator"] == 1000 + 1


def test_residue_carries_the_fraction(simulator):
    # kp 16 with +1 codes at full weight adds a quarter LSB an edge, so the code steps every 4th edge
    rows = start([thermometer(8)] * 8, kp=16, ki=0)
    out = simulator("residue", rows)
    assert [cycle["fine"] for cycle in out[2:]] == [512, 512, 512, 513] * 2
    assert [cycle["residue"] for cycle in out[2:]] == [16, 32, 48, 0] * 2
    rows = start([thermometer(8)] * 8, kp=16, ki=64)
    out = simulator("residue_ramp", rows)
    # The integrator rises 1/64 LSB an edge and the output follows it through the residue
    reference = Reference()
    assert observed(out) == [reference.step(row) for row in rows]
    assert [cycle["fine"] for cycle in out[2:]] == [512, 512, 512, 513, 512, 512, 513, 512]


def test_clamps_in_both_directions(simulator):
    rows = start([0xffff] * 6 + [0] * 2, kp=255, ki=255, gear=2, fine=1020, integrator=1020 << 12,
                 clear_cycles=1)
    rows += start([0] * 6 + [0xffff] * 2, kp=255, ki=255, gear=2, fine=3, integrator=3 << 12,
                  clear_cycles=1)
    out = simulator("clamp", rows)
    reference = Reference()
    assert observed(out) == [reference.step(row) for row in rows]
    assert out[7]["integrator"] == INTEGRATOR_MAX and out[7]["fine"] == 1023
    assert out[17]["integrator"] == 0 and out[17]["fine"] == 0


def test_whole_cycles_drive_the_filter(simulator):
    # Totals up to +-239 reach the filter, and the clamps hold them
    codes = ([thermometer(12), FALLING, 0] * 8 + [thermometer(3), FALLING, 0xffff] * 16) * 2
    rows = start(codes, kp=40, ki=90, gear=1, weight=20)
    out = simulator("totals", rows)
    reference = Reference()
    assert observed(out) == [reference.step(row) for row in rows]
    assert max(cycle["error"] for cycle in out) == 15 + 7 * 32
    assert min(cycle["error"] for cycle in out) == -15 - 7 * 32


def phase_code(phase, period, generator):
    """TDC code of an fb edge at a phase (taps) of a reference that is high for half a period."""
    code = 0
    for tap in range(16):
        if (phase + 7.5 - tap) % period < period / 2:
            code |= 1 << tap
    if generator.random() < 0.05:
        code ^= 1 << generator.randint(1, 14)
    return code


def random_rows(seed, edges):
    """A drifting phase through whole reference cycles, under changing settings."""
    generator = random.Random(seed)
    rows = [Step(0, rst=1)]
    phase, drift = 0.0, 0.0
    while len(rows) < edges:
        settings = dict(kp=generator.choice([0, 27, 67, 200, 255, generator.randint(0, 255)]),
                        ki=generator.choice([0, 33, 61, 255, generator.randint(0, 255)]),
                        gear=generator.randint(0, 3),
                        weight=generator.choice([64, 0, 1, generator.randint(2, 63), generator.randint(2, 63)]),
                        fine=generator.randint(0, 1023), integrator=generator.randint(0, INTEGRATOR_MAX))
        hold = generator.random() < 0.15
        # Dither about equal edges, where the +-1 codes are, or drift through whole cycles
        dither = generator.random() < 0.3
        for index in range(generator.randint(20, 120)):
            if generator.random() < 0.08:
                drift = generator.choice([-1, 1]) * generator.uniform(0.0, 8.0)
            if dither:
                phase = round(phase / 40) * 40 + generator.gauss(0.0, 0.8)
            else:
                phase += drift + generator.gauss(0.0, 1.0)
            kind = generator.random()
            row = dict(settings, hold=int(hold and generator.random() < 0.7))
            if index == 0 and kind < 0.3:
                row.update(rst=1)
            elif kind < 0.02:
                row.update(load=1)
            rows.append(Step(phase_code(phase, 40, generator), **row))
    return rows


@pytest.mark.parametrize("seed", [5, 6])
def test_random_against_the_model(simulator, seed):
    rows = random_rows(seed, 3000)
    out = simulator(f"random{seed}", rows)
    reference = Reference()
    expected = [reference.step(row) for row in rows]
    mismatches = [index for index, (got, want) in enumerate(zip(observed(out), expected)) if got != want]
    print(f"  {len(rows)} edges, {len(mismatches)} mismatches", file=sys.stderr)
    assert not mismatches, f"first mismatch at edge {mismatches[0]}: {observed(out)[mismatches[0]]} " \
                           f"against {expected[mismatches[0]]}"

    # The run covers what it is meant to
    codes = [row.q for row in rows]
    cycles = [cycle["cycles"] for cycle in out]
    steps = [b - a for a, b in zip(cycles, cycles[1:])]
    weighted = [row.weight < 64 and abs(cycle["error"]) == 1 and not row.hold
                for row, cycle in zip(rows, out)]
    assert steps.count(1) >= 10 and steps.count(-1) >= 10
    assert max(cycles) == 7 and min(cycles) == -7
    assert codes.count(0) >= 20 and codes.count(0xffff) >= 20
    assert sum(1 for code in codes if code & 0x8001 == 0x8000) >= 20
    assert sum(weighted) >= 50
    assert sum(row.hold for row in rows) >= 100 and sum(row.load for row in rows) >= 10
    assert sum(row.rst for row in rows) >= 5
    assert {row.gear for row in rows} == {0, 1, 2, 3}
    assert {cycle["fine"] for cycle in out} >= {0, 1023}
    assert len({cycle["residue"] for cycle in out}) == 64
