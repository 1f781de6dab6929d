"""Loop filter and decode arithmetic of the model"""

import numpy as np
import pytest

from model import logic
from nenuphar.decode import decode as reference_decode

MIDDLE = 512 * 4096


# (integrator, total, kp, ki, gear, weight, residue) -> (integrator, fine, residue), worked by hand
HAND = [
    ((MIDDLE, 5, 27, 33, 1, 64, 0), (2097317, 514, 9)),
    ((MIDDLE, -5, 27, 33, 1, 64, 0), (2096987, 509, 54)),
    ((MIDDLE, 7, 27, 33, 4, 64, 0), (2098076, 524, 2)),
    ((MIDDLE, 1, 27, 33, 1, 40, 0), (2097172, 512, 17)),
    ((MIDDLE, -1, 27, 33, 1, 40, 0), (2097131, 511, 46)),
    ((MIDDLE, 1, 27, 33, 1, 40, 50), (2097172, 513, 3)),
    ((MIDDLE, 1, 27, 33, 1, 64, 0), (2097185, 512, 27)),
    ((MIDDLE, -239, 255, 255, 4, 64, 0), (1853372, 0, 26)),
    ((100, -3, 27, 33, 2, 64, 0), (0, 0, 30)),
    ((logic.INTEGRATOR_MAX - 10, 239, 200, 200, 4, 64, 5), (logic.INTEGRATOR_MAX, 1023, 36)),
]


@pytest.mark.parametrize("inputs, expected", HAND)
def test_filter_hand_cases(inputs, expected):
    print(f"filter step {inputs}")
    integrator, fine, residue = logic.filter_step(*inputs)
    assert (int(integrator), int(fine), int(residue)) == expected


def test_weight_rounds_down_on_both_signs():
    # +40*33/64 and -40*33/64 both floor, so the pair is not symmetric
    up, *_ = logic.filter_step(MIDDLE, 1, 27, 33, 1, 40)
    down, *_ = logic.filter_step(MIDDLE, -1, 27, 33, 1, 40)
    assert up - MIDDLE == 20 and down - MIDDLE == -21


def test_weight_touches_only_the_unit_codes():
    assert list(logic.weighted([-3, -1, 1, 3, 33], 40)) == [-192, -40, 40, 192, 2112]
    assert list(logic.weighted([-1, 1], 0)) == [0, 0]


def test_unit_weight_holds_the_kick():
    assert list(logic.unit_weight(1920, [27, 30, 31, 50, 85, 255, 0])) == [64, 64, 61, 38, 22, 7, 64]
    assert list(logic.unit_weight([0, 64, 65535], 1)) == [0, 64, 64]


@pytest.mark.parametrize("kick, kp", [(-1, 50), (1920, 256), (1920, -3), (1920.5, 50), (70000, 50)])
def test_unit_weight_refuses_garbled_fields(kick, kp):
    with pytest.raises(ValueError):
        logic.unit_weight(kick, kp)


def test_full_weight_filter_matches_the_register_transfer():
    rng = np.random.default_rng(4)
    for _ in range(200):
        integrator = int(rng.integers(0, 1 << 22))
        total = int(rng.integers(-239, 240))
        kp, ki = (int(v) for v in rng.integers(0, 256, 2))
        gear = int(rng.choice([1, 2, 4]))
        new, fine, residue = logic.filter_step(integrator, total, kp, ki, gear, 64)
        expected = min(max(integrator + total * gear * ki, 0), (1 << 22) - 1)
        output = expected + total * gear * kp * 64
        assert int(new) == expected
        assert int(fine) == min(max(output >> 12, 0), 1023)
        assert int(residue) == (output >> 6) & 63


def test_modulator_follows_a_fraction_on_average():
    # a quarter LSB above 512 gives one 513 in every four cycles
    residue, codes = 0, []
    for _ in range(64):
        _, fine, residue = logic.filter_step(MIDDLE + 1024, 0, 27, 33, 1, 64, residue)
        codes.append(int(fine))
    print(f"first codes {codes[:8]}")
    assert codes[:4] == [512, 512, 512, 513]
    assert np.mean(codes) == 512.25


def test_modulator_phase_error_stays_inside_one_lsb_cycle():
    # the running sum of code minus output is the phase that the modulator adds
    rng = np.random.default_rng(9)
    residue, drift, worst = 0, 0.0, 0.0
    for integrator in rng.integers(400 * 4096, 600 * 4096, 2000):
        _, fine, residue = logic.filter_step(int(integrator), 0, 27, 33, 1, 64, residue)
        drift += int(fine) - (int(integrator) >> 6) / 64
        worst = max(worst, abs(drift))
    print(f"largest accumulated code error {worst:.3f} LSB cycles")
    assert worst < 1.0


@pytest.mark.parametrize("field, value", [("total", 240), ("weight", 128), ("kp", 256), ("ki", -1),
                                          ("residue", 64), ("integrator", -1), ("gear", 3),
                                          ("total", 1.5)])
def test_filter_refuses_garbled_inputs(field, value):
    inputs = dict(integrator=MIDDLE, total=1, kp=27, ki=33, gear=1, weight=40, residue=0)
    inputs[field] = value
    with pytest.raises(ValueError):
        logic.filter_step(**inputs)


def test_gains_from_slope():
    # slope 1 half step per 16 LSB walk cycle pair: total = 16 * pairs
    kp, ki, failed = logic.normalised_gains(3703, 3347, 16 * 64, 64)
    assert (int(kp), int(ki), bool(failed)) == (4, 3, False)
    kp, ki, failed = logic.normalised_gains(3703, 3347, 20, 64)
    assert (int(kp), int(ki), bool(failed)) == (185, 167, False)
    kp, ki, failed = logic.normalised_gains(3703, 3347, 40, 64)
    assert (int(kp), int(ki), bool(failed)) == (93, 84, False)
    assert bool(logic.normalised_gains(3703, 3347, 0, 64)[2])
    assert bool(logic.normalised_gains(3703, 3347, -20, 64)[2])
    assert bool(logic.normalised_gains(3703, 3347, 10, 64)[2])
    with pytest.raises(ValueError):
        logic.normalised_gains(3703, 3347, 20, -1)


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
    *_, cycles, total, saturated, known, _ = logic.decode(0x0000, True, 0)
    assert (int(cycles), int(total), bool(saturated)) == (1, 17, True)
    # early side, all ones: fb gained a cycle
    *_, cycles, total, saturated, known, _ = logic.decode(0xFFFF, False, 0)
    assert (int(cycles), int(total), bool(saturated)) == (-1, -17, True)
    # no change of side, no count
    assert int(logic.decode(0x0000, False, 0)[3]) == 0
    assert int(logic.decode(0xFFFF, True, 0)[3]) == 0
    # saturates at +-7
    assert int(logic.decode(0x0000, True, 7)[3]) == 7
    assert int(logic.decode(0xFFFF, False, -7)[3]) == -7


def test_no_wrap_before_the_side_is_known():
    error, _, late, cycles, total, _, known, _ = logic.decode(0x0000, True, 0, known=False)
    assert (int(error), bool(late), int(cycles), int(total), bool(known)) == (-15, False, 0, -15, True)
    # a falling edge first keeps the side unknown
    *_, cycles, _, _, known, through = logic.decode(0x8000, True, 0, known=False)
    assert (int(cycles), bool(known), bool(through)) == (0, False, True)


def test_step_across_the_linear_range_is_no_wrap():
    # all ones to all zeros with no falling edge between: fb jumped early, no cycle
    error, _, late, cycles, total, _, known, through = logic.decode(0x0000, True, 0, through=False)
    assert (int(error), int(cycles), int(total), bool(late), bool(through)) == (-15, 0, -15, False, False)
    # a linear early code to all ones: fb jumped late, no cycle
    error, _, late, cycles, total, *_ = logic.decode(0xFFFF, False, 0, through=False)
    assert (int(error), int(cycles), int(total), bool(late)) == (15, 0, 15, True)
    # the same jumps right after a falling-edge code are wraps
    assert int(logic.decode(0x0000, True, 0, through=True)[3]) == 1
    assert int(logic.decode(0xFFFF, False, 0, through=True)[3]) == -1


def test_dither_step_matches_the_gate_and_the_lfsr():
    state = np.arange(1, logic.LFSR_MASK + 1)
    for rate in range(4):
        gate, following, sign = logic.dither_step(state, np.full(state.size, rate))
        assert np.array_equal(gate, logic.dither_gate(state, rate))
        assert np.array_equal(following, logic.lfsr_step(state)[0])
        assert np.array_equal(sign, logic.lfsr_step(state)[1])


@pytest.mark.parametrize("state, rate", [(0, 1), (1 << 15, 1), (5, 4), (5, -1)])
def test_dither_step_refuses_garbled_fields(state, rate):
    with pytest.raises(ValueError):
        logic.dither_step(np.array([state]), np.array([rate]))
