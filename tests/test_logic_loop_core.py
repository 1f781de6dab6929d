"""Cycle counter, weighting and filter arithmetic in Icarus"""

import random

import pytest

from logic_bench import build, run, thermometer
from nenuphar.decode import decode

FALLING = 0xffe0
INTEGRATOR_MAX = (1 << 22) - 1


class Step:
    def __init__(self, q, rst=0, kp=64, ki=64, gear=0, hold=0, load=0, clear_cycles=0, clear_lock=0,
                 weight=4, fine=512, integrator=512 << 12, lock_count=255):
        self.values = (rst, q, kp, ki, gear, hold, load, clear_cycles, clear_lock, weight, fine,
                       integrator, lock_count)
        self.q, self.rst, self.kp, self.ki, self.gear = q, rst, kp, ki, gear
        self.hold, self.load, self.clear_cycles, self.weight = hold, load, clear_cycles, weight
        self.fine, self.integrator = fine, integrator

    def line(self):
        rst, q, *rest = self.values
        return f"{rst} {q:04x} " + " ".join(str(value) for value in rest) + "\n"


class Reference:
    """The datapath's equations, one valid fb edge at a time."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.valid = False
        self.armed = False
        self.late = True
        self.cycles = 0
        self.fine = None
        self.integrator = None
        self.error = 0
        self.saturated = False

    def step(self, row):
        if row.rst:
            self.reset()
            return self.outputs(row)
        if not self.valid or row.load:
            first = not self.valid
            self.valid = True
            self.fine, self.integrator = row.fine, row.integrator
            if first:
                return self.outputs(row)
        result = decode(row.q, self.late)
        if row.clear_cycles:
            self.cycles = 0
        elif self.armed and self.late and row.q == 0:
            self.cycles = min(self.cycles + 1, 7)
        elif self.armed and not self.late and row.q == 0xffff:
            self.cycles = max(self.cycles - 1, -7)
        self.late = result.late
        self.armed = True
        self.error = result.error + 32 * self.cycles
        self.saturated = result.saturated or self.cycles != 0
        if row.load or row.hold:
            return self.outputs(row)
        weighted = {1: row.weight, -1: -row.weight}.get(self.error, 4 * self.error)
        scale = (1, 2, 4, 4)[row.gear]
        self.integrator = min(max(self.integrator + ((weighted * scale * row.ki) >> 2), 0), INTEGRATOR_MAX)
        proportional = weighted * scale * row.kp
        self.fine = min(max((self.integrator + 16 * proportional + 2048) >> 12, 0), 1023)
        return self.outputs(row)

    def outputs(self, row):
        if not self.valid:
            return (row.fine, row.integrator)
        return (self.fine, self.integrator)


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
                fine, integrator, error, saturated, cycles, locked, lost = map(int, words[2:])
                out.append(dict(fine=fine, integrator=integrator, error=error, saturated=saturated,
                                cycles=cycles, locked=locked, lost=lost))
        if len(out) != len(rows):
            raise AssertionError(f"testbench printed {len(out)} of {len(rows)} cycles")
        return out

    return simulate


def start(codes, **settings):
    """Reset, the wake edge, then one code a cycle."""
    return [Step(0, rst=1, **settings), Step(0, **settings)] + [Step(code, **settings) for code in codes]


def test_wraps_both_ways(simulator):
    late_slip = [thermometer(12), 0xffff, FALLING, 0, thermometer(3), thermometer(12), 0xffff, 0]
    early_slip = [thermometer(3), 0, FALLING, 0xffff, thermometer(12), thermometer(3), 0, 0xffff]
    out = simulator("wrap_late", start(late_slip + early_slip, kp=0, ki=0))
    cycles = [cycle["cycles"] for cycle in out[2:]]
    errors = [cycle["error"] for cycle in out[2:]]
    assert cycles == [0, 0, 0, 1, 1, 1, 1, 2] + [2, 2, 2, 1, 1, 1, 1, 0]
    assert errors == [9, 15, 15, 17, 23, 41, 47, 49] + [55, 49, 49, 47, 41, 23, 17, 15]
    # Each wrap keeps the total error monotonic through half a cycle
    assert all(cycle["saturated"] for cycle in out[5:17])


def test_saturates_at_seven(simulator):
    up = [thermometer(12), 0] * 9
    down = [thermometer(3), 0xffff] * 16
    out = simulator("saturation", start(up + down, kp=0, ki=0))
    cycles = [cycle["cycles"] for cycle in out[2:]]
    assert cycles[:18] == [0, 1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6, 7, 7, 7, 7, 7]
    assert cycles[-1] == -7 and min(cycles) == -7
    assert out[2 + 17]["error"] == -15 + 32 * 7


def test_first_sample_counts_no_wrap(simulator):
    # The side after reset is only its reset value
    out = simulator("first", start([0, 0, thermometer(12), 0], kp=0, ki=0))
    assert [cycle["cycles"] for cycle in out[2:]] == [0, 0, 0, 1]


def test_reset_and_clear_zero_the_count(simulator):
    rows = start([thermometer(12), 0, thermometer(12), 0], kp=0, ki=0)
    rows += [Step(thermometer(12), kp=0, ki=0, clear_cycles=1), Step(0, kp=0, ki=0, clear_cycles=1)]
    rows += [Step(0, rst=1, kp=0, ki=0), Step(0, kp=0, ki=0), Step(thermometer(9), kp=0, ki=0)]
    out = simulator("clear", rows)
    assert [cycle["cycles"] for cycle in out[2:]] == [0, 1, 1, 2, 0, 0, 0, 0, 0]
    assert out[-1]["error"] == 3


def test_slip_drops_lock(simulator):
    codes = [thermometer(8), thermometer(7)] * 3 + [thermometer(12), 0]
    out = simulator("slip", start(codes, kp=0, ki=0, lock_count=4))
    assert [cycle["locked"] for cycle in out[2:]] == [0, 0, 0, 1, 1, 1, 1, 0]
    assert [cycle["lost"] for cycle in out[2:]] == [0] * 7 + [1]


@pytest.mark.parametrize("weight", range(5))
def test_weight_of_one_codes(simulator, weight):
    # Gear 2 (4x) with ki = 64: a +-1 code moves the integrator by weight*64 / 4096 LSB
    codes = [thermometer(8), thermometer(7), thermometer(7), thermometer(9)]
    rows = start(codes, kp=32, ki=64, gear=2, weight=weight)
    out = simulator(f"weight{weight}", rows)
    reference = Reference()
    expected = [reference.step(row) for row in rows]
    assert [(cycle["fine"], cycle["integrator"]) for cycle in out] == expected
    base = 512 << 12
    assert out[2]["integrator"] == base + weight * 4 * 64 // 4
    assert out[3]["integrator"] == base
    assert out[5]["integrator"] == base - weight * 64 + 3 * 4 * 4 * 64 // 4


@pytest.mark.parametrize("gear", range(4))
def test_gears_against_the_formula(simulator, gear):
    generator = random.Random(11 + gear)
    codes = [thermometer(generator.randint(1, 15)) for _ in range(60)]
    rows = start(codes, kp=67, ki=61, gear=gear, weight=3)
    out = simulator(f"gear{gear}", rows)
    reference = Reference()
    assert [(cycle["fine"], cycle["integrator"]) for cycle in out] == [reference.step(row) for row in rows]


def test_negative_increment_rounds_down(simulator):
    # -1 with weight 3 and ki 5 is -15/4 of a unit, floored to -4
    rows = start([thermometer(7)], kp=0, ki=5, weight=3, integrator=1000)
    out = simulator("floor", rows)
    assert out[2]["integrator"] == 1000 - 4
    rows = start([thermometer(8)], kp=0, ki=5, weight=3, integrator=1000)
    assert simulator("floor_up", rows)[2]["integrator"] == 1000 + 3


def test_clamps_in_both_directions(simulator):
    rows = start([0xffff] * 6 + [0] * 2, kp=255, ki=255, gear=2, fine=1020, integrator=1020 << 12,
                 clear_cycles=1)
    rows += start([0] * 6 + [0xffff] * 2, kp=255, ki=255, gear=2, fine=3, integrator=3 << 12,
                  clear_cycles=1)
    out = simulator("clamp", rows)
    reference = Reference()
    assert [(cycle["fine"], cycle["integrator"]) for cycle in out] == [reference.step(row) for row in rows]
    assert out[7]["integrator"] == INTEGRATOR_MAX and out[7]["fine"] == 1023
    assert out[17]["integrator"] == 0 and out[17]["fine"] == 0


def test_whole_cycles_drive_the_filter(simulator):
    # Totals up to +-239 reach the filter, and the clamps hold them
    codes = ([thermometer(12), 0] * 8 + [thermometer(3), 0xffff] * 16) * 2
    rows = start(codes, kp=40, ki=90, gear=1, weight=2)
    out = simulator("totals", rows)
    reference = Reference()
    assert [(cycle["fine"], cycle["integrator"]) for cycle in out] == [reference.step(row) for row in rows]
    assert max(cycle["error"] for cycle in out) == 9 + 7 * 32
    assert min(cycle["error"] for cycle in out) == -9 - 7 * 32


def test_random_against_the_formula(simulator):
    generator = random.Random(5)
    rows = [Step(0, rst=1)]
    for _ in range(400):
        kind = generator.random()
        if kind < 0.1:
            code = generator.choice([0, 0xffff, FALLING])
        else:
            code = thermometer(generator.randint(1, 15))
            if generator.random() < 0.2:
                code ^= 1 << generator.randint(0, 14)
        rows.append(Step(code, kp=generator.randint(0, 255), ki=generator.randint(0, 255),
                         gear=generator.randint(0, 3), weight=generator.randint(0, 4),
                         hold=int(generator.random() < 0.05), load=int(generator.random() < 0.03),
                         fine=generator.randint(0, 1023), integrator=generator.randint(0, INTEGRATOR_MAX)))
    out = simulator("random", rows)
    reference = Reference()
    expected = [reference.step(row) for row in rows]
    assert [(cycle["fine"], cycle["integrator"]) for cycle in out] == expected
