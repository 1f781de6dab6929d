"""In-lock gain tracking of the model"""

from dataclasses import replace

import numpy as np
import pytest

from model import Registers, analysis, logic, start_table
from model.loop import LOCK, NORMALISE, WAKE, Loop, Runs
from model.params import corner
from model.plant import reference_edges

F_REF = 300e6
SHIFT = 22


@pytest.fixture(scope="module")
def tt():
    return corner("tt")


@pytest.fixture(scope="module")
def ss_hot():
    return corner("ss_hot")


# LFSR

def test_lfsr_first_signs_from_the_seed():
    state, signs = logic.LFSR_SEED, []
    for _ in range(16):
        state, sign = logic.lfsr_step(state)
        signs.append(int(sign))
    print(f"first signs {signs}")
    assert signs == [-1] * 13 + [1, 1, -1]
    assert int(state) == 0x6


def test_lfsr_period_and_balance():
    state, count, ones = logic.LFSR_SEED, 0, 0
    while True:
        state, sign = logic.lfsr_step(state)
        count += 1
        ones += int(sign) == 1
        if int(state) == logic.LFSR_SEED:
            break
    print(f"period {count}, {ones} signs of +1")
    assert count == 32767
    assert ones == 16384


@pytest.mark.parametrize("state", [0, 0x8000, -1, 1.5])
def test_lfsr_refuses_garbled_states(state):
    with pytest.raises(ValueError):
        logic.lfsr_step(state)


# accumulator

def test_update_known_answers():
    start = 50 << SHIFT
    # fb early after a raised code: sample -25 with sign +1 reads a gain, so A falls by the excess
    assert int(logic.track_update(start, 3703, 1, 80, -25, 1, SHIFT)) == start + 3703 - 32000
    assert int(logic.track_update(start, 3703, 1, 80, 25, -1, SHIFT)) == start + 3703 - 32000
    # a sample against the dither reads a negative gain, so A rises by more than alpha*D
    assert int(logic.track_update(start, 3703, 1, 80, -25, -1, SHIFT)) == start + 3703 + 32000
    assert int(logic.track_update(start, 3703, 2, 80, 0, 1, SHIFT)) == start + 7406


def test_update_holds_at_the_target():
    # 16*kp*(-sample*sign) = alpha*D leaves A where it is, in both signs of the dither
    start = (40 << SHIFT) + 12345
    for sample, sign in ((-64, 1), (64, -1)):
        assert int(logic.track_update(start, 2048, 1, 2, sample, sign, SHIFT)) == start


def test_update_clamps_to_the_weight_range():
    low = int(logic.track_update(8 << SHIFT, 3703, 1, 255, -832, 1, SHIFT))
    high = int(logic.track_update((127 << SHIFT) + (1 << SHIFT) - 5, 3703, 3, 1, 0, 1, SHIFT))
    assert low == 8 << SHIFT
    assert high == (128 << SHIFT) - 1
    assert int(logic.track_weight(high, SHIFT)) == 127
    narrow = int(logic.track_update(20 << SHIFT, 0, 0, 1, 0, 1, SHIFT, low=30, high=40))
    assert narrow == 30 << SHIFT


def test_weight_is_an_arithmetic_shift():
    assert int(logic.track_weight((50 << SHIFT) + (1 << (SHIFT - 1)), SHIFT)) == 50
    assert int(logic.track_weight(-1, SHIFT)) == -1
    assert int(logic.track_load(2048, 80, SHIFT)) == 25 << SHIFT


def test_shift_above_24_acts_as_24():
    assert logic.track_bounds(24, 8, 127)[1] == (1 << 31) - 1
    assert logic.track_bounds(31, 8, 127) == logic.track_bounds(24, 8, 127)
    assert logic.track_bounds(25, 8, 63) == (8 << 24, (64 << 24) - 1)
    assert int(logic.track_weight(50 << 24, 31)) == 50
    assert int(logic.track_load(2048, 40, 28)) == 51 << 24
    assert int(logic.track_weight(50 << 20, 20)) == 50


@pytest.mark.parametrize("field, value", [("sign", 0), ("dither", 4), ("kp", 256), ("shift", 32),
                                          ("sample", 961), ("alpha", -1), ("low", 0), ("high", 128)])
def test_update_refuses_garbled_inputs(field, value):
    inputs = dict(accumulator=50 << SHIFT, alpha=3703, dither=1, kp=80, sample=-25, sign=1, shift=SHIFT, low=8,
                  high=127)
    inputs[field] = value
    with pytest.raises(ValueError):
        logic.track_update(**inputs)


@pytest.mark.parametrize("total, expected", [(1, (2097217, 512, 54)), (-1, (2097086, 511, 9))])
def test_filter_takes_weights_up_to_127(total, expected):
    integrator, fine, residue = logic.filter_step(512 * 4096, total, 27, 33, 1, 127, 0)
    assert (int(integrator), int(fine), int(residue)) == expected


# the loop's tracking

def lock_loop(found, count=1, cycles=200, jitter=2e-12, record=("time",), **fields):
    registers = replace(Registers().for_reference(F_REF), **fields)
    kp, ki = (round(value) for value in analysis.ideal_gains(found, F_REF, registers))
    runs = Runs([found] * count, F_REF, [registers] * count, jitter=jitter, seed=3)
    band, fine, integrator = analysis.locked_codes(found, F_REF)
    return Loop(runs, "lock", 1 / F_REF, 1, band, fine, integrator, kp, ki, cycles=cycles, record=record)


def test_tracking_off_leaves_the_loop_as_it_was(tt):
    off = lock_loop(tt, track_enable=0).run().traces()["time"]
    no_dither = lock_loop(tt, track_dither=0).run().traces()["time"]
    on = lock_loop(tt).run().traces()["time"]
    assert np.array_equal(off, no_dither)
    assert not np.array_equal(off, on)
    loop = lock_loop(tt, track_enable=0).run()
    assert not loop.tracked[0]
    assert loop.weight_in_use()[0] == logic.unit_weight(2048, loop.kp[0])


def test_lock_start_loads_the_kick_weight_and_tracks(tt):
    loop = lock_loop(tt, cycles=3, track_measure=0)
    loop.step()
    assert loop.accumulator[0] == int(logic.track_load(2048, loop.kp[0], SHIFT))
    assert not loop.tracked[0]
    loop.step()
    assert loop.tracked[0]
    assert loop.lfsr[0] != logic.LFSR_SEED


def test_dither_reaches_the_decode_two_edges_later(tt):
    # with no jitter the sign two edges back is what the decode sees, so the tracking's
    # correlation is clearly positive on that lag and near zero on the others
    loop = lock_loop(tt, cycles=6000, jitter=0.0, record=("total",), track_shift=30 - 8)
    loop.run()
    reading = analysis.tracking_reading(loop, np.zeros(1, dtype=int), 1)[0]
    print(f"tracking reading with no jitter {reading:.3f}")
    assert reading > 0.2


def test_wake_freezes_and_keeps_the_tracking(tt):
    before = lock_loop(tt, cycles=600, jitter=3e-12, track_shift=16).run()
    kept = before.kept()
    assert kept["tracked"][0]
    registers = replace(Registers().for_reference(F_REF), wake4_len=8, wake2_len=8)
    runs = Runs([tt], F_REF, [registers], jitter=3e-12, seed=4)
    band, fine, integrator = analysis.locked_codes(tt, F_REF)
    loop = Loop(runs, "wake", 1 / F_REF, 1, band, fine, integrator, before.kp, before.ki, cycles=40,
                record=("state",), tracking=kept)
    weight = int(logic.track_weight(kept["accumulator"][0], SHIFT))
    states = []
    while loop.state[0] == WAKE:
        states.append(int(loop.state[0]))
        assert loop.weight_in_use()[0] == weight
        loop.step()
        assert loop.accumulator[0] == kept["accumulator"][0]
        assert loop.lfsr[0] == kept["lfsr"][0]
    print(f"{len(states)} wake cycles with the kept weight {weight}")
    assert len(states) >= 16
    loop.step()
    loop.step()
    assert loop.state[0] == LOCK
    assert loop.lfsr[0] != kept["lfsr"][0]


@pytest.mark.parametrize("measure", [0, 1])
def test_normalisation_reloads_the_accumulator(tt, measure):
    registers = replace(Registers().for_reference(F_REF), track_measure=measure)
    runs = Runs([tt], F_REF, [registers], jitter=2e-12, seed=11)
    band, fine, integrator = analysis.locked_codes(tt, F_REF)
    loop = Loop(runs, "acquire", 1 / F_REF, 1, band, fine, integrator, cycles=1500, record=(),
                tracking=dict(accumulator=90 << SHIFT, tracked=True, lfsr=0x1234))
    assert loop.weight_in_use()[0] == 90
    seen_walk = False
    for _ in range(1500):
        seen_walk = seen_walk or loop.state[0] == NORMALISE
        loop.step()
        if seen_walk and loop.state[0] == LOCK and loop.tracked[0]:
            break
    assert seen_walk and loop.state[0] == LOCK
    loaded = int(logic.unit_weight(2048, loop.kp[0])) if measure else 0
    print(f"kick weight {int(logic.unit_weight(2048, loop.kp[0]))}, measured start {loop.start_weight[0]}")
    if measure:
        loaded = int(loop.start_weight[0])
        assert loaded > 0 and loaded != int(logic.unit_weight(2048, loop.kp[0]))
    else:
        loaded = int(logic.unit_weight(2048, loop.kp[0]))
    assert int(logic.track_weight(loop.accumulator[0], SHIFT)) == pytest.approx(loaded, abs=1)


# start measurement

def test_model_table_is_the_generated_one():
    assert list(logic.START_TABLE) == start_table.table() and logic.START_SAMPLES == 256
    assert int(logic.measured_weight(3)) == 61
    for garbled in (-1, 257, 2.5):
        with pytest.raises(ValueError):
            logic.measured_weight(garbled)


def test_lock_start_measures_the_weight(tt):
    loop = lock_loop(tt, cycles=800, jitter=3e-12, record=("total", "weight"))
    kick = int(logic.unit_weight(2048, loop.kp[0]))
    edges = 0
    while loop.start_weight[0] < 0 and edges < 800:
        assert loop.accumulator[0] == 0 and not loop.tracked[0]
        loop.step()
        edges += 1
    traces = loop.traces()
    # the first edge's code is not used, then 64 edges settle and 256 usable samples are counted
    totals = traces["total"][0, 1 + logic.START_SETTLE:]
    usable = np.abs(totals) < logic.FULL_SCALE
    hits = int(np.sum(usable & (np.abs(totals) >= 3)))
    print(f"start after {edges} edges: {hits} codes of 3 or more, weight {loop.start_weight[0]}, kick weight {kick}")
    assert int(np.sum(usable)) == logic.START_SAMPLES and usable[-1]
    assert loop.start_weight[0] == int(logic.measured_weight(hits))
    assert np.all(traces["weight"][0] == kick)
    assert loop.accumulator[0] == loop.start_weight[0] << SHIFT and loop.tracked[0]
    assert loop.updates[0] == 0
    loop.step()
    assert loop.trace["weight"][-1][0] == loop.start_weight[0]


def test_judged_sides_take_the_least_kp_of_each_reference():
    assert list(analysis.judged_sides([(3e8, 40, 1), (3e8, 50, 1), (4e8, 45, 1), (4e8, 30, 1)])) == [-1, 1, 1, -1]
    assert list(analysis.judged_sides([(3e8, 50, 1), (3e8, 40, 1)])) == [1, -1]
    assert list(analysis.judged_sides([(3e8, 40, 1)])) == [-1]


class Tracked:
    """A stand-in loop with the tracking's sums of two groups."""

    def __init__(self, correlation, relay):
        self.updates = np.array([400, 600, 1000])
        self.squares = np.array([400 * 4000, 600 * 4000, 1000 * 9000])
        self.correlation = np.array(correlation)
        self.relay_correlation = np.array(relay)
        self.kp = np.array([50, 50, 80])
        self.runs = Runs([corner("tt")] * 3, F_REF, [Registers().for_reference(F_REF)] * 3)


def test_wander_known_answers():
    loop = Tracked([100, 100, 100], [100, 100, 50])
    alpha = loop.runs.alpha[0]
    found = analysis.tracking_wander(loop, np.array([0, 0, 1]), 2, np.array([64.0, 90.0]), SHIFT)
    first = 16 * 50 * np.sqrt(4000 * 64 / (2 * alpha * 2.0 ** -SHIFT)) / 2.0 ** SHIFT
    second = 16 * 80 * np.sqrt(9000 * 90 / (2 * 0.5 * alpha * 2.0 ** -SHIFT)) / 2.0 ** SHIFT
    print(f"wander {found}, alpha {alpha}")
    assert found == pytest.approx([first, second], rel=1e-12)
    assert 1 < found[0] < 4
    # the least share of the +-1 codes is RELAY_SHARE_MIN
    small = analysis.tracking_wander(Tracked([100, 100, 100], [100, 100, 1]), np.array([0, 0, 1]), 2,
                                     np.array([64.0, 90.0]), SHIFT)
    assert small[1] == pytest.approx(second * np.sqrt(0.5 / analysis.RELAY_SHARE_MIN), rel=1e-12)
    none = Tracked([100, 100, 100], [100, 100, 50])
    none.updates = np.array([0, 0, 10])
    with pytest.raises(RuntimeError):
        analysis.tracking_wander(none, np.array([0, 0, 1]), 2, np.array([64.0, 90.0]), SHIFT)


def test_settled_tracking_holds_the_gain_at_a_narrow_centre_bin(ss_hot):
    # ss_hot with its +1 bin 0.186 of a step narrower, at 3 ps: the probe's gain and the
    # tracking's reading must both come out near 1, which a wrong sign or lag misses by far
    narrow = ss_hot.thresholds.copy()
    narrow[8] -= 0.186 * ss_hot.step
    found = replace(ss_hot, thresholds=narrow)
    kp, ki = (round(value) for value in analysis.ideal_gains(found, F_REF, Registers().for_reference(F_REF)))
    # every edge dithered, so that the reading's noise is that of 8000 updates a run
    result = analysis.gain_check([(found, F_REF, kp, ki, 3e-12)], runs=16, measure=8000,
                                 registers=replace(Registers(), track_rate=0))[0]
    print(f"weight {result['weight']:.1f}, probe gain {result['ratio']:.3f} +- {result['ratio_error']:.3f}, "
          f"tracking reading {result['reading']:.3f}")
    assert result["ratio"] == pytest.approx(1, abs=0.12)
    assert result["reading"] == pytest.approx(1, abs=0.12)


# bandwidth helpers

def test_pair_transfer_known_answer_in_both_orders():
    gain = 0.8 * np.exp(-0.3j)
    tone = 0.5e-12
    phases = np.array([0.1, 1.7, 4.0])
    stimulus = tone * -1j * np.exp(1j * phases)
    noise = np.array([1e-14, -2e-14, 5e-15]) * (1 + 1j)
    pairs = np.stack([gain * stimulus + noise, -gain * stimulus + noise], axis=1)
    mean, error = analysis.pair_transfer(pairs, tone, phases)
    assert mean == pytest.approx(gain)
    assert error == pytest.approx(0, abs=1e-9)
    swapped, _ = analysis.pair_transfer(pairs[:, ::-1], tone, phases)
    assert swapped == pytest.approx(-gain)
    spread = pairs.copy()
    spread[0, 0] += 0.1 * gain * stimulus[0] * 2
    mean, error = analysis.pair_transfer(spread, tone, phases)
    expected = np.std([gain * 1.1, gain, gain], ddof=1) / np.sqrt(3) / abs(mean) * 20 / np.log(10)
    assert error == pytest.approx(expected)


@pytest.mark.parametrize("pairs, phases, tone", [
    (np.ones((1, 2)), np.zeros(1), 1e-12),
    (np.ones((3, 3)), np.zeros(3), 1e-12),
    (np.ones((3, 2)), np.zeros(2), 1e-12),
    (np.full((3, 2), np.nan), np.zeros(3), 1e-12),
    (np.ones((3, 2)), np.zeros(3), 0.0),
])
def test_pair_transfer_refuses_garbled_input(pairs, phases, tone):
    with pytest.raises(ValueError):
        analysis.pair_transfer(pairs, tone, phases)


def cold_result(order):
    kp = np.array([40, 38, 44, 38, 44, 41, 30, 50])[order]
    ki = np.array([48, 47, 52, 45, 53, 49, 36, 60])[order]
    fitted = np.array([True, True, True, True, True, True, False, True])[order]
    failed = np.array([False, False, False, False, False, False, False, True])[order]
    return dict(f_ref=np.full(8, F_REF), kp=kp, ki=ki, normalised=fitted, cal_error=failed)


@pytest.mark.parametrize("order", [np.arange(8), np.arange(8)[::-1]])
def test_extreme_gains_known_answer_in_both_orders(order):
    cases = analysis.extreme_gains(cold_result(order), references=(F_REF,))
    assert cases == [(F_REF, 38, 45), (F_REF, 44, 53)]


def test_extreme_gains_need_a_fit():
    result = cold_result(np.arange(8))
    result["cal_error"][:] = True
    with pytest.raises(RuntimeError):
        analysis.extreme_gains(result, references=(F_REF,))


def test_resolution_judges_the_points_above_minus_6_db():
    result = dict(response_db=np.array([1.0, -2.0, -7.0]), error_db=np.array([0.1, 0.15, 0.9]))
    assert analysis.resolved(result)
    result["error_db"][1] = 0.16
    assert not analysis.resolved(result)


def test_bandwidth_raises_the_tone_until_resolved(monkeypatch, tt):
    frequency = np.geomspace(0.7e6, 11.2e6, 9)
    # 1 dB flat, then falling 6 dB an octave through -3 dB at 4 MHz
    response = np.minimum(1.0, -3.0 - 6.0 * np.log2(frequency / 4e6))
    calls = []

    def fake_runs(blocks, registers=None, **options):
        found = []
        for corner, cases, jitter, shares in blocks:
            calls.append((list(cases), list(shares)))
            error = 0.05 if shares[0] >= 0.25 else 0.3
            found.append([dict(frequency=frequency, response_db=response, error_db=np.full(9, error),
                               tone=shares[0] * jitter[case[0]], weight=50.0, tracked_gain=1.0) for case in cases])
        return found

    monkeypatch.setattr(analysis, "tracked_blocks", fake_runs)
    result = analysis.bandwidth(tt, [(F_REF, 50, 60)], {F_REF: 4e-12})
    assert [shares[0] for _, shares in calls] == [0.125, 0.25]
    assert result["rows"][0]["tone_ps"] == pytest.approx(1.0)
    assert result["bw_min_mhz"] == pytest.approx(4.0)
    assert result["peaking_db"] == pytest.approx(1.0)

    def never(blocks, registers=None, **options):
        return [[dict(frequency=frequency, response_db=response, error_db=np.full(9, 0.5), tone=1e-12,
                      weight=50.0, tracked_gain=1.0) for case in cases] for _, cases, _, _ in blocks]

    monkeypatch.setattr(analysis, "tracked_blocks", never)
    with pytest.raises(RuntimeError):
        analysis.bandwidth(tt, [(F_REF, 50, 60)], {F_REF: 4e-12})


# reference edges

def test_noise_rows_share_jitter_and_refuse_garbled_rows():
    edges = reference_edges(F_REF, 50, 3, jitter=1e-12, seed=2, noise_rows=np.array([0, 0, 1]))
    assert np.array_equal(edges[0], edges[1])
    assert not np.array_equal(edges[0], edges[2])
    for rows in (np.array([0, -1, 1]), np.array([0, 1]), np.array([0.0, 1.0, 1.0])):
        with pytest.raises(ValueError):
            reference_edges(F_REF, 50, 3, jitter=1e-12, seed=2, noise_rows=rows)


def test_window_of_reference_edges_gives_the_same_loop(tt):
    # with no jitter the edges do not depend on the blocks they are made in
    registers = Registers().for_reference(F_REF)
    band, fine, integrator = analysis.locked_codes(tt, F_REF)
    kp, ki = (round(value) for value in analysis.ideal_gains(tt, F_REF, registers))
    traces = []
    for window in (None, 256):
        runs = Runs([tt] * 2, F_REF, [registers] * 2, tone=[3e-12, 5e-12], tone_frequency=[2e6, 7e6])
        loop = Loop(runs, "lock", 1 / F_REF, 1, band, fine, integrator, kp, ki, cycles=1500,
                    record=("time", "error"), window=window)
        traces.append(loop.run().traces())
    assert np.array_equal(traces[0]["time"], traces[1]["time"])
    assert np.array_equal(traces[0]["error"], traces[1]["error"])


def test_probe_moves_each_edge_by_its_sign(tt):
    signs = np.array([[1, -1, 1, 1], [-1, -1, 1, -1]], dtype=np.int8)
    runs = Runs([tt] * 2, F_REF, [Registers()] * 2, probe=signs, probe_size=0.5e-12)
    assert np.allclose(runs.edges(4) - np.arange(4) / F_REF, 0.5e-12 * signs, atol=1e-18)
    with pytest.raises(ValueError):
        runs.edges(5)


# dither rate

def test_dither_gate_known_answers():
    # the state is 1 << k before the (k+1)th step, so bit 8 first gates rate 1 at the ninth
    states = [1 << k for k in range(12)]
    assert [bool(gate) for gate in logic.dither_gate(np.array(states), 1)] == [False] * 8 + [True] + [False] * 3
    assert np.all(logic.dither_gate(np.array(states), 0))
    assert bool(logic.dither_gate(0x0700, 3)) and not bool(logic.dither_gate(0x0600, 3))
    assert bool(logic.dither_gate(0x0300, 2)) and not bool(logic.dither_gate(0x0500, 2))
    for rate in (-1, 4, 1.5):
        with pytest.raises(ValueError):
            logic.dither_gate(1, rate)


def test_dither_gate_over_the_period_is_balanced():
    state, gated, plus = logic.LFSR_SEED, 0, 0
    for _ in range(32767):
        gate = bool(logic.dither_gate(state, 3))
        state, sign = logic.lfsr_step(state)
        gated += gate
        plus += gate and int(sign) == 1
    print(f"{gated} of 32767 edges gated at rate 3, {plus} of them +1")
    assert gated == 4096 and plus == 2048


def test_rate_gates_the_dither_and_the_updates(tt):
    loop = lock_loop(tt, cycles=4000, jitter=3e-12, record=("fine",), track_measure=0)
    every = lock_loop(tt, cycles=4000, jitter=3e-12, record=("fine",), track_measure=0, track_rate=0)
    loop.run()
    every.run()
    print(f"updates at rate 3: {loop.updates[0]}, at rate 0: {every.updates[0]}")
    assert 0.09 < loop.updates[0] / every.updates[0] < 0.16


def test_tracking_dither_is_the_rms_of_the_gated_sequence():
    assert analysis.tracking_dither(Registers()) == pytest.approx(2 ** -1.5)
    assert analysis.tracking_dither(replace(Registers(), track_rate=0, track_dither=2)) == 2.0
    assert analysis.tracking_dither(replace(Registers(), track_enable=0)) == 0.0
    assert analysis.dither_reach(Registers()) == 1 and analysis.dither_reach(replace(Registers(), track_enable=0)) == 0
