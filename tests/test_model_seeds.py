"""Model runs on the DAC weights of the mismatch seeds"""

import json
import math

import numpy as np
import pytest

from model import __main__ as model_main
from model import analysis, jitter, linear, params
from model.plant import fine_table

F_REF = 400e6
ALPHA = 0.72 * 2 * math.pi * 5e6 / F_REF
BETA = ALPHA ** 2 / 4
OFFSETS = np.geomspace(1e4, 1e9, 51)
PATHS = {"divider": 50e-15, "buffer": 50e-15, "tdc": 50e-15}
SEEDS = {"0": [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 256.0, 512.0],
         "7": [1.1, 1.9, 4.2, 7.7, 16.3, 31.0, 65.5, 127.0, 258.0, 509.3]}


@pytest.fixture(scope="module")
def tt():
    return params.corner("tt")


def seeded_file(table):
    data = json.loads((params.CASES / "model_tt.json").read_text())
    data["figures"]["dac_seed_weights"] = table
    return data


def flat_table():
    return {"offset_hz": OFFSETS.tolist(), "carrier_hz": [4.8e9, 6.4e9],
            "ring": [[-100.0] * OFFSETS.size] * 2, "dac": [[-110.0] * OFFSETS.size] * 2}


# largest code step among the visited codes

def test_the_step_near_the_locked_code_is_taken_over_a_larger_one_far_off():
    levels = np.arange(1024, dtype=float)
    levels[501:] += 2.0         # 500 to 501 steps 3 LSB
    levels[901:] += 9.0         # 900 to 901 steps 10 LSB, far outside 505 +-9
    step, code = analysis.step_around(levels, 505, dither=1)
    print(f"near 505: {step:.1f} LSB from code {code}")
    assert (step, code) == (pytest.approx(3.0), 500)
    step, code = analysis.step_around(levels, 895, dither=1)
    assert (step, code) == (pytest.approx(10.0), 900)


def test_a_backward_step_counts_by_its_magnitude():
    levels = np.arange(1024, dtype=float)
    levels[501:] += 2.0          # +3 LSB at 500
    levels[511:] -= 6.0          # -5 LSB at 510
    step, code = analysis.step_around(levels, 505, dither=1)
    assert (step, code) == (pytest.approx(5.0), 510)
    print("and reversed: +5 at 500, -3 at 510")
    levels = np.arange(1024, dtype=float)
    levels[501:] += 4.0
    levels[511:] -= 4.0
    step, code = analysis.step_around(levels, 505, dither=1)
    assert (step, code) == (pytest.approx(5.0), 500)


def test_visited_codes_end_at_the_reach_plus_the_dither():
    levels = np.arange(1024, dtype=float)
    levels[515:] += 6.0          # 514 to 515: code 515 is outside 505 +- 9
    levels[514:] += 1.0          # 513 to 514: the last step inside it
    step, code = analysis.step_around(levels, 505, dither=1, reach=8)
    assert (step, code) == (pytest.approx(2.0), 513)
    step, code = analysis.step_around(levels, 505, dither=2, reach=8)
    assert (step, code) == (pytest.approx(7.0), 514)
    levels = np.arange(1024, dtype=float)
    levels[496:] += 6.0          # 495 to 496: outside 505 +- 9
    assert analysis.step_around(levels, 505, dither=1) == (pytest.approx(1.0), 496)


def test_step_at_the_ends_of_the_code_range():
    levels = np.arange(1024, dtype=float)
    levels[1:] += 3.0
    assert analysis.step_around(levels, 2, dither=1) == (pytest.approx(4.0), 0)
    assert analysis.step_around(levels, 1023, dither=1)[1] >= 1014


@pytest.mark.parametrize("levels, code, dither", [
    (np.arange(1023.0), 505, 1),
    (np.where(np.arange(1024) == 3, np.nan, np.arange(1024.0)), 505, 1),
    (np.arange(1024.0), -1, 1),
    (np.arange(1024.0), 1024, 1),
    (np.arange(1024.0), 505.0, 1),
    (np.arange(1024.0), 505, -1),
])
def test_step_refuses_garbled_input(levels, code, dither):
    with pytest.raises(ValueError):
        analysis.step_around(levels, code, dither)


def test_binary_weights_step_one_lsb_and_a_heavy_top_bit_steps_at_mid_scale(tt):
    step, _ = analysis.largest_step(tt, F_REF, dither=1)
    assert step == pytest.approx(1.0)
    heavy = tt.with_weights("heavy", 2.0 ** np.arange(10) * np.where(np.arange(10) == 9, 1.02, 1.0))
    steps = np.diff(fine_table(heavy))
    print(f"top bit 2% heavy: 511 to 512 steps {steps[511]:.2f} LSB, the others {steps[510]:.3f}")
    print("the loop locks at code 387 at 400 MHz, so the step at 511 is not visited")
    assert analysis.locked_codes(heavy, F_REF)[1] == 387
    step, code = analysis.largest_step(heavy, F_REF, dither=1)
    assert 378 <= code < 396 and step == pytest.approx(steps[510]) and step < 1


# worst over the weight sets

@pytest.mark.parametrize("values, lowest, expected", [
    ({"nominal": 4.5, "seed 3": 3.9}, True, ("seed 3", 3.9)),
    ({"seed 3": 3.9, "nominal": 4.5}, True, ("seed 3", 3.9)),
    ({"nominal": 3.9, "seed 3": 4.5}, True, ("nominal", 3.9)),
    ({"seed 3": 4.5, "nominal": 3.9}, True, ("nominal", 3.9)),
    ({"nominal": 1.2, "seed 8": 1.9}, False, ("seed 8", 1.9)),
    ({"seed 8": 1.9, "nominal": 1.2}, False, ("seed 8", 1.9)),
    ({"nominal": 1.9, "seed 8": 1.2}, False, ("nominal", 1.9)),
    ({"seed 8": 1.2, "nominal": 1.9}, False, ("nominal", 1.9)),
    ({"nominal": 0.2, "seed 1": math.inf}, False, ("seed 1", math.inf)),
])
def test_worst_over_weight_sets(values, lowest, expected):
    print(f"{'least' if lowest else 'greatest'} of {values}: {expected}")
    assert analysis.worst_set(values, lowest=lowest) == expected


def test_worst_over_weight_sets_takes_the_first_of_equals():
    assert analysis.worst_set({"nominal": 2.0, "seed 0": 2.0}) == ("nominal", 2.0)
    assert analysis.worst_set({"seed 0": 2.0, "nominal": 2.0}, lowest=True) == ("seed 0", 2.0)


@pytest.mark.parametrize("values", [{}, {"nominal": float("nan")}, {"nominal": "fast"}, [("nominal", 1.0)]])
def test_worst_over_weight_sets_refuses_garbled_values(values):
    with pytest.raises((ValueError, TypeError)):
        analysis.worst_set(values)


# DCO quantisation with a wider code step

def test_quantisation_factor_of_one_is_the_one_lsb_share():
    arguments = (flat_table(), PATHS, F_REF, 0.8e6, 10e-12, ALPHA, BETA)
    plain, _ = jitter.source_densities(*arguments, dither=1)
    unit, _ = jitter.source_densities(*arguments, dither=1, code_step=1.0)
    for name in jitter.SOURCES:
        assert np.array_equal(unit[name], plain[name])
    print("the share of one LSB: (K_DCO/(f_dco f_ref))^2/12 over the Nyquist band, first-order shaped, through 1 - H")
    offsets = jitter.grid()
    per_lsb = 0.8e6 / (16 * F_REF * F_REF)
    accumulate = np.abs(2 * np.sin(np.pi * offsets / F_REF)) ** 2
    high_pass = np.abs(1 - linear.closed_loop(ALPHA, BETA, F_REF, offsets)) ** 2
    expected = per_lsb ** 2 / 12 / (F_REF / 2) * (1 + 2.0 ** -12 / accumulate) * high_pass
    assert unit["dco_quantisation"] == pytest.approx(expected, rel=1e-12)


def test_quantisation_factor_of_two_gives_four_times_the_density():
    arguments = (flat_table(), PATHS, F_REF, 0.8e6, 10e-12, ALPHA, BETA)
    unit, _ = jitter.source_densities(*arguments, dither=1)
    double, _ = jitter.source_densities(*arguments, dither=1, code_step=2.0)
    print("the code step scales the quantisation and the tracking dither, and nothing else")
    for name in ("dco_quantisation", "gain_dither"):
        assert double[name] == pytest.approx(4 * unit[name], rel=1e-12)
    for name in jitter.SOURCES:
        if name not in ("dco_quantisation", "gain_dither"):
            assert np.array_equal(double[name], unit[name])
    parts, _, _ = jitter.estimate(*arguments, dither=1)
    doubled, _, _ = jitter.estimate(*arguments, dither=1, code_step=2.0)
    print(f"DCO quantisation {parts['dco_quantisation'] * 1e15:.1f} fs at 1 LSB, "
          f"{doubled['dco_quantisation'] * 1e15:.1f} fs at 2")
    assert doubled["dco_quantisation"] == pytest.approx(2 * parts["dco_quantisation"], rel=1e-9)
    assert doubled["total"] > parts["total"]


@pytest.mark.parametrize("code_step", [0.0, -1.0, float("nan"), float("inf")])
def test_quantisation_factor_refuses_garbled_steps(code_step):
    with pytest.raises(ValueError):
        jitter.estimate(flat_table(), PATHS, F_REF, 0.8e6, 10e-12, ALPHA, BETA, code_step=code_step)


def test_jitter_estimate_takes_the_step_of_each_reference():
    corner = params.from_dict(json.loads((params.CASES / "model_tt.json").read_text()))
    gains = {f_ref: (50, 50) for f_ref in analysis.REFERENCES}
    plain = analysis.jitter_estimate(corner, gains)
    stepped = analysis.jitter_estimate(corner, gains, code_steps={300e6: 3.0})
    assert stepped[300e6][0]["dco_quantisation"] == pytest.approx(3 * plain[300e6][0]["dco_quantisation"])
    assert stepped[400e6][0]["dco_quantisation"] == pytest.approx(plain[400e6][0]["dco_quantisation"])


# the seed table of the parameter file

def test_seed_table_is_read_with_whole_seeds():
    corner = params.from_dict(seeded_file({"value": SEEDS, "run": "dac sweeps"}))
    assert list(corner.seed_weights) == [0, 7]
    assert np.array_equal(corner.seed_weights[7], SEEDS["7"])
    assert params.from_dict(seeded_file({"value": SEEDS})).seed_weights.keys() == {0, 7}
    print("a file without a seed table runs on its nominal weights alone")
    assert params.corner("tt").seed_weights is None


@pytest.mark.parametrize("table", [
    {"run": "no value"},
    {"value": None},
    {"value": {}},
    {"value": [SEEDS["0"]]},
    {"value": {"0": SEEDS["0"][:9]}},
    {"value": {"0": SEEDS["0"] + [1024.0]}},
    {"value": {"0": [0.0] + SEEDS["0"][1:]}},
    {"value": {"0": [-1.0] + SEEDS["0"][1:]}},
    {"value": {"0": [float("nan")] + SEEDS["0"][1:]}},
    {"value": {"0": ["one"] + SEEDS["0"][1:]}},
    {"value": {"0": "1 2 4 8 16 32 64 128 256 512"}},
    {"value": {"a": SEEDS["0"]}},
    {"value": {"1.5": SEEDS["0"]}},
    {"value": {"-1": SEEDS["0"]}},
    {"value": {"": SEEDS["0"]}},
    {"value": {"1": SEEDS["0"], "01": SEEDS["7"]}},
])
def test_missing_or_garbled_seed_table_fails(table):
    with pytest.raises(ValueError):
        params.from_dict(seeded_file(table))


def test_corner_with_other_weights(tt):
    weights = np.array(SEEDS["7"])
    seeded = params.from_dict(seeded_file({"value": SEEDS})).with_weights("tt seed 7", weights)
    assert seeded.name == "tt seed 7" and seeded.seed_weights is None
    assert np.array_equal(seeded.dac_weights, weights)
    assert np.array_equal(seeded.f_low, tt.f_low)
    with pytest.raises(ValueError):
        tt.with_weights("short", weights[:9])


# gains and relock of the seeds

def test_cases_scale_by_the_ratio_of_typical_gains():
    cases = [(300e6, 40, 50), (300e6, 60, 70), (400e6, 30, 30)]
    scaled = analysis.scaled_cases(cases, {300e6: (66, 80), 400e6: (20, 15)}, {300e6: (55, 64), 400e6: (40, 30)})
    print(f"scaled {scaled}")
    assert scaled == [(300e6, 48, 62), (300e6, 72, 88), (400e6, 15, 15)]
    assert analysis.scaled_cases([(400e6, 1, 1)], {400e6: (1, 1)}, {400e6: (50, 50)}) == [(400e6, 1, 1)]
    with pytest.raises(ValueError):
        analysis.scaled_cases(cases, {300e6: (66, 80), 400e6: (20, 15)}, {300e6: (0, 64), 400e6: (40, 30)})


def test_relock_worst_of_each_corner():
    rows = [dict(corner="a", relock_us=0.10, error_ps=12.0), dict(corner="b", relock_us=0.30, error_ps=8.0),
            dict(corner="a", relock_us=0.20, error_ps=9.0), dict(corner="b", relock_us=float("nan"), error_ps=30.0)]
    assert analysis.relock_by_corner(rows) == {"a": (0.20, 12.0), "b": (math.inf, 30.0)}


def test_seeds_share_the_relock_noise_of_the_nominal_runs(tt):
    registers = params.Registers()
    gains = {(name, f_ref): (50, 50) for name in ("tt", "tt seed", "tt other") for f_ref in analysis.ENDS}
    alone = analysis.relock([tt], registers, gains)
    copies = [tt.with_weights("tt seed", tt.dac_weights), tt.with_weights("tt other", tt.dac_weights)]
    shared = analysis.relock(copies, registers, gains, shared_noise=True)
    worst = analysis.relock_by_corner(shared["rows"])
    print(f"alone {alone['relock_us']:.3f} us, {alone['relock_error_ps']:.2f} ps; in one batch {worst}")
    assert worst["tt seed"] == worst["tt other"] == (alone["relock_us"], alone["relock_error_ps"])


def test_corners_of_one_normalisation_batch_take_their_lone_stimulus(tt):
    registers = params.Registers()
    alone = analysis.normalise(tt, registers, references=(300e6,), runs=4)[300e6]
    heavy = tt.with_weights("heavy", 2.0 ** np.arange(10) * np.where(np.arange(10) == 4, 1.3, 1.0))
    both = analysis.normalise_corners([heavy, tt.with_weights("copy", tt.dac_weights)], registers,
                                      references=(300e6,), runs=4)
    print(f"kp alone {alone['kp']}, in the batch {both['copy'][300e6]['kp']}, heavy bit 4 {both['heavy'][300e6]['kp']}")
    for name in ("kp", "ki", "cal_error", "slope_sum"):
        assert np.array_equal(both["copy"][300e6][name], alone[name])
    with pytest.raises(ValueError):
        analysis.normalise_corners([tt, tt], registers, references=(300e6,), runs=4)


SHORT = dict(frequencies=np.array([2e6, 8e6]), pairs=2, settle=32, measure=512, converge=(200, 200))


def test_blocks_of_one_tracked_batch_take_their_lone_stimulus(tt):
    cases, jitter_at = [(F_REF, 50, 46)], {F_REF: 5e-12}
    alone = analysis.tracked_runs(tt, cases, jitter_at, [0.25], **SHORT)[0]
    other = tt.with_weights("heavy", 2.0 ** np.arange(10) * np.where(np.arange(10) == 4, 1.3, 1.0))
    blocks = analysis.tracked_blocks([(other, [(F_REF, 40, 40), (F_REF, 60, 60)], jitter_at, [0.5, 0.5]),
                                      (tt, cases, jitter_at, [0.25])], **SHORT)
    found = blocks[1][0]
    print(f"alone {alone['response_db']}, second block {found['response_db']}")
    assert len(blocks[0]) == 2
    for name in ("response_db", "error_db", "frequency"):
        assert np.array_equal(found[name], alone[name])
    assert found["tracked_gain"] == alone["tracked_gain"] and found["weight"] == alone["weight"]


# bandwidth of several weight sets

FREQUENCY = np.geomspace(0.7e6, 11.2e6, 9)


def falling_through(width):
    return np.minimum(1.0, -3.0 - 6.0 * np.log2(FREQUENCY / width))


def test_bandwidth_at_the_ends_of_the_sweep_is_a_bound():
    assert analysis.bounded_figures(FREQUENCY, falling_through(4e6))[0] == pytest.approx(4e6)
    assert analysis.bounded_figures(FREQUENCY, falling_through(4e6))[2] is None
    width, peaking, bound = analysis.bounded_figures(FREQUENCY, falling_through(20e6))
    assert (width, peaking, bound) == (pytest.approx(11.2e6), pytest.approx(1.0), "at least")
    width, _, bound = analysis.bounded_figures(FREQUENCY, falling_through(0.3e6))
    assert (width, bound) == (pytest.approx(0.7e6), "at most")
    with pytest.raises(ValueError):
        analysis.bounded_figures(FREQUENCY, np.full(9, np.nan))


def test_an_unresolved_set_leaves_the_other_sets_rows(monkeypatch, tt):
    calls = []

    def fake_blocks(blocks, registers=None, **options):
        calls.append([(corner.name, list(shares)) for corner, _, _, shares in blocks])
        found = []
        for corner, cases, jitter_at, shares in blocks:
            error = 0.05 if corner.name == "tt" else 0.5
            width = 4e6 if corner.name == "tt" else 6e6
            found.append([dict(frequency=FREQUENCY, response_db=falling_through(width), error_db=np.full(9, error),
                               tone=shares[0] * jitter_at[case[0]], weight=50.0, tracked_gain=1.0)
                          for case in cases])
        return found

    monkeypatch.setattr(analysis, "tracked_blocks", fake_blocks)
    other = tt.with_weights("tt seed 1", tt.dac_weights)
    results = analysis.bandwidth_sets([(tt, [(F_REF, 50, 46)], {F_REF: 4e-12}),
                                       (other, [(F_REF, 50, 46)], {F_REF: 4e-12})])
    print(f"runs by share: {calls}")
    assert [len(blocks) for blocks in calls] == [2, 1, 1]
    assert results[0]["unresolved"] is None and results[0]["bw_min_mhz"] == pytest.approx(4.0)
    assert not results[1]["rows"] and "does not resolve" in results[1]["unresolved"]


# the seeds split over processes

@pytest.mark.parametrize("seeds, jobs, expected", [
    (range(20), 4, [[0, 1, 2, 3, 4], [5, 6, 7, 8, 9], [10, 11, 12, 13, 14], [15, 16, 17, 18, 19]]),
    ([3, 9, 1, 7, 5], 3, [[3, 9], [1, 7], [5]]),
    ([4, 2], 5, [[4], [2]]),
    ([8, 6, 4], 1, [[8, 6, 4]]),
])
def test_seed_groups_keep_the_order_and_split_evenly(seeds, jobs, expected):
    assert model_main.seed_groups(seeds, jobs) == expected


@pytest.mark.parametrize("jobs", [0, -2])
def test_seed_groups_refuse_no_job(jobs):
    with pytest.raises(ValueError):
        model_main.seed_groups([1, 2, 3], jobs)


def test_split_seeds_give_the_figures_of_one_batch():
    corner = params.from_dict(seeded_file({"value": SEEDS}))
    registers = params.Registers()
    dither = analysis.tracking_dither(registers)
    typical = {f_ref: analysis.typical_gains(fits) for f_ref, fits in analysis.normalise(corner, registers).items()}
    one, one_resolved = model_main.seed_figures(corner, registers, dither, typical, [], False)
    split, split_resolved = model_main.seed_figures_split(corner, registers, dither, typical, [], False, 2)
    print(f"one batch {one}\nsplit {split}")
    assert list(split) == ["seed 0", "seed 7"] and one_resolved == split_resolved
    assert split == one
    # the two seeds differ, so figures given to the wrong seed would show
    assert split["seed 0"] != split["seed 7"]


# bandwidth at the start weight and with the tracking free

def widths_pair(worse):
    good = dict(rows=[{"tone_ps": 1.0}], bw_min_mhz=4.5, bw_max_mhz=5.5, peaking_db=1.0)
    bad = dict(rows=[{"tone_ps": 2.0}], bw_min_mhz=3.9, bw_max_mhz=6.0, peaking_db=1.8)
    return {"start": bad, "free": good} if worse == "start" else {"start": good, "free": bad}


@pytest.mark.parametrize("worse", ["start", "free"])
def test_set_figures_take_the_worse_of_start_and_free(worse):
    estimates = {300e6: ({"total": 2e-12, **{name: 1e-13 for name in jitter.SOURCES}}, None, None)}
    inputs = {300e6: {"total": 5e-12}}
    figures = model_main.set_figures(estimates, inputs, widths_pair(worse), 0.2, 15.0)
    other = "free" if worse == "start" else "start"
    assert (figures["bw_min_mhz"], figures["bw_max_mhz"], figures["peaking_db"]) == (3.9, 6.0, 1.8)
    assert figures["bw_tone_ps"] == 2.0
    assert (figures[f"bw_min_mhz_{worse}"], figures[f"bw_max_mhz_{worse}"], figures[f"peaking_db_{worse}"]) \
        == (3.9, 6.0, 1.8)
    assert (figures[f"bw_min_mhz_{other}"], figures[f"bw_max_mhz_{other}"], figures[f"peaking_db_{other}"]) \
        == (4.5, 5.5, 1.0)
    unresolved = dict(widths_pair(worse), free={"rows": []})
    assert "bw_min_mhz" not in model_main.set_figures(estimates, inputs, unresolved, 0.2, 15.0)
    with pytest.raises(ValueError):
        model_main.set_figures(estimates, inputs, {"start": widths_pair(worse)["start"]}, 0.2, 15.0)


def test_a_start_that_never_finishes_leaves_the_bandwidth_unresolved():
    class Held:
        tracked = np.array([True, False, False])
        steps = 0

        def step(self):
            self.steps += 1

    held = Held()
    with pytest.raises(analysis.Unresolved, match="2 runs"):
        analysis.measured_start(held, cycles=5)
    assert held.steps == 5


def test_seeds_whose_tracking_never_starts_keep_their_other_figures(monkeypatch):
    corner = params.from_dict(seeded_file({"value": SEEDS}))
    registers = params.Registers()
    dither = analysis.tracking_dither(registers)
    typical = {f_ref: analysis.typical_gains(fits) for f_ref, fits in analysis.normalise(corner, registers).items()}
    cases = [(f_ref, kp, kp) for f_ref in analysis.REFERENCES for kp in (40, 50)]

    def never(*args, **options):
        raise analysis.Unresolved("the tracking of 2 runs had not started 1024 cycles after lock")

    monkeypatch.setattr(analysis, "bandwidth_sets", never)
    figures, resolved = model_main.seed_figures(corner, registers, dither, typical, cases, True)
    print(figures)
    assert not resolved and list(figures) == ["seed 0", "seed 7"]
    assert all("bw_min_mhz" not in found and found["relock_error_ps"] > 0 for found in figures.values())
