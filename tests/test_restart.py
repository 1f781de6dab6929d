"""Restart, count and settling measurements"""

import math

import numpy as np
import pytest

from nenuphar import restart
from nenuphar.phase import BadWaveform

PERIOD = 2.5e-9
WAKE = 1.35e-9
CK = PERIOD / 16


def references(count=12, delay=10e-12):
    return WAKE + delay + PERIOD * np.arange(count)


def clock(first, count):
    return first + CK * np.arange(count)


# restart error
@pytest.mark.parametrize("error", [-47e-12, 31e-12])
def test_restart_error_known_answer_both_signs(error):
    print(f"first fb edge {error * 1e12:+.0f} ps from the edge after wake")
    ref = references()
    fb = ref[1:] + error
    assert restart.restart_error(ref, fb, WAKE, PERIOD) == pytest.approx(error, abs=1e-15)


def test_restart_error_ignores_edges_before_wake():
    print("an fb edge at the preset entry, before wake, is not the first")
    ref = np.concatenate([[WAKE - PERIOD], references()])
    fb = np.array([WAKE - 0.9e-9, ref[2] + 5e-12])
    assert restart.restart_error(ref, fb, WAKE, PERIOD) == pytest.approx(5e-12)


def test_restart_error_a_period_off_fails():
    print("fb a whole cycle late is refused")
    ref = references()
    with pytest.raises(BadWaveform):
        restart.restart_error(ref, ref[1:] + 0.6 * PERIOD, WAKE, PERIOD)


@pytest.mark.parametrize("ref, fb", [
    ([], [3e-9]),
    (references(), []),
    (references()[:1], [3e-9]),
    ([3e-9, 2e-9, 4e-9], [4e-9]),
    ([2e-9, float("nan")], [4e-9]),
])
def test_restart_error_missing_or_garbled_fails(ref, fb):
    print(f"edges {ref} and {fb}")
    with pytest.raises(BadWaveform):
        restart.restart_error(ref, fb, WAKE, PERIOD)


def test_worst_keeps_sign_in_both_orders():
    print("largest magnitude of -62 and +43 ps")
    assert restart.worst([-62e-12, 43e-12]) == pytest.approx(-62e-12)
    assert restart.worst([43e-12, -62e-12]) == pytest.approx(-62e-12)
    assert restart.worst([12e-12, -3e-12]) == pytest.approx(12e-12)
    with pytest.raises(ValueError):
        restart.worst([])
    with pytest.raises(ValueError):
        restart.worst([1e-12, float("nan")])


# ck counts
def divided(first_ck, count, delay=30e-12):
    ck = clock(first_ck, 16 * count + 8)
    return ck, ck[15::16][:count] + delay


def test_counts_of_sixteen_from_wake():
    print("16 ck edges in every fb period, the first from en")
    ck, fb = divided(WAKE + 100e-12, 10)
    errors, counts = restart.count_errors(ck, fb, WAKE, 10)
    assert errors == 0
    assert counts == [16] * 10


def test_miscount_and_missing_edge_are_errors():
    print("one period of 15, and a run one fb edge short")
    ck, fb = divided(WAKE + 100e-12, 10)
    early = fb.copy()
    early[3:] -= CK
    errors, counts = restart.count_errors(ck, early, WAKE, 10)
    assert counts[3] == 15 and errors == 1
    errors, _ = restart.count_errors(ck, fb[:9], WAKE, 10)
    assert errors == 1


def test_count_without_fb_fails():
    with pytest.raises(BadWaveform):
        restart.count_errors(clock(WAKE, 40), [], WAKE, 10)


# fine-code moves
def test_step_move_uses_the_next_update():
    print("sample of edge 2 acts at edge 3")
    codes = [576, 575, 590, 591, 589, 588, 570, 571]
    assert restart.step_move(codes, 2) == 15
    assert restart.step_move(codes, 6) == -18


def test_step_move_unknown_or_short_fails():
    with pytest.raises(ValueError):
        restart.step_move([576, 576], 2)
    with pytest.raises(ValueError):
        restart.step_move([576, None, 580], 2)


def test_sign_needs_both_directions():
    assert restart.sign_ok(15, -18)
    assert not restart.sign_ok(-15, 18)
    assert not restart.sign_ok(15, 3)
    assert not restart.sign_ok(0, -3)


# settling
def test_settled_cycle_known_answer():
    print("fine code ramps 8 LSB a cycle for 20 cycles, then holds with a dither")
    codes = [500 + 8 * min(index, 20) for index in range(60)]
    codes = [code + (index % 2) * 3 for index, code in enumerate(codes)]
    found = restart.settled_cycle(codes)
    means = {index: np.mean(codes[index - 15:index + 1]) for index in range(15, len(codes))}
    assert found == 50
    assert abs(means[found] - means[found - 16]) < 1
    assert abs(means[found - 1] - means[found - 17]) >= 1


def test_never_settled_is_none():
    assert restart.settled_cycle([500 + index for index in range(60)]) is None
    with pytest.raises(ValueError):
        restart.settled_cycle([500, float("nan")])


def test_lock_figures():
    print("lock at cycle 20, held, 9 cycles after")
    flags = [0] * 20 + [1] * 10
    assert restart.lock_figures(flags) == (20, True, 9)
    assert restart.lock_figures([0] * 5 + [1] * 3 + [0] + [1] * 2) == (5, False, 5)
    assert restart.lock_figures([0] * 8) == (None, False, 0)
    with pytest.raises(ValueError):
        restart.lock_figures([0, 1, 2])


def test_static_offset_from_start():
    errors = [40e-12, 20e-12, 5e-12, 3e-12, 1e-12]
    assert restart.static_offset(errors, 2) == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        restart.static_offset(errors, 4)


# preset correction
@pytest.mark.parametrize("measured, expected", [(6.3923e9, 584.5), (6.4077e9, 567.5)])
def test_corrected_fine_both_signs(measured, expected):
    print(f"{measured / 1e9} GHz at fine 576, K_DCO 0.906 MHz/LSB")
    assert restart.corrected_fine(576, measured, 6.4e9, 0.906e6) == pytest.approx(expected, abs=0.05)


def test_corrected_fine_refuses_bad_gain():
    with pytest.raises(ValueError):
        restart.corrected_fine(576, 6.39e9, 6.4e9, 0.0)
    with pytest.raises(ValueError):
        restart.corrected_fine(576, float("nan"), 6.4e9, 0.9e6)


def test_mean_period():
    ck = clock(1e-9, 50)
    assert restart.mean_period(ck, 2e-9) == pytest.approx(CK, rel=1e-9)
    with pytest.raises(BadWaveform):
        restart.mean_period(ck, 1e-6)


# preset hold of div16
def test_hold_margin_known_answer():
    print("a high node drooping to 0.5 V and a low node rising to 0.1 V, vdd 0.7")
    time = np.linspace(0, 2e-9, 201)
    waves = {"time": time, "high": 0.7 - 0.2 * time / 2e-9, "low": 0.1 * time / 2e-9}
    assert restart.hold_margin(waves, 0.7, 0, 2e-9, {"high": 1, "low": 0}) == pytest.approx(0.15)
    assert restart.hold_margin(waves, 0.7, 0, 2e-9, {"low": 0, "high": 1}) == pytest.approx(0.15)


def test_hold_margin_negative_when_crossed():
    time = np.linspace(0, 2e-9, 201)
    waves = {"time": time, "node": 0.7 - 0.5 * time / 2e-9}
    assert restart.hold_margin(waves, 0.7, 0, 2e-9, {"node": 1}) == pytest.approx(-0.15)


def test_hold_margin_missing_column_fails():
    time = np.linspace(0, 2e-9, 11)
    with pytest.raises(BadWaveform):
        restart.hold_margin({"time": time}, 0.7, 0, 2e-9, {"node": 1})
    with pytest.raises(BadWaveform):
        restart.hold_margin({"time": time, "node": time}, 0.7, 3e-9, 4e-9, {"node": 1})


def settling_records(cycles=50, lock_at=20, error_tail=2e-12):
    records = []
    for index in range(cycles):
        error = 40e-12 * 0.7 ** index + error_tail
        records.append({"time": index * PERIOD, "error": error, "fine": 584 + (3 if index < 12 else 0) * (index % 2),
                        "locked": int(index >= lock_at), "sample": 1})
    return records


def test_settling_figures_known_answer():
    print("dither stops at cycle 12, lock at 20, 2 ps tail")
    found = restart.settling_figures(settling_records())
    assert found["settled"] == 33
    assert found["lock"] == 20 and found["held"] and found["after_lock"] == 29
    assert found["locked"]
    assert found["offset"] == pytest.approx(2e-12, abs=0.01e-12)


def test_settling_figures_short_lock_or_unknown():
    found = restart.settling_figures(settling_records(lock_at=40))
    assert not found["locked"] and found["after_lock"] == 9
    records = settling_records()
    records[5]["fine"] = None
    with pytest.raises(ValueError):
        restart.settling_figures(records)
    with pytest.raises(ValueError):
        restart.settling_figures([])


# settling rule's end of the run
def test_settled_stop_known_answer():
    print("fine code ramps to cycle 20 and settles at 50, lock at 20: the run ends 16 cycles after 50")
    codes = [500 + 8 * min(index, 20) + (index % 2) * 3 for index in range(80)]
    flags = [int(index >= 20) for index in range(80)]
    assert restart.settled_stop(codes, flags) == 66
    assert restart.settled_stop(codes[:66], flags[:66]) is None
    assert restart.settled_stop(codes[:67], flags[:67]) == 66
    found = restart.settling_figures([{"error": 1e-12, "fine": code, "locked": flag}
                                      for code, flag in zip(codes[:67], flags[:67])])
    assert found["locked"] and found["settled"] == 50


def test_settled_stop_waits_for_a_late_lock():
    print("fine code settled at cycle 33, lock only at 40: the run ends at 56")
    codes = [584 + (3 if index < 12 else 0) * (index % 2) for index in range(70)]
    flags = [int(index >= 40) for index in range(70)]
    assert restart.settled_stop(codes, flags) == 56
    assert restart.settled_stop(codes, flags, after=8) == 48


def test_settled_stop_never_settled_or_lock_lost():
    print("a code that keeps ramping, and a lock that drops once, never end the run")
    ramp = [500 + index for index in range(80)]
    assert restart.settled_stop(ramp, [1] * 80) is None
    codes = [584] * 80
    dropped = [0] * 20 + [1] * 20 + [0] + [1] * 39
    assert restart.settled_stop(codes, dropped) is None
    assert restart.settled_stop(codes, [0] * 80) is None


def test_settled_stop_refuses_a_garbled_trace():
    codes = [584] * 60
    flags = [1] * 60
    with pytest.raises(ValueError):
        restart.settled_stop(codes[:-1], flags)
    with pytest.raises(ValueError):
        restart.settled_stop(codes[:30] + [None] + codes[31:], flags)
    with pytest.raises(ValueError):
        restart.settled_stop(codes[:30] + [float("nan")] + codes[31:], flags)
    with pytest.raises(ValueError):
        restart.settled_stop(codes, flags[:30] + [2] + flags[31:])


def test_stated_step_adds_to_the_residual_in_both_orders():
    # the first error is the residual minus the step, as the settling run takes it
    for residual in (6.46e-12, -20.9e-12, 49.3e-12, -0.1e-12):
        step = restart.stated_step(residual, 40e-12)
        assert abs(step) == 40e-12
        assert abs(residual - step) == pytest.approx(abs(residual) + 40e-12)
    assert restart.stated_step(6.46e-12, 40e-12) == -40e-12
    assert restart.stated_step(-20.9e-12, 40e-12) == 40e-12


@pytest.mark.parametrize("residual, size", [(math.nan, 40e-12), (1e-12, 0.0), (1e-12, -40e-12), ("late", 40e-12),
                                            (None, 40e-12), (1e-12, math.inf)])
def test_stated_step_refuses_garbled_input(residual, size):
    with pytest.raises(ValueError):
        restart.stated_step(residual, size)
