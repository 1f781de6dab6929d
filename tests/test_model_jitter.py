"""Jitter integration and the loop's noise transfers"""

import json
import math

import numpy as np
import pytest

from model import jitter, linear

F_REF = 400e6
ALPHA = 0.72 * 2 * math.pi * 5e6 / F_REF
BETA = ALPHA ** 2 / 4
OFFSETS = np.geomspace(1e4, 1e9, 51)


def flat_table(level_low, level_high):
    return {"offset_hz": OFFSETS.tolist(), "carrier_hz": [4.8e9, 6.4e9],
            "ring": [list(level_low), list(level_high)], "dac": [[-200.0] * OFFSETS.size] * 2}


def test_flat_density_integrates_to_its_width():
    assert jitter.integrate(OFFSETS, np.full(OFFSETS.size, 3e-30)) == pytest.approx(3e-30 * (1e8 - 1e5), rel=1e-3)


def test_inverse_square_density_integrates_to_its_closed_form():
    density = 2e-20 / OFFSETS ** 2
    assert jitter.integrate(OFFSETS, density) == pytest.approx(2e-20 * (1 / 1e5 - 1 / 1e8), rel=1e-3)


def test_rms_time_of_a_flat_density():
    assert jitter.rms_time(OFFSETS, np.full(OFFSETS.size, 1e-30), 1e6, 5e6) == pytest.approx(math.sqrt(4e-24), rel=1e-3)


def test_dbc_round_trip():
    s_time = jitter.phase_to_time(jitter.dbc_to_phase(-85.0), 6.4e9)
    assert jitter.time_to_dbc(s_time, 6.4e9) == pytest.approx(-85.0)
    assert jitter.dbc_to_phase(-85.0) == pytest.approx(2 * 10 ** -8.5)


def test_carrier_noise_between_the_ends():
    table = flat_table(-100 - 20 * np.log10(OFFSETS / 1e6), -90 - 20 * np.log10(OFFSETS / 1e6))
    middle = jitter.carrier_noise(table, 5.6e9, [1e6])["ring"][0]
    assert 10 * np.log10(middle / 2) == pytest.approx(-95.0, abs=1e-6)
    with pytest.raises(ValueError):
        jitter.carrier_noise(table, 7e9, [1e6])


def test_ring_noise_is_high_passed_and_tdc_low_passed():
    table = flat_table(-100 - 20 * np.log10(OFFSETS / 1e6), -100 - 20 * np.log10(OFFSETS / 1e6))
    step = 10e-12
    densities, offsets = jitter.source_densities(table, {"divider": 0.0, "buffer": 0.0}, F_REF, 0.8e6, step,
                                                  ALPHA, BETA, offsets=np.array([1e5, 1e8]))
    closed = linear.closed_loop(ALPHA, BETA, F_REF, offsets)
    assert densities["tdc"] == pytest.approx(step ** 2 / 12 / (F_REF / 2) * np.abs(closed) ** 2, rel=1e-9)
    assert densities["tdc"][0] > 100 * densities["tdc"][1]
    open_loop = jitter.phase_to_time(jitter.dbc_to_phase(-100 - 20 * np.log10(offsets / 1e6)), 16 * F_REF)
    assert densities["ring"][0] < 0.01 * open_loop[0]
    assert densities["ring"][1] == pytest.approx(open_loop[1], rel=0.1)


def test_total_is_the_root_sum_of_squares():
    table = flat_table([-100.0] * OFFSETS.size, [-100.0] * OFFSETS.size)
    parts, _, _ = jitter.estimate(table, {"divider": 50e-15, "buffer": 50e-15}, F_REF, 0.8e6, 10e-12, ALPHA, BETA)
    sources = [parts[name] for name in jitter.SOURCES]
    assert parts["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in sources)))
    assert all(value > 0 for value in sources)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(ValueError):
        jitter.integrate([], [])
    with pytest.raises(ValueError):
        jitter.integrate(OFFSETS, np.full(OFFSETS.size, np.nan))
    with pytest.raises(ValueError):
        jitter.integrate(OFFSETS, np.full(OFFSETS.size, -1e-30))
    with pytest.raises(ValueError):
        jitter.integrate(OFFSETS[20:], np.full(OFFSETS.size - 20, 1e-30))
    table = flat_table([-100.0] * OFFSETS.size, [-100.0] * OFFSETS.size)
    with pytest.raises(ValueError):
        jitter.estimate(table, {"buffer": 50e-15}, F_REF, 0.8e6, 10e-12, ALPHA, BETA)
    del table["dac"]
    with pytest.raises(ValueError):
        jitter.estimate(table, {"divider": 50e-15, "buffer": 50e-15}, F_REF, 0.8e6, 10e-12, ALPHA, BETA)
    with pytest.raises(ValueError):
        jitter.carrier_noise({"ring": []}, 5e9, [1e6])


def test_parameter_file_noise_entries_are_checked():
    from model import params

    data = json.loads((params.CASES / "model_tt.json").read_text())
    good = dict(data, figures={**data["figures"], "dco_noise": {"value": flat_table([-100.0] * OFFSETS.size,
                                                                                  [-100.0] * OFFSETS.size)},
                               "path_jitter_s": {"value": {"divider": 1e-13, "buffer": 1e-13}}})
    corner = params.from_dict(good)
    assert corner.path_jitter == {"divider": 1e-13, "buffer": 1e-13}
    broken = dict(data, figures={**data["figures"], "dco_noise": {"value": {"ring": []}}})
    with pytest.raises(ValueError):
        params.from_dict(broken)
    broken = dict(data, figures={**data["figures"], "path_jitter_s": {"value": {"divider": 1e-13}}})
    with pytest.raises(ValueError):
        params.from_dict(broken)
