"""Thermometer decode known answers"""

import pytest

from nenuphar.decode import bits, decode, decode_sequence


def thermometer(ones):
    return [1] * ones + [0] * (16 - ones)


# Rising-edge codes by number of ones
EXPECTED = {
    0: (-15, True), 1: (-13, False), 2: (-11, False), 3: (-9, False),
    4: (-7, False), 5: (-5, False), 6: (-3, False), 7: (-1, False),
    8: (1, False), 9: (3, False), 10: (5, False), 11: (7, False),
    12: (9, False), 13: (11, False), 14: (13, False), 15: (15, False),
    16: (15, True),
}


@pytest.mark.parametrize("ones", range(17))
def test_every_rising_code(ones):
    result = decode(thermometer(ones))
    assert (result.error, result.saturated) == EXPECTED[ones]


def test_integer_form_matches_list():
    for ones in range(17):
        assert decode((1 << ones) - 1) == decode(thermometer(ones))


def test_equal_edges_fall_between_seven_and_eight():
    assert decode(thermometer(7)).error == -1
    assert decode(thermometer(8)).error == 1


def test_no_zero_code():
    assert all(decode(thermometer(ones)).error != 0 for ones in range(17))


@pytest.mark.parametrize("taps, error", [
    ([1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0], -5),
    ([1, 1, 1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0], 1),
    ([1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0], 7),
    ([1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 1, 1], 15),
    ([0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0], -11),
])
def test_bubble_counts_ones(taps, error):
    result = decode(taps)
    assert result.error == error
    assert not result.saturated


FALLING = [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]


def test_falling_edge_starts_late():
    assert decode_sequence([FALLING]) == [(15, True)]


def test_falling_edge_follows_last_saturation():
    assert decode_sequence([thermometer(0), FALLING, FALLING]) == [(-15, True)] * 3
    assert decode_sequence([thermometer(16), FALLING]) == [(15, True)] * 2


def test_falling_edge_side_in_both_orders():
    early_then_late = decode_sequence([thermometer(0), FALLING, thermometer(16), FALLING])
    late_then_early = decode_sequence([thermometer(16), FALLING, thermometer(0), FALLING])
    assert [error for error, _ in early_then_late] == [-15, -15, 15, 15]
    assert [error for error, _ in late_then_early] == [15, 15, -15, -15]


def test_rising_code_sets_side():
    assert decode_sequence([thermometer(0), thermometer(3), FALLING])[-1] == (-15, True)
    assert decode_sequence([thermometer(0), thermometer(12), FALLING])[-1] == (15, True)
    assert decode_sequence([thermometer(16), thermometer(7), FALLING])[-1] == (-15, True)


@pytest.mark.parametrize("garbled", [
    [1] * 15,
    [1] * 17,
    [1, 1, 2, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0],
    [1, 1, -1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0],
    [1, 1, 0.5, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0],
    [1, 1, None, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0],
    "1110000000000000",
    1 << 16,
    -1,
    None,
    True,
    [],
])
def test_garbled_input_raises(garbled):
    with pytest.raises((ValueError, TypeError)):
        decode(garbled)


def test_bits_order():
    assert bits(0b1011) == [1, 1, 0, 1] + [0] * 12
