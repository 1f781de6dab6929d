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



def made_up_table():
    return np.array([[ring(band, 0.0), ring(band, 1.0)] for band in range(64)])


def test_locked_code_known_answer():
    print("band search's band and the fine code for 6.4 GHz on a made-up ring")
    table = made_up_table()
    band, fine, fraction = parameters.locked_code(table, BINARY, 6.4e9)
    middle = table[:, 0] + MID * (table[:, 1] - table[:, 0])
    assert middle[band] >= 6.4e9 > middle[band + 1]
    assert table[band, 0] + fraction * (table[band, 1] - table[band, 0]) == pytest.approx(6.4e9, abs=0.5 * 0.13 * 6.4e9 / 1023)
    assert fraction == pytest.approx(fine / 1023)


def test_locked_code_follows_a_heavy_bit():
    print("a heavy top bit shrinks the lower codes, so 45% of the band's range needs a higher code")
    table = made_up_table()
    band, _, _ = parameters.locked_code(table, BINARY, 6.4e9)
    target = table[band, 0] + 0.45 * (table[band, 1] - table[band, 0])
    found, binary, _ = parameters.locked_code(table, BINARY, target)
    heavy = BINARY.copy()
    heavy[9] *= 1.2
    same, raised, fraction = parameters.locked_code(table, heavy, target)
    assert found == same == band
    assert binary == round(0.45 * 1023)
    assert raised == round(0.45 * (1023 + 0.2 * 512))
    assert fraction == pytest.approx(0.45, abs=1e-3)


def test_locked_code_halving_the_target_picks_a_slower_band():
    print("half the target frequency lands in a higher band")
    table = made_up_table()
    fast, _, _ = parameters.locked_code(table, BINARY, 6.4e9)
    slow, _, _ = parameters.locked_code(table, BINARY, 3.2e9)
    assert slow > fast


@pytest.mark.parametrize("target", [20e9, 1e9])
def test_locked_code_out_of_reach(target):
    print(f"{target / 1e9:g} GHz is out of the table's reach")
    with pytest.raises(ValueError):
        parameters.locked_code(made_up_table(), BINARY, target)


def test_locked_code_refuses_garbled_table():
    with pytest.raises(ValueError):
        parameters.locked_code(made_up_table()[:10], BINARY, 6.4e9)
    with pytest.raises(ValueError):
        parameters.locked_code(made_up_table(), BINARY[:9], 6.4e9)


def test_measured_code_agrees_with_the_table():
    print("over the measured bands alone, the code for 6.4 GHz is the table's")
    table = made_up_table()
    ends = {band: tuple(table[band]) for band in range(10, 30)}
    assert parameters.measured_code(ends, BINARY, 6.4e9) == parameters.locked_code(table, BINARY, 6.4e9)


def test_measured_code_ignores_the_bands_left_out():
    print("a band outside the measured ones is never picked")
    table = made_up_table()
    band, _, _ = parameters.locked_code(table, BINARY, 6.4e9)
    ends = {other: tuple(table[other]) for other in range(band - 6, band)}
    picked, fine, fraction = parameters.measured_code(ends, BINARY, 6.4e9)
    assert picked == band - 1
    assert fine < 512
    low, high = table[picked]
    assert low + fraction * (high - low) == pytest.approx(6.4e9, abs=0.13 * 6.4e9 / 1023)


def test_measured_code_refuses_garbled_ends():
    with pytest.raises(ValueError):
        parameters.measured_code({}, BINARY, 6.4e9)
    with pytest.raises(ValueError):
        parameters.measured_code({3: (5.6e9, 5.0e9)}, BINARY, 5.3e9)
    with pytest.raises(ValueError):
        parameters.measured_code({3: (5.0e9, 5.6e9)}, BINARY[:9], 5.3e9)
