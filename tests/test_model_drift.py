"""Ring drift after a wake in the model"""

import json

import numpy as np
import pytest

from model import Plant, Registers, analysis, load, wake_response
from model.params import CASES, check_drift, corner

F_REF = 400e6


@pytest.fixture(scope="module")
def tt():
    return corner("tt")


def open_loop(tt, drift, cycles=12):
    """fb edge times of a plant held at the locked code."""
    band, fine = tt.locked_code(16 * F_REF)
    plant = Plant(tt, F_REF, cycles=100, drift=drift)
    plant.code = (band, int(round(fine)))
    plant.start(0.0)
    return np.array([plant.next_edge(*plant.code)[0] for _ in range(cycles)]), plant


@pytest.mark.parametrize("error", [1e-3, -2e-3])
def test_plant_constant_drift_gives_a_phase_ramp(tt, error):
    print(f"constant drift {error:+.0e} over 100 ns: each period shorter by that share")
    plain, plant = open_loop(tt, None)
    drifted, _ = open_loop(tt, ([0.0, 100e-9], [error, error]))
    period = 16 / plant.frequency(*plant.code)
    assert drifted[0] == plain[0]
    ramp = (drifted - plain)[1:]
    expected = -period * error / (1 + error) * np.arange(1, ramp.size + 1)
    assert ramp == pytest.approx(expected, rel=1e-6, abs=1e-18)
    assert np.sign(ramp[-1]) == -np.sign(error)


@pytest.mark.parametrize("last", [3e-3, -1e-3])
def test_plant_drift_holds_its_last_point(tt, last):
    print(f"the table's last error {last:+.0e} holds after its last point, the first one before it")
    plain, plant = open_loop(tt, None, cycles=10)
    drifted, _ = open_loop(tt, ([0.0, 5e-9, 6e-9], [2e-3, 2e-3, last]), cycles=10)
    period = 16 / plant.frequency(*plant.code)
    assert np.diff(drifted)[-4:] == pytest.approx(np.full(4, period / (1 + last)), rel=1e-12)
    assert np.diff(drifted)[0] == pytest.approx(period / 1.002, rel=1e-12)
    assert not np.allclose(np.diff(drifted)[-4:], np.diff(plain)[-4:], rtol=1e-6, atol=0)


def test_absent_drift_is_the_old_response_exactly(tt):
    print("wake_response without a table, and with an all-zero one, as before")
    band, fine, integrator = analysis.locked_codes(tt, F_REF)
    kp, ki = analysis.ideal_gains(tt, F_REF, Registers().for_reference(F_REF))
    arguments = (tt, F_REF, band, fine, integrator, round(kp), round(ki))
    options = dict(frequency_error=1e-3, restart_error=-15e-12, step=-40e-12, cycles=60)
    old = wake_response(*arguments, **options)
    assert np.array_equal(wake_response(*arguments, drift=None, **options), old)
    zero = wake_response(*arguments, drift=([0.0, 50e-9], [0.0, 0.0]), **options)
    assert np.allclose(zero, old, rtol=0, atol=1e-18)


@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_wake_response_follows_a_drift_like_a_frequency_error(tt, error):
    print(f"a drift of {error:+.0e} over the whole run acts as that frequency error after the first edge")
    band, fine, integrator = analysis.locked_codes(tt, F_REF)
    kp, ki = analysis.ideal_gains(tt, F_REF, Registers().for_reference(F_REF))
    arguments = (tt, F_REF, band, fine, integrator, round(kp), round(ki))
    drifted = wake_response(*arguments, drift=([0.0, 1e-6], [error, error]), restart_error=0.0, cycles=40)
    offset = wake_response(*arguments, frequency_error=error, restart_error=0.0, cycles=40)
    assert drifted[0] == offset[0]
    assert drifted == pytest.approx(offset, abs=1e-15)
    doubled = wake_response(*arguments, drift=([0.0, 1e-6], [2 * error, 2 * error]), restart_error=0.0, cycles=40)
    assert not np.allclose(doubled, drifted, atol=1e-13)


@pytest.mark.parametrize("table", [
    ([0.0, 1e-9, 0.5e-9], [0.0, 0.0, 0.0]),
    ([-1e-9, 1e-9], [0.0, 0.0]),
    ([0.0, 1e-9], [0.0]),
    ([0.0, 1e-9], [0.0, float("nan")]),
    ([0.0, 1e-9], [0.0, 0.7]),
    ("garbled", None),
])
def test_garbled_drift_tables_fail(tt, table):
    with pytest.raises(ValueError):
        check_drift(table)
    with pytest.raises(ValueError):
        Plant(tt, F_REF, cycles=10, drift=table)


def test_parameter_file_drift_round_trip(tmp_path):
    print("wake_drift in the parameter file loads in seconds; a garbled one fails")
    data = json.loads((CASES / "model_tt.json").read_text())
    assert load(CASES / "model_tt.json").wake_drift is None
    data["figures"]["wake_drift"] = {"value": {"time_ns": [1.0, 3.5, 6.0], "error": [8e-3, 2e-3, 0.0]}, "run": "x"}
    path = tmp_path / "drift.json"
    path.write_text(json.dumps(data))
    times, errors = load(path).wake_drift
    assert times == pytest.approx([1e-9, 3.5e-9, 6e-9])
    assert errors == pytest.approx([8e-3, 2e-3, 0.0])
    data["figures"]["wake_drift"]["value"] = {"time_ns": [1.0, 3.5]}
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        load(path)


# The tt wake drift as recorded (schematic, tt, band 37, fine 497): 0.4% fast over the first
# 16 ck periods while the ring restarts, then under 0.002%, which is taken at its bound up to
# the last 32 periods, the table's own reference. One point for every 16 periods at 6.4 GHz.
TT_DRIFT_NS = [1.25 + 2.5 * window for window in range(16)]
TT_DRIFT = ([time * 1e-9 for time in TT_DRIFT_NS], [4e-3] + [2e-5] * 13 + [0.0, 0.0])


def relock_gains(tt):
    registers = Registers()
    return registers, {("tt", f): tuple(int(round(g)) for g in
                                        analysis.ideal_gains(tt, f, registers.for_reference(f)))
                       for f in analysis.ENDS}


def test_relock_without_drift_is_unchanged(tt):
    print("relock with no table, and with an all-zero one, gives the figures of the plain run")
    registers, gains = relock_gains(tt)
    plain = analysis.relock([tt], registers, gains)
    assert analysis.relock([tt], registers, gains, drift=None) == plain
    zero = analysis.relock([tt], registers, gains, drift=([0.0, 3e-6], [0.0, 0.0]))
    assert zero["relock_us"] == pytest.approx(plain["relock_us"], abs=1e-9)
    assert zero["relock_error_ps"] == pytest.approx(plain["relock_error_ps"], abs=1e-6)


def test_relock_follows_a_drift_of_either_sign(tt):
    print("a drift over the whole run adds to a frequency error of its own sign and offsets the other")
    registers, gains = relock_gains(tt)
    plain = {(row["f_ref"], row["restart_ps"], row["frequency_error"]): row["relock_us"]
             for row in analysis.relock([tt], registers, gains)["rows"]}
    for error in (3e-3, -3e-3):
        rows = analysis.relock([tt], registers, gains, drift=([0.0, 10e-6], [error, error]))["rows"]
        drifted = {(row["f_ref"], row["restart_ps"], row["frequency_error"]): row["relock_us"] for row in rows}
        # a drift equal and opposite to the frequency error leaves only the restart error
        same = [key for key in plain if np.sign(key[2]) == np.sign(error)]
        opposite = [key for key in plain if np.sign(key[2]) != np.sign(error)]
        assert max(drifted[key] for key in same) > max(plain[key] for key in same)
        assert max(drifted[key] for key in opposite) < max(plain[key] for key in opposite)


def test_relock_with_the_tt_wake_drift(tt):
    registers, gains = relock_gains(tt)
    plain = analysis.relock([tt], registers, gains)
    drifted = analysis.relock([tt], registers, gains, drift=TT_DRIFT)
    print(f"tt relock without drift: {plain['relock_us']:.3f} us, {plain['relock_error_ps']:.2f} ps after 1 us")
    print(f"tt relock with the tt drift: {drifted['relock_us']:.3f} us, {drifted['relock_error_ps']:.2f} ps after 1 us")
    for before, after in zip(plain["rows"], drifted["rows"]):
        print(f"  {before['f_ref'] / 1e6:.0f} MHz, restart {before['restart_ps']:+.0f} ps, "
              f"{before['frequency_error'] * 100:+.1f}%: {before['relock_us']:.3f} -> {after['relock_us']:.3f} us")
    assert len(drifted["rows"]) == len(plain["rows"]) == 8
    assert drifted["relock_us"] < 1 and drifted["relock_error_ps"] < 25


def test_relock_refuses_a_garbled_drift(tt):
    registers, gains = relock_gains(tt)
    with pytest.raises(ValueError):
        analysis.relock([tt], registers, gains, drift=([0.0, 1e-9], [0.0, float("nan")]))
