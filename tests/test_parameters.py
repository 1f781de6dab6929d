"""Model parameters from block measurements"""

import numpy as np
import pytest

from nenuphar import parameters

BINARY = 2.0 ** np.arange(10)
MID = 512 / 1023


def ring(band, fine_fraction, top=10e9, growth=0.035, reach=0.13):
    """A made-up ring: period linear in band, frequency linear in the fine fraction."""
    low = top / (1 + growth * band)
    return low * (1 + reach * fine_fraction)


def ends_of(bands):
    return {band: (ring(band, 0.0), ring(band, 1.0)) for band in bands}


def test_kdco_known_answer():
    print("K_DCO of bands that reach 4.8 to 6.4 GHz")
    gains = parameters.kdco({10: (5.0e9, 5.6e9), 11: (4.9e9, 5.5e9), 40: (3.0e9, 3.4e9)})
    assert set(gains) == {10, 11}
    assert gains[10] == pytest.approx(0.6e9 / 1023)


def test_kdco_factor_of_two():
    print("doubling the fine range doubles K_DCO")
    single = parameters.kdco({5: (5.0e9, 5.5e9)})[5]
    double = parameters.kdco({5: (5.0e9, 6.0e9)})[5]
    assert double == pytest.approx(2 * single)


def test_band_ends_refuse_swapped_fine():
    print("fine 1023 below fine 0 is a swapped pair")
    with pytest.raises(ValueError, match="not above"):
        parameters.band_ends({3: (5.6e9, 5.0e9)})


def test_band_ends_refuse_swapped_band_order():
    print("a higher band that is faster is a swapped order")
    with pytest.raises(ValueError, match="not slower"):
        parameters.band_ends({3: (5.0e9, 5.6e9), 4: (5.2e9, 5.8e9)})


@pytest.mark.parametrize("garbled", [{}, {2: (5e9,)}, {2: (float("nan"), 5e9)}, {2: "5e9 6e9"},
                                     {70: (5e9, 6e9)}, {2: (-5e9, 6e9)}, [(5e9, 6e9)]])
def test_band_ends_refuse_garbled(garbled):
    print(f"garbled band ends {garbled!r}")
    with pytest.raises((ValueError, TypeError)):
        parameters.band_ends(garbled)


def test_no_band_in_window_fails():
    print("no measured band reaches the window")
    with pytest.raises(ValueError, match="no measured band"):
        parameters.kdco({60: (3.0e9, 3.3e9)})


def test_dac_weights_binary():
    print("ideal binary DAC gives 1, 2, 4 ... 512 LSB")
    zero = 1e-3
    unit = 2e-7
    weights = parameters.dac_weights(zero, [zero + unit * 2 ** bit for bit in range(10)])
    assert weights == pytest.approx(BINARY)


def test_dac_weights_show_a_heavy_bit():
    print("a top bit 1% heavy shows as a major-carry DNL")
    unit = 2e-7
    single = [1e-3 + unit * 2 ** bit for bit in range(10)]
    single[9] = 1e-3 + unit * 512 * 1.01
    weights = parameters.dac_weights(1e-3, single)
    assert weights[9] / weights[8] == pytest.approx(2 * 1.01)
    dnl = parameters.dac_dnl(weights)
    assert np.argmax(np.abs(dnl)) == 511
    assert dnl[511] == pytest.approx(5.1 * 1023 / 1028.12, rel=0.02)


def test_dac_weights_factor_of_two_cancels():
    print("weights are relative, so doubling every current step leaves them")
    single = [1e-3 + 2e-7 * 2 ** bit for bit in range(10)]
    doubled = [1e-3 + 4e-7 * 2 ** bit for bit in range(10)]
    assert parameters.dac_weights(1e-3, single) == pytest.approx(parameters.dac_weights(1e-3, doubled))


def test_dac_weights_refuse_swapped_sign():
    print("currents that fall with the code are a swapped sign")
    with pytest.raises(ValueError, match="does not raise"):
        parameters.dac_weights(1e-3, [1e-3 - 2e-7 * 2 ** bit for bit in range(10)])


@pytest.mark.parametrize("single", [[1.1e-3] * 9, "currents", [1.1e-3] * 9 + [None], [1.1e-3] * 9 + [float("inf")]])
def test_dac_weights_refuse_garbled(single):
    print(f"garbled bit currents {single!r}")
    with pytest.raises((ValueError, TypeError)):
        parameters.dac_weights(1e-3, single)


def test_midscale_fit_known_ring():
    print("the fit gives back a ring whose period is linear in band")
    points = {band: ring(band, MID) for band in (0, 13, 25, 38, 50, 63)}
    fit = parameters.midscale_fit(points)
    assert fit(31) == pytest.approx(ring(31, MID), rel=1e-9)
    assert fit(7) == pytest.approx(ring(7, MID), rel=1e-9)


def test_midscale_fit_refuses_rising_frequency():
    print("frequency rising with band is a swapped order")
    points = {band: ring(63 - band, MID) for band in (0, 13, 25, 38, 50, 63)}
    with pytest.raises(ValueError, match="must fall"):
        parameters.midscale_fit(points)


def test_midscale_fit_needs_points():
    print("four points are too few for a cubic")
    with pytest.raises(ValueError, match="at least"):
        parameters.midscale_fit({band: ring(band, MID) for band in (0, 20, 40, 63)})


def test_band_table_fills_unmeasured_bands():
    print("band table: measured ends kept, others from the fit")
    midscale = {band: ring(band, MID) for band in (0, 13, 25, 38, 50, 63)}
    table, measured = parameters.band_table(ends_of(range(15, 30)), midscale, BINARY)
    assert measured == set(range(15, 30))
    assert table.shape == (64, 2)
    assert table[20] == pytest.approx([ring(20, 0), ring(20, 1)])
    assert table[45] == pytest.approx([ring(45, 0), ring(45, 1)], rel=1e-6)
    assert table[2] == pytest.approx([ring(2, 0), ring(2, 1)], rel=1e-6)


def test_band_table_refuses_disagreeing_fit():
    print("measured ends twice as fast as the mid-scale fit break the table")
    midscale = {band: ring(band, MID) for band in (0, 13, 25, 38, 50, 63)}
    ends = {band: (2 * low, 2 * high) for band, (low, high) in ends_of(range(15, 30)).items()}
    with pytest.raises(ValueError):
        parameters.band_table(ends, midscale, BINARY)


def test_tdc_thresholds_known_line():
    print("uniform 10 ps taps and a 1 ps offset")
    taps = [200e-12 + 10e-12 * index for index in range(16)]
    thresholds = parameters.tdc_thresholds(taps, 1e-12)
    assert thresholds[7] == pytest.approx(1e-12)
    assert thresholds[0] == pytest.approx(-69e-12)
    assert thresholds[15] == pytest.approx(81e-12)
    assert np.diff(thresholds) == pytest.approx([10e-12] * 15)


def test_tdc_thresholds_factor_of_two():
    print("taps twice as far apart give thresholds twice as far apart")
    single = parameters.tdc_thresholds([10e-12 * index for index in range(16)], 0.0)
    double = parameters.tdc_thresholds([20e-12 * index for index in range(16)], 0.0)
    assert double == pytest.approx(2 * single)


def test_tdc_thresholds_offset_sign():
    print("a positive offset moves every threshold later")
    taps = [10e-12 * index for index in range(16)]
    later = parameters.tdc_thresholds(taps, 3e-12) - parameters.tdc_thresholds(taps, -3e-12)
    assert later == pytest.approx([6e-12] * 16)


def test_tdc_thresholds_refuse_swapped_taps():
    print("taps in reverse order fail")
    with pytest.raises(ValueError, match="does not cross after"):
        parameters.tdc_thresholds([10e-12 * (15 - index) for index in range(16)], 0.0)


@pytest.mark.parametrize("taps", [[1e-12] * 15, "taps", [10e-12 * index for index in range(15)] + [None]])
def test_tdc_thresholds_refuse_garbled(taps):
    print(f"garbled taps {taps!r}")
    with pytest.raises((ValueError, TypeError)):
        parameters.tdc_thresholds(taps, 0.0)


def test_first_edge_error_known_late():
    print("first fb edge 30 ps after the reference edge that follows the wake edge")
    period = 2.5e-9
    reference = 0.4e-9 + period * np.arange(0, 4)
    feedback = reference[1:] + 30e-12
    assert parameters.first_edge_error(reference, feedback, 0.4e-9, period) == pytest.approx(30e-12)


def test_first_edge_error_sign_early():
    print("an early first edge is negative")
    period = 3.333e-9
    reference = 0.4e-9 + period * np.arange(0, 4)
    feedback = reference[1:] - 45e-12
    assert parameters.first_edge_error(reference, feedback, 0.4e-9, period) == pytest.approx(-45e-12)


def test_first_edge_error_ignores_the_wake_edge():
    print("an fb edge just after the wake edge pairs with the next reference edge and is refused")
    period = 2.5e-9
    reference = 0.4e-9 + period * np.arange(0, 3)
    with pytest.raises(ValueError, match="from the nearest"):
        parameters.first_edge_error(reference, [0.45e-9], 0.4e-9, period)


@pytest.mark.parametrize("feedback", [[], [float("nan")], [0.3e-9]])
def test_first_edge_error_refuses_missing_edges(feedback):
    print(f"feedback edges {feedback!r}")
    reference = 0.4e-9 + 2.5e-9 * np.arange(0, 3)
    with pytest.raises(ValueError):
        parameters.first_edge_error(reference, feedback, 0.4e-9, 2.5e-9)


def test_worst_magnitude_both_orders():
    print("worst restart error in both orders, sign kept")
    assert parameters.worst_magnitude([20e-12, -35e-12]) == pytest.approx(-35e-12)
    assert parameters.worst_magnitude([-35e-12, 20e-12]) == pytest.approx(-35e-12)
    assert parameters.worst_magnitude([41e-12, -12e-12]) == pytest.approx(41e-12)
    assert parameters.worst_magnitude([-12e-12, 41e-12]) == pytest.approx(41e-12)


@pytest.mark.parametrize("values", [[], "1", [1.0, float("nan")], [None]])
def test_worst_magnitude_refuses_garbled(values):
    with pytest.raises((ValueError, TypeError)):
        parameters.worst_magnitude(values)

