"""Code search from one band-end run"""

import math

import pytest

from nenuphar import codes, dco, spice

PS = 1e-12
VALUES = {"vdd": 0.7, "corner": "tt"}


def ring(band, fine):
    """A ring whose period grows 3 ps a band from 100 ps, and whose frequency rises 1e-4 a fine LSB."""
    return (1 + 1e-4 * (fine - 512)) / (100 * PS + 3 * PS * band)


@pytest.fixture
def runs(monkeypatch, tmp_path):
    """Stand in for the ring's transients and log each run by name."""
    made = []

    def sequence(values, folder, name, steps, vring_ic, quiet=False):
        made.append(name)
        return [{"band": band, "fine": fine, "f": ring(band, fine), "drift": 0.0, "vring": 0.4}
                for band, fine, _, _ in steps]

    monkeypatch.setattr(dco, "measure_sequence", sequence)
    monkeypatch.setattr(spice, "prepare", lambda folder: tmp_path)
    return made


@pytest.mark.parametrize("target, band", [(6.4e9, 19), (4.8e9, 36)])
def test_code_known_answer(runs, target, band):
    print(f"{target / 1e9} GHz: band {band} at fine 512 is {ring(band, 512) / 1e9:.4f} GHz")
    ends = codes.band_ends(VALUES, "ends")
    code = codes.code_from_ends(VALUES, target, "search", ends)
    exact = 512 + (target / ring(band, 512) - 1) / 1e-4
    assert code.band == band
    assert code.fine_exact == pytest.approx(exact, abs=1e-6)
    assert code.fine == round(exact)
    assert code.kdco == pytest.approx(1e-4 * ring(band, 512), rel=1e-9)


def test_one_end_run_serves_both_targets_as_find_code_does(runs):
    ends = codes.band_ends(VALUES, "ends")
    shared = [codes.code_from_ends(VALUES, target, "search", ends) for target in (4.8e9, 6.4e9)]
    assert runs.count("code_ends") == 1
    alone = [dco.find_code(VALUES, target, "search") for target in (4.8e9, 6.4e9)]
    assert runs.count("code_ends") == 3
    assert shared == alone
    assert shared[0].band != shared[1].band


def test_band_ends_out_of_order_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(dco, "measure_sequence", lambda *args, **kwargs: [
        {"band": dco.BANDS - 1, "fine": 512, "f": 2.5e9, "drift": 0.0, "vring": 0.4},
        {"band": 0, "fine": 512, "f": 8e9, "drift": 0.0, "vring": 0.4}])
    monkeypatch.setattr(spice, "prepare", lambda folder: tmp_path)
    with pytest.raises(spice.SimulationFailed):
        codes.band_ends(VALUES, "ends")


def test_swapped_ends_fail(runs):
    ends = codes.band_ends(VALUES, "ends")
    with pytest.raises(ValueError):
        codes.code_from_ends(VALUES, 6.4e9, "search", list(reversed(ends)))


def alter_runs(monkeypatch, change):
    """Let change(name, results) edit each stand-in run's results before the search sees them."""
    measured = dco.measure_sequence

    def altered(values, folder, name, steps, vring_ic, quiet=False):
        results = measured(values, folder, name, steps, vring_ic, quiet)
        change(name, results)
        return results

    monkeypatch.setattr(dco, "measure_sequence", altered)


def test_garbled_fine_run_fails(monkeypatch, runs):
    ends = codes.band_ends(VALUES, "ends")

    def garbled(name, results):
        if name == "code_fine":
            results[1]["f"] = math.nan

    alter_runs(monkeypatch, garbled)
    with pytest.raises(ValueError):
        codes.code_from_ends(VALUES, 6.4e9, "search", ends)


def test_band_drifting_after_its_step_is_measured_again_alone(monkeypatch, runs):
    ends = codes.band_ends(VALUES, "ends")

    def drifting(name, results):
        if name.startswith("code_bands"):
            results[2]["drift"] = 0.02
            results[2]["f"] *= 1.3

    alter_runs(monkeypatch, drifting)
    code = codes.code_from_ends(VALUES, 6.4e9, "search", ends)
    alone = [name for name in runs if name.endswith("_alone")]
    assert alone == [f"code_band_{code.band}_alone"]
    assert code.band == 19
    assert code.kdco == pytest.approx(1e-4 * ring(19, 512), rel=1e-9)


def test_band_drifting_alone_too_fails(monkeypatch, runs):
    ends = codes.band_ends(VALUES, "ends")

    def drifting(name, results):
        if name.startswith("code_bands"):
            results[2]["drift"] = 0.02
        if name.endswith("_alone"):
            results[0]["drift"] = -0.02

    alter_runs(monkeypatch, drifting)
    with pytest.raises(spice.SimulationFailed):
        codes.code_from_ends(VALUES, 6.4e9, "search", ends)
