"""Impulse sensitivity and ring phase noise from synthetic runs"""

import math

import numpy as np
import pytest

from nenuphar import isf, ring_noise
from nenuphar.phase import BadWaveform

PERIOD = 156e-12
SETTLE = 3
WINDOW = 4


def kicked_edges(delays, phase=0.3, first=40e-12):
    """Edges of a clean clock whose edges move by delays[k] from kick k on, and the kick times."""
    kicks = isf.kick_times(first + (WINDOW + phase) * PERIOD, PERIOD, len(delays), SETTLE + WINDOW)
    count = int((kicks[-1] - first) / PERIOD) + SETTLE + WINDOW + 3
    edges = first + np.arange(count) * PERIOD
    for kick, delay in zip(kicks, delays):
        edges[edges > kick] += delay
    return edges, kicks


def test_known_delay_per_kick_both_signs():
    delays = np.array([0.30, -0.15, 0.60, 0.0, -0.45]) * 1e-12
    edges, kicks = kicked_edges(delays)
    measured = isf.lasting_delays(edges, kicks, SETTLE, WINDOW)
    assert measured == pytest.approx(delays, abs=1e-16)


def test_late_edges_give_negative_sensitivity():
    edges, kicks = kicked_edges([0.5e-12, -0.25e-12])
    values = isf.sensitivity(isf.lasting_delays(edges, kicks, SETTLE, WINDOW), PERIOD, 1e-15)
    expected = -2 * math.pi * np.array([0.5e-12, -0.25e-12]) / PERIOD / 1e-15
    assert values == pytest.approx(expected, rel=1e-6)
    assert values[0] < 0 < values[1]


def test_kick_phase_after_node_crossing():
    node = 10e-12 + np.arange(50) * PERIOD
    kicks = node[[5, 20]] + np.array([0.25, 0.8]) * PERIOD
    assert isf.kick_phases(node, kicks) == pytest.approx([0.25, 0.8], abs=1e-9)


def test_golden_schedule_covers_the_cycle():
    kicks = isf.kick_times(0.0, PERIOD, 20, 7)
    phases = np.sort(np.mod(kicks / PERIOD, 1))
    gaps = np.diff(np.concatenate((phases, [phases[0] + 1])))
    assert gaps.max() < 0.1


def test_mean_and_rms_of_a_known_function():
    phases = np.mod(np.arange(24) * isf.PHASE_STEP, 1)
    values = 0.2 + 0.8 * np.cos(2 * np.pi * phases)
    mean, rms = isf.mean_and_rms(phases, values)
    assert mean == pytest.approx(0.2, abs=0.01)
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 0.8 ** 2 / 2), rel=0.02)


def test_white_and_flicker_phase_noise_of_a_flat_sensitivity():
    frequency = np.geomspace(1e4, 1e10, 61)
    white, corner = 4e-22, 1e6
    density = np.tile(white * (1 + corner / frequency), (8, 1))
    bias = np.arange(8) / 8
    offsets = np.array([1e5, 1e6, 1e7])
    gain = 3e13
    result = ring_noise.stage_phase_noise([0.0, 0.25, 0.5, 0.75], [gain] * 4, bias, frequency, density, offsets)
    expected_white = 3 * gain ** 2 * white / (2 * np.pi * offsets) ** 2
    expected_flicker = 3 * gain ** 2 * white * corner / offsets / (2 * np.pi * offsets) ** 2
    assert result["white"] == pytest.approx(expected_white, rel=1e-3)
    assert result["flicker"] == pytest.approx(expected_flicker, rel=0.01)


def test_symmetric_sensitivity_cancels_flicker_only():
    frequency = np.geomspace(1e4, 1e10, 61)
    density = np.tile(4e-22 * (1 + 1e6 / frequency), (8, 1))
    phases = np.arange(8) / 8
    values = np.where(phases < 0.5, 2e13, -2e13)
    result = ring_noise.stage_phase_noise(phases, values, phases, frequency, density, [1e6])
    assert result["flicker"][0] < 1e-3 * result["white"][0]
    assert result["white"][0] == pytest.approx(3 * 2e13 ** 2 * 4e-22 / (2 * np.pi * 1e6) ** 2, rel=1e-3)


def test_dbc_of_a_known_density():
    assert ring_noise.dbc(2 * 10 ** -8.5) == pytest.approx(-85.0)


def test_too_few_edges_fail():
    edges, kicks = kicked_edges([0.3e-12])
    with pytest.raises(BadWaveform):
        isf.lasting_delays(edges[:6], kicks, SETTLE, WINDOW)
    with pytest.raises(BadWaveform):
        isf.lasting_delays([], kicks, SETTLE, WINDOW)


def test_garbled_inputs_fail():
    edges, kicks = kicked_edges([0.3e-12])
    broken = edges.copy()
    broken[3] = np.nan
    with pytest.raises(BadWaveform):
        isf.lasting_delays(broken, kicks, SETTLE, WINDOW)
    with pytest.raises(ValueError):
        isf.lasting_delays(edges, [], SETTLE, WINDOW)
    with pytest.raises(ValueError):
        isf.sensitivity([0.1e-12], PERIOD, 0.0)
    with pytest.raises(ValueError):
        isf.mean_and_rms([0.1, 0.2], [1.0, 2.0])
    with pytest.raises(ValueError):
        isf.mean_and_rms([0.1, 0.2, 0.3, 1.2], [1.0, 2.0, 3.0, 4.0])


def test_missing_or_garbled_spectra_fail():
    frequency = np.geomspace(1e4, 1e10, 61)
    density = np.full((8, 61), 1e-22)
    phases = np.arange(8) / 8
    with pytest.raises(ValueError):
        ring_noise.stage_phase_noise(phases, [1.0] * 8, phases, frequency, density[:4], [1e6])
    density[2, 5] = np.nan
    with pytest.raises(ValueError):
        ring_noise.stage_phase_noise(phases, [1.0] * 8, phases, frequency, density, [1e6])
    with pytest.raises(ValueError):
        ring_noise.split_white(frequency[:20], np.full(20, 1e-22))


def test_transition_jitter_from_white_phase_noise():
    # -85 dBc/Hz at 1 MHz from 6.4 GHz is c = 1.23e-20 s, so 0.110 ps of period jitter
    s_phi = 2 * 10 ** -8.5
    period = math.sqrt(s_phi * 1e12 / 2 / 6.4e9 ** 2 / 6.4e9)
    assert period == pytest.approx(0.110e-12, rel=0.02)
    assert ring_noise.transition_jitter(s_phi, 1e6, 6.4e9) == pytest.approx(period / math.sqrt(6), rel=1e-9)


def test_path_jitter_grows_as_stages_narrow():
    wide = ring_noise.path_jitter(50e-15, 576, [576, 576])
    narrow = ring_noise.path_jitter(50e-15, 576, [144, 144])
    assert wide == pytest.approx(50e-15 * math.sqrt(2))
    assert narrow == pytest.approx(2 * wide)
    with pytest.raises(ValueError):
        ring_noise.path_jitter(50e-15, 576, [])
    with pytest.raises(ValueError):
        ring_noise.transition_jitter(0.0, 1e6, 6.4e9)
