"""Loop filter and decode arithmetic of the model"""

import numpy as np
import pytest

from model import logic
from nenuphar.decode import decode as reference_decode

MIDDLE = 512 * 4096


# (integrator, total, kp, ki, gear, weight) -> (integrator, fine), worked by hand
HAND = [
    ((MIDDLE, 5, 27, 33, 1, 4), (2097317, 514)),
    ((MIDDLE, -5, 27, 33, 1, 4), (2096987, 510)),
    ((MIDDLE, 7, 27, 33, 4, 4), (2098076, 524)),
    ((MIDDLE, 1, 27, 33, 1, 2), (2097168, 512)),
    ((MIDDLE, -1, 27, 33, 1, 2), (2097135, 512)),
    ((MIDDLE, 1, 27, 33, 1, 4), (2097185, 512)),
    ((MIDDLE, -1, 27, 33, 1, 4), (2097119, 512)),
    ((MIDDLE, -239, 255, 255, 4, 4), (1853372, 0)),
    ((100, -3, 27, 33, 2, 4), (0, 0)),
    ((logic.INTEGRATOR_MAX - 10, 239, 200, 200, 4, 4), (logic.INTEGRATOR_MAX, 1023)),
]


@pytest.mark.parametrize("inputs, expected", HAND)
def test_filter_hand_cases(inputs, expected):
    integrator, fine = logic.filter_step(*inputs)
    assert (int(integrator), int(fine)) == expected


def test_weight_rounds_down_on_both_signs():
    # +66/4 and -66/4 both floor, so the pair is not symmetric
    up, _ = logic.filter_step(MIDDLE, 1, 27, 33, 1, 2)
    down, _ = logic.filter_step(MIDDLE, -1, 27, 33, 1, 2)
    assert up - MIDDLE == 16 and down - MIDDLE == -17


def test_weight_touches_only_the_unit_codes():
    assert list(logic.weighted([-3, -1, 1, 3, 33], 1)) == [-12, -1, 1, 12, 132]
    assert list(logic.weighted([-1, 1], 0)) == [0, 0]


def test_unweighted_filter_matches_the_register_transfer():
    rng = np.random.default_rng(4)
    for _ in range(200):
        integrator = int(rng.integers(0, 1 << 22))
        total = int(rng.integers(-239, 240))
        kp, ki = (int(v) for v in rng.integers(0, 256, 2))
        gear = int(rng.choice([1, 2, 4]))
        new, fine = logic.filter_step(integrator, total, kp, ki, gear, 4)
        expected = min(max(integrator + total * gear * ki, 0), (1 << 22) - 1)
        code = (expected + total * gear * kp * 64 + 2048) >> 12
        assert int(new) == expected
        assert int(fine) == min(max(code, 0), 1023)


def test_gains_from_slope():
    # slope 1 half step per 16 LSB walk cycle pair: total = 16 * pairs
    kp, ki, failed = logic.normalised_gains(3703, 3347, 16 * 64, 64)
    assert (int(kp), int(ki), bool(failed)) == (3703 // 1024, 3347 // 1024, False)
    kp, ki, failed = logic.normalised_gains(3703, 3347, 20, 64)
    assert (int(kp), int(ki), bool(failed)) == (185, 167, False)
    assert bool(logic.normalised_gains(3703, 3347, 0, 64)[2])
    assert bool(logic.normalised_gains(3703, 3347, 10, 64)[2])


def thermometer(ones):
    return (1 << ones) - 1


CODES = [thermometer(n) for n in range(17)] + [0xFF00, 0xFFF0, 0x8000, 0x00F7, 0x7FFF, 0xFFFE]


@pytest.mark.parametrize("late", [True, False])
def test_decode_matches_the_reference_decode(late):
    for code in CODES:
        error, saturated, side, *_ = logic.decode(code, late, 0)
        expected = reference_decode(code, late)
        assert (int(error), bool(saturated), bool(side)) == (expected.error, expected.saturated, expected.late)


def test_wrap_counts_on_a_change_of_side():
    # late side, all zeros: fb slipped a cycle late
    *_, cycles, total, saturated, known = logic.decode(0x0000, True, 0)
    assert (int(cycles), int(total), bool(saturated)) == (1, 17, True)
    # early side, all ones: fb gained a cycle
    *_, cycles, total, saturated, known = logic.decode(0xFFFF, False, 0)
    assert (int(cycles), int(total), bool(saturated)) == (-1, -17, True)
    # no change of side, no count
    assert int(logic.decode(0x0000, False, 0)[3]) == 0
    assert int(logic.decode(0xFFFF, True, 0)[3]) == 0
    # saturates at +-7
    assert int(logic.decode(0x0000, True, 7)[3]) == 7
    assert int(logic.decode(0xFFFF, False, -7)[3]) == -7


def test_no_wrap_before_the_side_is_known():
    error, _, late, cycles, total, _, known = logic.decode(0x0000, True, 0, known=False)
    assert (int(error), bool(late), int(cycles), int(total), bool(known)) == (-15, False, 0, -15, True)
    # a falling edge first keeps the side unknown
    *_, cycles, _, _, known = logic.decode(0x8000, True, 0, known=False)
    assert (int(cycles), bool(known)) == (0, False)
