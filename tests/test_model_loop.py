"""Plant, parameters and closed-loop runs of the model"""

import json

import numpy as np
import pytest

from model import Plant, Registers, analysis, load, wake_response
from model import logic
from model.loop import ACQUIRE, Loop, Runs, band_search
from model.params import CASES, corner


@pytest.fixture(scope="module")
def tt():
    return corner("tt")


def test_every_corner_file_loads_with_its_runs():
    for name in ("tt", "ss_hot", "ff_cold"):
        loaded = corner(name)
        assert loaded.f_low[-1] == pytest.approx({"tt": 3.2625e9, "ss_hot": 2.8013e9, "ff_cold": 4.086e9}[name])
        estimated = {"dco_noise", "path_jitter_s"}
        assert all("schematic" in run for figure, run in loaded.runs.items() if figure not in estimated)
        assert all("estimate" in loaded.runs[figure] for figure in estimated)
        assert loaded.locked_code(16 * 300e6)[1] <= 1023


def test_missing_or_garbled_figures_fail(tmp_path):
    data = json.loads((CASES / "model_tt.json").read_text())
    del data["figures"]["tdc_step_ps"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(KeyError):
        load(path)
    data = json.loads((CASES / "model_tt.json").read_text())
    data["figures"]["tdc_span_ps"]["value"] = 80.0
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        load(path)
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        load(path)


def test_plant_first_edge_carries_the_restart_error(tt):
    band, fine = tt.locked_code(16 * 400e6)
    plant = Plant(tt, 400e6, cycles=100, restart_error=-30e-12)
    plant.start(plant.reference_edge(0))
    time, code = plant.next_edge(band, int(round(fine)))
    assert time - plant.reference_edge(1) == pytest.approx(-30e-12, abs=1e-12)
    assert bin(code).count("1") == 4
    plant.stop()
    with pytest.raises(RuntimeError):
        plant.next_edge(band, 0)


def test_plant_faster_code_moves_the_edge_earlier(tt):
    band, fine = tt.locked_code(16 * 400e6)
    times = []
    for code in (int(fine) - 20, int(fine) + 20):
        plant = Plant(tt, 400e6, cycles=100)
        plant.start(0.0)
        times.append(plant.next_edge(band, code)[0])
    assert times[1] < times[0]


def test_band_search_ends_at_the_locked_band(tt):
    runs = Runs([tt] * 2, [300e6, 400e6], [Registers()] * 2)
    band, first = band_search(runs, np.array([0.3e-9, 1.1e-9]))
    # a count window resolves 1/128, so the band found may run up to 0.8% slow at mid-scale
    for found, f_ref in zip(band, (300e6, 400e6)):
        assert tt.frequency(found, 512) >= 16 * f_ref * (1 - 1 / 128)
        assert tt.frequency(found + 1, 512) < 16 * f_ref
    assert np.all(first > 816 / np.array([300e6, 400e6]))


def test_wake_response_settles_from_a_stated_step(tt):
    band, fine, integrator = analysis.locked_codes(tt, 400e6)
    kp, ki = analysis.ideal_gains(tt, 400e6, Registers().for_reference(400e6))
    errors = wake_response(tt, 400e6, band, fine, integrator, round(kp), round(ki),
                           restart_error=0.0, step=40e-12, cycles=80)
    assert errors[0] == pytest.approx(-40e-12, abs=1e-12)
    assert np.all(np.abs(errors[-20:]) < 15e-12)
    later = wake_response(tt, 400e6, band, fine, integrator, round(kp), round(ki),
                          restart_error=0.0, step=-40e-12, cycles=80)
    assert later[0] == pytest.approx(40e-12, abs=1e-12)


def test_relock_meets_its_rows_at_typical(tt):
    registers = Registers()
    gains = {("tt", f): tuple(int(round(g)) for g in analysis.ideal_gains(tt, f, registers.for_reference(f)))
             for f in analysis.ENDS}
    result = analysis.relock([tt], registers, gains)
    assert len(result["rows"]) == 8
    assert result["relock_us"] < 0.3
    assert result["relock_error_ps"] < 25


def test_cold_start_locks_and_normalises(tt):
    print("cold starts on the reference's 2 ps alone: every run locks and fits within 5% at the median")
    result = analysis.cold_lock(tt, Registers(), runs=6, noise=2e-12)
    assert result["unlocked"] == 0 and result["cal_errors"] == 0
    assert result["cold_lock_us"] < 10
    assert abs(result["norm_error_median_pct"]) < 5


def test_cold_start_locks_on_the_real_noise(tt):
    result = analysis.cold_lock(tt, Registers(), runs=6)
    print(f"cold starts on the real noise: {result['cold_lock_us']:.2f} us, fit error median "
          f"{result['norm_error_median_pct']:+.1f}%")
    assert result["unlocked"] == 0 and result["cal_errors"] == 0
    assert result["cold_lock_us"] < 10


@pytest.mark.xfail(strict=True, reason="on the real noise the walk reads the slope high: on the tt corner file the "
                   "fit error's 95th percentile is about 13% over 100 starts at each reference end, against the 8% "
                   "budget (model)")
def test_cold_start_fit_within_budget_on_the_real_noise(tt):
    result = analysis.cold_lock(tt, Registers(), runs=100)
    print(f"fit error 95th percentile {result['norm_error_p95_pct']:.1f}% on the real noise")
    assert result["norm_error_p95_pct"] < 8


def test_cold_acquisition_at_4x_and_relock_at_2x(tt):
    print("ACQUIRE runs at 4x before the first normalisation and at 2x after it, in a loss of lock")
    runs = Runs([tt, tt], 300e6, [Registers(), Registers()])
    loop = Loop(runs, "acquire", 1 / 300e6, 1, 35, 512, 512 * 4096, cycles=10, record=())
    assert loop.gear().tolist() == [4, 4]
    loop.normalised[1] = True
    assert loop.gear().tolist() == [4, 2]
    locked = Loop(runs, "lock", 1 / 300e6, 1, 35, 512, 512 * 4096, cycles=10, record=())
    assert locked.gear().tolist() == [1, 1]
    locked.state[:] = ACQUIRE
    assert locked.gear().tolist() == [2, 2]


def test_cold_acquisition_moves_the_code_by_the_4x_step(tt):
    print("the first closed update of a cold start takes four times the default gains")
    runs = Runs([tt], 300e6, [Registers()])
    loop = Loop(runs, "acquire", 1 / 300e6, 1, 35, 512, 512 * 4096, cycles=4, record=("total", "fine"))
    loop.run()
    traces = loop.traces()
    total = int(traces["total"][0, 1])
    assert total != 0
    integrator, fine, _ = logic.filter_step(512 * 4096, total, Registers().kp, Registers().ki, 4)
    assert int(traces["fine"][0, 1]) == int(fine)
    _, slower, _ = logic.filter_step(512 * 4096, total, Registers().kp, Registers().ki, 2)
    assert int(slower) != int(fine)


def walking_loop(tt):
    runs = Runs([tt], 300e6, [Registers()])
    loop = Loop(runs, "acquire", 1 / 300e6, 1, 35, 512, 512 * 4096, cycles=10, record=())
    loop._start_walk(np.array([True]))
    return loop


def walk(loop, samples, saturated=()):
    codes = []
    for k, sample in enumerate(samples):
        code = loop._walk(np.array([sample]), np.array([k in saturated]), np.array([True]))
        codes.append(int(code[0]))
    return codes


def test_fit_runs_from_the_first_change_to_the_reversal(tt):
    loop = walking_loop(tt)

    # walk down: the error rises, and a code flipped back by jitter adds nothing
    codes = walk(loop, [1, 1, 1, 3, 1, 3, 3, 5, 5, 7])
    print(f"down leg: sum {loop.slope_sum[0]}, pairs {loop.slope_pairs[0]}")
    assert (int(loop.slope_sum[0]), int(loop.slope_pairs[0])) == (4, 6)
    assert codes[:-1] == [512 - 16] * 9 and codes[-1] == 512 + 16
    assert bool(loop.reversed[0]) and bool(loop.walk_up[0])

    # walk up: the error falls, counted with the sign turned
    codes = walk(loop, [7, 5, 5, 3, 3, 1, 1, -1, -1, -3, -5, -7])
    print(f"both legs: sum {loop.slope_sum[0]}, pairs {loop.slope_pairs[0]}")
    assert (int(loop.slope_sum[0]), int(loop.slope_pairs[0])) == (14, 14)
    assert codes[-2] == 512 + 16 and codes[-1] == 512 - 16
    assert not bool(loop.walk_failed[0])


def test_fit_fails_on_a_saturated_sample(tt):
    loop = walking_loop(tt)
    walk(loop, [1, 1, 3, 15, 5], saturated=(3,))
    assert bool(loop.walk_failed[0])


@pytest.mark.xfail(strict=True, reason="one of the four runs ends 8.1% off on the tt corner file once the cold "
                   "acquisition runs at 4x; the 8% budget is a 95th percentile, and on this noise the cold starts' "
                   "95th percentile is about 13.5% at either gear (model)")
def test_normalisation_ends_on_a_reversal(tt):
    result = analysis.normalise(tt, Registers(), references=(300e6,), runs=4)[300e6]
    print(f"pairs {result['slope_pairs']}, kp error {result['error_pct']}")
    assert np.all(result["slope_pairs"] >= Registers().norm_samples)
    assert np.all(np.abs(result["error_pct"]) < 8)


def test_cold_start_that_never_locks_reports_its_run_length(tt):
    print("a run that never locks counts at its end, so the figure fails instead of vanishing")
    result = analysis.cold_lock(tt, Registers(), runs=2, gain_factor=0.02, cycles=200)
    assert result["unlocked"] == 4
    ends = result["result"]["end"]
    assert result["cold_lock_us"] == pytest.approx(ends.max() * 1e6)
    assert 200 / 400e6 * 1e6 < result["cold_lock_us"] < 10
