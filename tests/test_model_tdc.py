"""TDC codes of the model for known fb phases"""

import numpy as np
import pytest

from model import logic
from model.params import corner
from model.plant import Sampler, reference_edges, tdc_code

F_REF = 400e6
PERIOD = 1 / F_REF


@pytest.fixture(scope="module")
def tt():
    return corner("tt")


def code_at(corner, skew, edge=4):
    edges = reference_edges(F_REF, 12)
    return int(tdc_code(np.array([edge * PERIOD + skew]), edges, corner.thresholds, PERIOD)[0])


def ones(code):
    return bin(code).count("1")


def test_mid_rise_boundary_sits_at_the_offset(tt):
    assert tt.offset == pytest.approx(0.79e-12)
    assert code_at(tt, tt.offset - 0.05e-12) == 0x007F
    assert code_at(tt, tt.offset + 0.05e-12) == 0x00FF
    assert ones(code_at(tt, 0.0)) == 7


def test_one_step_is_one_code(tt):
    assert ones(code_at(tt, tt.offset + 1.5 * tt.step)) == 9
    assert ones(code_at(tt, tt.offset - 1.5 * tt.step)) == 6


def test_saturates_both_ways(tt):
    assert code_at(tt, tt.thresholds[0] - 1e-12) == 0x0000
    assert code_at(tt, tt.thresholds[-1] + 1e-12) == 0xFFFF


def test_falling_edge_pattern_near_half_a_period(tt):
    for skew in (PERIOD / 2, -PERIOD / 2):
        code = code_at(tt, skew)
        assert code & 1 == 0 and code >> 15 == 1


def wrapped_totals(corner, skews):
    late, cycles, known, through = True, 0, False, False
    totals = []
    for k, skew in enumerate(skews):
        code = code_at(corner, skew, edge=4 + k % 4)
        _, _, late, cycles, total, _, known, through = logic.decode(code, late, cycles, known, through)
        totals.append(int(total))
    return totals, int(cycles)


def test_drift_late_through_a_cycle_counts_up(tt):
    skews = np.arange(0, 1.2 * PERIOD, 25e-12)
    totals, cycles = wrapped_totals(tt, skews)
    assert cycles == 1
    assert totals[-1] > 15
    assert all(b >= a for a, b in zip(totals, totals[1:]))


def test_drift_early_through_a_cycle_counts_down(tt):
    skews = -np.arange(0, 1.2 * PERIOD, 25e-12) + 5e-12
    totals, cycles = wrapped_totals(tt, skews)
    assert cycles == -1
    assert totals[-1] < -15
    assert all(b <= a for a, b in zip(totals, totals[1:]))


@pytest.mark.parametrize("ascending", [True, False])
def test_sampler_gives_the_codes_of_tdc_code(ascending):
    rng = np.random.default_rng(3)
    batch, count = 200, 40
    f_ref = rng.choice([300e6, 350e6, 400e6], batch)
    edges = reference_edges(f_ref, count, batch, 2e-12, first=100)
    thresholds = rng.normal(0, 60e-12, (batch, 16))
    if ascending:
        thresholds.sort(axis=1)
    sampler = Sampler(thresholds, 1 / f_ref)

    # sweep fb over the window and past both ends, with steps across a whole cycle
    for position in np.linspace(-3, count + 3, 60):
        time = edges[:, 0] + position / f_ref + rng.normal(0, 1e-9, batch)
        assert np.array_equal(sampler.code(time, edges), tdc_code(time, edges, thresholds, 1 / f_ref))
