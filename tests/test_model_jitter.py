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
    densities, offsets = jitter.source_densities(table, {"divider": 0.0, "buffer": 0.0, "tdc": 0.0}, F_REF, 0.8e6,
                                                  step, ALPHA, BETA, offsets=np.array([1e5, 1e8]))
    closed = linear.closed_loop(ALPHA, BETA, F_REF, offsets)
    assert densities["tdc"] == pytest.approx(step ** 2 / 12 / (F_REF / 2) * np.abs(closed) ** 2, rel=1e-9)
    assert densities["tdc"][0] > 100 * densities["tdc"][1]
    open_loop = jitter.phase_to_time(jitter.dbc_to_phase(-100 - 20 * np.log10(offsets / 1e6)), 16 * F_REF)
    assert densities["ring"][0] < 0.01 * open_loop[0]
    assert densities["ring"][1] == pytest.approx(open_loop[1], rel=0.1)


def test_total_is_the_root_sum_of_squares():
    table = flat_table([-100.0] * OFFSETS.size, [-100.0] * OFFSETS.size)
    parts, _, _ = jitter.estimate(table, {"divider": 50e-15, "buffer": 50e-15, "tdc": 50e-15}, F_REF, 0.8e6, 10e-12,
                                  ALPHA, BETA, dither=1)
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
        jitter.estimate(table, {"buffer": 50e-15, "tdc": 50e-15}, F_REF, 0.8e6, 10e-12, ALPHA, BETA)
    with pytest.raises(ValueError):
        jitter.estimate(table, {"divider": 50e-15, "buffer": 50e-15}, F_REF, 0.8e6, 10e-12, ALPHA, BETA)
    with pytest.raises(ValueError):
        jitter.estimate(table, {"divider": 50e-15, "buffer": 50e-15, "tdc": 50e-15}, F_REF, 0.8e6, 10e-12, ALPHA,
                        BETA, dither=-1)
    del table["dac"]
    with pytest.raises(ValueError):
        jitter.estimate(table, {"divider": 50e-15, "buffer": 50e-15, "tdc": 50e-15}, F_REF, 0.8e6, 10e-12, ALPHA,
                        BETA)
    with pytest.raises(ValueError):
        jitter.carrier_noise({"ring": []}, 5e9, [1e6])


def test_parameter_file_noise_entries_are_checked():
    from model import params

    data = json.loads((params.CASES / "model_tt.json").read_text())
    paths = {"divider": 1e-13, "buffer": 1e-13, "tdc": 2e-13}
    good = dict(data, figures={**data["figures"], "dco_noise": {"value": flat_table([-100.0] * OFFSETS.size,
                                                                                  [-100.0] * OFFSETS.size)},
                               "path_jitter_s": {"value": paths}})
    corner = params.from_dict(good)
    assert corner.path_jitter == paths
    broken = dict(data, figures={**data["figures"], "dco_noise": {"value": {"ring": []}}})
    with pytest.raises(ValueError):
        params.from_dict(broken)
    for garbled in ({"divider": 1e-13, "buffer": 1e-13}, {**paths, "tdc": "fast"}, {**paths, "tdc": -1e-13},
                    {**paths, "tdc": float("nan")}):
        broken = dict(data, figures={**data["figures"], "path_jitter_s": {"value": garbled}})
        with pytest.raises(ValueError):
            params.from_dict(broken)


SILENT = {"divider": 0.0, "buffer": 0.0, "tdc": 0.0}


def quiet_table():
    return flat_table([-300.0] * OFFSETS.size, [-300.0] * OFFSETS.size)


def test_divider_jitter_reaches_the_tdc_input_whole():
    parts = jitter.tdc_input(quiet_table(), {**SILENT, "divider": 2e-12}, F_REF, 0.8e6, ALPHA, BETA)
    print(f"2 ps of divider jitter: {parts['total'] * 1e12:.4f} ps at the TDC input")
    assert parts["total"] >= 2e-12
    assert parts["total"] == pytest.approx(2e-12, rel=1e-3)
    assert parts["feedback"] == pytest.approx(2e-12, rel=1e-3)
    assert parts["path"] == 0


def test_tdc_path_and_divider_add_in_quadrature():
    parts = jitter.tdc_input(quiet_table(), {**SILENT, "divider": 2e-12, "tdc": 3e-12}, F_REF, 0.8e6, ALPHA, BETA)
    assert parts["tdc_path"] == 3e-12
    assert parts["path"] == 3e-12
    assert parts["feedback"] == pytest.approx(2e-12, rel=1e-3)
    assert parts["total"] == pytest.approx(math.sqrt(13) * 1e-12, rel=1e-3)


def test_reference_jitter_counts_in_the_total_alone():
    print("2 ps of reference jitter: whole at the TDC input, neither on fb nor on the TDC path")
    parts = jitter.tdc_input(quiet_table(), {**SILENT, "tdc": 3e-12}, F_REF, 0.8e6, ALPHA, BETA, reference=2e-12)
    assert parts["reference"] == 2e-12
    assert parts["feedback"] == pytest.approx(0, abs=1e-15)
    assert parts["total"] == pytest.approx(math.sqrt(13) * 1e-12, rel=1e-3)
    for garbled in (-1e-12, float("nan")):
        with pytest.raises(ValueError):
            jitter.tdc_input(quiet_table(), SILENT, F_REF, 0.8e6, ALPHA, BETA, reference=garbled)


def impulse_power(alpha, beta, cycles=4000):
    """Sum of squares of the TDC error's impulse response to one reference edge, 1 - H."""
    reference = np.zeros(cycles)
    reference[1] = 1.0
    output = linear.simulate(alpha, beta, reference)
    return float(np.sum((output - reference) ** 2))


@pytest.mark.parametrize("alpha, beta", [(ALPHA, BETA), (2 * ALPHA, BETA)])
def test_flat_ring_through_one_minus_h_gives_its_closed_form(alpha, beta):
    # White phase of the ring with a flat time density S over 0 to f_ref/2 has a variance of
    # S*f_ref/2 a sample, and 1 - H multiplies it by the impulse response's power.
    level = -120.0
    carrier = 16 * F_REF
    table = flat_table([level] * OFFSETS.size, [level] * OFFSETS.size)
    density = float(jitter.phase_to_time(jitter.dbc_to_phase(level), carrier))
    expected = math.sqrt(density * F_REF / 2 * impulse_power(alpha, beta))
    parts = jitter.tdc_input(table, SILENT, F_REF, 0.8e6, alpha, beta)
    print(f"alpha {alpha:.4f}: ring at the TDC input {parts['ring'] * 1e15:.2f} fs, closed form "
          f"{expected * 1e15:.2f} fs")
    assert parts["ring"] == pytest.approx(expected, rel=0.05)


def test_gain_dither_density_known_answer():
    # +-1 LSB white, each LSB moving the phase 0.2 ps a cycle: at f_ref/6, |2 sin(pi/6)| = 1
    density = jitter.dither_density(1, 0.2e-12, F_REF, [F_REF / 6])
    assert density[0] == pytest.approx((0.2e-12) ** 2 / (F_REF / 2))
    assert jitter.dither_density(2, 0.2e-12, F_REF, [F_REF / 6])[0] == pytest.approx(4 * density[0])


def test_gain_dither_adds_to_the_output_and_the_tdc_input():
    table = quiet_table()
    without, _, _ = jitter.estimate(table, SILENT, F_REF, 0.8e6, 10e-12, ALPHA, BETA, dither=0)
    with_dither, _, _ = jitter.estimate(table, SILENT, F_REF, 0.8e6, 10e-12, ALPHA, BETA, dither=1)
    print(f"gain dither of 1 LSB: {with_dither['gain_dither'] * 1e12:.3f} ps at the output")
    assert without["gain_dither"] < 1e-18
    assert 0.3e-12 < with_dither["gain_dither"] < 3e-12
    parts = jitter.tdc_input(table, SILENT, F_REF, 0.8e6, ALPHA, BETA, dither=1)
    assert parts["feedback"] == pytest.approx(0, abs=1e-15)
    assert parts["total"] == pytest.approx(parts["gain_dither"])


def test_tdc_path_is_low_passed_like_the_divider():
    densities, _ = jitter.source_densities(quiet_table(), {**SILENT, "tdc": 3e-12, "divider": 3e-12}, F_REF,
                                           0.8e6, 10e-12, ALPHA, BETA, offsets=np.array([1e5, 1e8]))
    assert np.allclose(densities["tdc_path"], densities["divider"])
    assert densities["tdc_path"][0] > 100 * densities["tdc_path"][1]


def test_tdc_input_refuses_missing_or_garbled_inputs():
    with pytest.raises(ValueError):
        jitter.tdc_input(quiet_table(), {"divider": 2e-12, "buffer": 0.0}, F_REF, 0.8e6, ALPHA, BETA)
    with pytest.raises(ValueError):
        jitter.tdc_input(quiet_table(), {**SILENT, "tdc": float("nan")}, F_REF, 0.8e6, ALPHA, BETA)
    with pytest.raises(ValueError):
        jitter.tdc_input({"carrier_hz": [4.8e9, 6.4e9]}, SILENT, F_REF, 0.8e6, ALPHA, BETA)
    short = quiet_table()
    short["offset_hz"] = OFFSETS[:30].tolist()
    short["ring"] = [row[:30] for row in short["ring"]]
    short["dac"] = [row[:30] for row in short["dac"]]
    with pytest.raises(ValueError):
        jitter.tdc_input(short, SILENT, F_REF, 0.8e6, ALPHA, BETA)
    with pytest.raises(ValueError):
        jitter.tdc_input(quiet_table(), SILENT, F_REF, 0.0, ALPHA, BETA)
