"""Fine DAC weights, code steps and monotonicity"""

import json
import math

import numpy as np
import pytest

from nenuphar import measure_dac

UNIT = 2e-7
BINARY = [2.0 ** bit for bit in range(10)]


def currents(weights, unit=UNIT):
    return [weight * unit for weight in weights]


def with_bit(bit, weight):
    weights = list(BINARY)
    weights[bit] = weight
    return weights


def dnl_at(weights, code):
    """DNL of one code step worked out by hand from the levels of the two codes."""
    level = lambda value: sum(weight for bit, weight in enumerate(weights) if (value >> bit) & 1)  # noqa: E731
    return (level(code + 1) - level(code)) / (sum(weights) / 1023) - 1


# weights
def test_binary_currents_give_binary_weights():
    off = [1e-10] * 10
    on = [value + 1e-10 for value in currents(BINARY)]
    weights = measure_dac.weights(measure_dac.bit_steps(on, off))
    assert weights == pytest.approx(BINARY, rel=1e-9)
    assert np.max(np.abs(measure_dac.dnl(weights))) < 1e-9
    assert measure_dac.midscale_step(weights) == pytest.approx(1.0, rel=1e-9)
    assert measure_dac.backward(weights) == []


def test_off_current_is_taken_off_each_bit():
    on = currents(BINARY)
    off = [0.0] * 9 + [256 * UNIT]
    steps = measure_dac.bit_steps(on, off)
    assert steps[9] == pytest.approx(256 * UNIT)
    assert measure_dac.weights(steps)[9] == pytest.approx(256 * 1023 / 767)


def test_doubled_weight_known_answer():
    weights = with_bit(3, 16.0)
    errors = measure_dac.dnl(measure_dac.weights(currents(weights)))
    assert errors[7] == pytest.approx((16 - 7) / (1031 / 1023) - 1, rel=1e-12)
    assert errors[7] == pytest.approx(dnl_at(weights, 7), rel=1e-12)
    # every carry above bit 3 steps back by the same 8 LSB, slightly more once normalised
    assert measure_dac.worst(errors) == (15, pytest.approx((16 - 23) / (1031 / 1023) - 1, rel=1e-12))


def test_halved_top_bit_steps_back_at_midscale():
    weights = measure_dac.weights(currents(with_bit(9, 256.0)))
    step = measure_dac.midscale_step(weights)
    assert step == pytest.approx((256 - 511) / (767 / 1023), rel=1e-12)
    assert measure_dac.backward(weights) == [511]


# planted non-monotonic carry
def test_planted_carry_is_found_and_named():
    # 1.5 LSB moved from bit 8 to bit 9: 255 to 256 steps back by half an LSB, and 511 to 512
    # takes the opposite error twice over
    weights = list(BINARY)
    weights[8] -= 1.5
    weights[9] += 1.5
    found = measure_dac.summary(measure_dac.weights(currents(weights)))
    assert not found["monotonic"]
    assert found["backward_codes"] == [255, 767]
    assert found["backward_steps"] == 2
    assert found["dnl_worst_code"] == 511
    assert found["dnl_worst_lsb"] == pytest.approx(3.0, rel=1e-9)
    assert found["midscale_step_lsb"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("low_error, high_error, code", [(2.0, 0.5, 31), (0.5, 2.0, 255)])
def test_worst_step_in_either_order(low_error, high_error, code):
    # Each error moves weight from one bit to the next, so the full scale stays 1023 and only
    # the two carries of each pair move: +e at the lower bit's carry, -2e at the upper's.
    weights = list(BINARY)
    weights[4] += low_error
    weights[5] -= low_error
    weights[7] += high_error
    weights[8] -= high_error
    errors = measure_dac.dnl(measure_dac.weights(currents(weights)))
    assert errors[15] == pytest.approx(low_error, rel=1e-9)
    assert errors[127] == pytest.approx(high_error, rel=1e-9)
    assert measure_dac.worst(errors) == (code, pytest.approx(-4.0, rel=1e-9))


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_worst_seed_in_either_order(order):
    small = measure_dac.weights(currents(with_bit(6, 65.0)))
    large = measure_dac.weights(currents(with_bit(9, 520.0)))
    tables = {seed: (large if seed == 7 else small) for seed in order}
    seed, code, value = measure_dac.worst_over(tables)
    assert (seed, code) == (7, 511)
    assert value == pytest.approx(dnl_at(with_bit(9, 520.0), 511), rel=1e-12)


# swapped sign
def test_swapped_on_and_off_fail():
    with pytest.raises(ValueError, match="does not raise"):
        measure_dac.bit_steps([1e-10] * 10, currents(BINARY))


def test_reversed_ammeters_fail():
    with pytest.raises(ValueError):
        measure_dac.bit_steps([-value for value in currents(BINARY)], [0.0] * 10)


def test_one_bit_that_does_not_rise_is_named():
    on = currents(BINARY)
    on[5] = 0.0
    with pytest.raises(ValueError, match="bit 5"):
        measure_dac.bit_steps(on, [0.0] * 10)


# missing or garbled input
@pytest.mark.parametrize("values", [
    currents(BINARY)[:9],
    currents(BINARY) + [UNIT],
    currents(BINARY)[:9] + [math.nan],
    currents(BINARY)[:9] + ["1e-4"],
    currents(BINARY)[:9] + [None],
    "1 2 3",
    {bit: UNIT for bit in range(10)},
])
def test_garbled_currents_fail(values):
    with pytest.raises((ValueError, TypeError)):
        measure_dac.bit_steps(values, [0.0] * 10)


def test_printed_currents_need_every_bit():
    values = {f"all_bit{bit}": UNIT for bit in range(10)}
    assert measure_dac.bit_currents(values, "all")[9] == UNIT
    del values["all_bit7"]
    with pytest.raises(ValueError, match="all_bit7"):
        measure_dac.bit_currents(values, "all")


@pytest.mark.parametrize("errors", [[], [math.nan, 1.0], [[0.1, 0.2]]])
def test_worst_of_garbled_errors_fails(errors):
    with pytest.raises(ValueError):
        measure_dac.worst(errors)


def test_worst_over_no_seeds_fails():
    with pytest.raises(ValueError):
        measure_dac.worst_over({})


# weight tables
def table():
    steps = np.array(currents(with_bit(2, 4.5)))
    return {"seed": 4, "sigma_vt_mv": 12.0, "vring_v": 0.445, "k_hz_per_a": 3.7e12,
            "bit_current_a": steps.tolist(), "weights_lsb": measure_dac.weights(steps).tolist(),
            "weights_hz": (steps * 3.7e12).tolist()}


def test_table_round_trip(tmp_path):
    path = measure_dac.write_table(tmp_path / "dac_seed4.json", table())
    found = measure_dac.read_table(path)
    assert found["weights_hz"][2] == pytest.approx(4.5 * UNIT * 3.7e12)
    assert found["weights_lsb"] == pytest.approx(table()["weights_lsb"])


@pytest.mark.parametrize("change", [
    lambda item: item.pop("k_hz_per_a"),
    lambda item: item.update(k_hz_per_a=-3.7e12),
    lambda item: item.update(weights_hz=[2 * value for value in item["weights_hz"]]),
    lambda item: item.update(weights_lsb=list(reversed(item["weights_lsb"]))),
    lambda item: item.update(bit_current_a=item["bit_current_a"][:9]),
])
def test_garbled_table_fails(tmp_path, change):
    item = table()
    change(item)
    path = tmp_path / "dac_seed4.json"
    path.write_text(json.dumps(item))
    with pytest.raises((ValueError, TypeError)):
        measure_dac.read_table(path)


def test_unreadable_table_fails(tmp_path):
    path = tmp_path / "dac_seed4.json"
    path.write_text('{"seed": 4, "weights_lsb": [1, 2')
    with pytest.raises(ValueError):
        measure_dac.read_table(path)


# window ends under mismatch
def test_window_ends_known_answer():
    low = {0: 1.10, 1: 0.95}
    high = {0: 1.10, 1: 0.95}
    (low_seed, slowest), (high_seed, fastest) = measure_dac.window_ends(4e9, 10e9, 0.8, low, high)
    assert low_seed == 0 and slowest == pytest.approx(4.32e9, rel=1e-12)
    assert high_seed == 1 and fastest == pytest.approx(9.6e9, rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_window_ends_worst_seed_in_either_order(order):
    low = {seed: {0: 1.02, 1: 1.07}[seed] for seed in order}
    high = {seed: {0: 0.97, 1: 0.99}[seed] for seed in order}
    (low_seed, slowest), (high_seed, fastest) = measure_dac.window_ends(4e9, 10e9, 1.0, low, high)
    assert low_seed == 1 and slowest == pytest.approx(4.28e9)
    assert high_seed == 0 and fastest == pytest.approx(9.7e9)


def test_window_ends_follow_the_sensitivity():
    (_, once), _ = measure_dac.window_ends(4e9, 10e9, 0.5, {0: 1.1}, {0: 1.0})
    (_, twice), _ = measure_dac.window_ends(4e9, 10e9, 1.0, {0: 1.1}, {0: 1.0})
    assert once == pytest.approx(4.2e9) and twice == pytest.approx(4.4e9)


@pytest.mark.parametrize("slowest, fastest, sensitivity, low, high", [
    (4e9, 10e9, 0.8, {}, {}),
    (4e9, 10e9, 0.8, {0: -1.0}, {0: 1.0}),
    (4e9, 10e9, 0.8, {0: float("nan")}, {0: 1.0}),
    (4e9, 10e9, 0.8, {0: 1.0}, {1: 1.0}),
    (10e9, 4e9, 0.8, {0: 1.0}, {0: 1.0}),
    (4e9, 10e9, 0.0, {0: 1.0}, {0: 1.0}),
    (4e9, 10e9, 0.8, {0: "1.0"}, {0: 1.0}),
])
def test_window_ends_garbled_input_fails(slowest, fastest, sensitivity, low, high):
    with pytest.raises(ValueError):
        measure_dac.window_ends(slowest, fastest, sensitivity, low, high)


# major carries and their spread over seeds
def test_carry_steps_known_answer():
    # 2 LSB moved from bit 7 to bit 9: 127 to 128 steps by 1 - 2, 255 to 256 and 767 to 768 by
    # 1 + 2 and 511 to 512 by 1 + 4
    weights = list(BINARY)
    weights[7] -= 2.0
    weights[9] += 2.0
    steps = measure_dac.carry_steps(weights)
    assert list(steps) == [127, 255, 511, 767]
    assert steps[127] == pytest.approx(-1.0, rel=1e-12)
    assert steps[255] == pytest.approx(3.0, rel=1e-12)
    assert steps[511] == pytest.approx(5.0, rel=1e-12)
    assert steps[767] == pytest.approx(3.0, rel=1e-12)
    assert steps[511] == pytest.approx(dnl_at(weights, 511) + 1, rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_carry_seed_in_either_order(order):
    mild, strong = with_bit(9, 512.5), with_bit(8, 254.0)
    tables = {("mild", "strong")[index]: (mild, strong)[index] for index in order}
    seed, steps = measure_dac.worst_carry(tables)
    assert seed == "strong"
    assert steps[255] == pytest.approx(dnl_at(strong, 255) + 1, rel=1e-12)
    assert steps[511] == pytest.approx(dnl_at(strong, 511) + 1, rel=1e-12)


def test_step_spread_known_answer():
    assert measure_dac.step_spread([0.5, 1.5]) == pytest.approx(math.sqrt(0.5), rel=1e-12)
    assert measure_dac.step_spread([1.5, 0.5, 1.0]) == pytest.approx(0.5, rel=1e-12)
    # doubling every error doubles the spread
    assert measure_dac.step_spread([0.0, 2.0, 1.0]) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("steps", [[], [1.0], [1.0, float("nan")], [1.0, "2"], "12", {0: 1.0, 1: 2.0}, [1.0, None]])
def test_step_spread_garbled_input_fails(steps):
    with pytest.raises((ValueError, TypeError)):
        measure_dac.step_spread(steps)


@pytest.mark.parametrize("tables", [{}, [], {0: BINARY[:9]}, {0: [float("nan")] * 10}])
def test_worst_carry_garbled_input_fails(tables):
    with pytest.raises((ValueError, TypeError)):
        measure_dac.worst_carry(tables)
