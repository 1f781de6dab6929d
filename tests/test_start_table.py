"""Start weight table of the gain tracking"""

import sys

import numpy as np
import pytest

from model import start_table


def test_start_table_files_are_the_generator_output():
    weights = start_table.table()
    assert start_table.RTL_FILE.read_text() == start_table.rtl_text(weights)
    assert start_table.MODEL_FILE.read_text() == start_table.model_text(weights)


def test_relay_weight_known_answers():
    # small noise: a relay of +-w in noise of sigma half steps has the gain 2w*phi(0)/sigma
    assert start_table.relay_weight(0.3) == pytest.approx(64 * 0.3 * np.sqrt(np.pi / 2), rel=1e-3)
    # the exact answer at one half step: E[y*e] = 64*E[e^2], by numerical integration
    sigma = 1.0
    grid = np.linspace(-40, 40, 800001)
    density = np.exp(-grid ** 2 / 2) / np.sqrt(2 * np.pi)
    codes = np.clip(2 * np.floor(grid / 2) + 1, -15, 15)
    centre = np.trapezoid(np.where(np.abs(codes) == 1, np.abs(grid), 0) * density, grid)
    outer = np.trapezoid(np.where(np.abs(codes) > 1, 64 * codes * grid, 0) * density, grid)
    assert start_table.relay_weight(sigma) == pytest.approx((64 * sigma ** 2 - outer) / centre, rel=1e-4)
    # wide noise sees the staircase as linear
    assert start_table.relay_weight(3.0) == pytest.approx(64, abs=0.5)
    assert start_table.outer_share(1.0) == pytest.approx(0.0455003, rel=1e-5)
    assert start_table.sigma_of_share(start_table.outer_share(0.8)) == pytest.approx(0.8, rel=1e-9)
    for garbled in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            start_table.relay_weight(garbled)
    for garbled in (0.0, 1.0, 1.5):
        with pytest.raises(ValueError):
            start_table.sigma_of_share(garbled)


def test_start_table_rises_with_the_count():
    weights = start_table.table()
    assert start_table.table(scale=1.0)[:4] == [51, 55, 57, 59]
    print(f"counts 0 to 8: {weights[:9]}, 16: {weights[16]}, 256: {weights[256]}")
    assert len(weights) == 257 and all(1 <= value <= 127 for value in weights)
    assert all(later >= earlier for earlier, later in zip(weights, weights[1:]))
    assert weights[:4] == [52, 57, 59, 61]


def test_check_fails_on_a_changed_or_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["start_table", "--check"])
    assert start_table.main() == 0
    changed = tmp_path / "start_weights.py"
    changed.write_text(start_table.MODEL_FILE.read_text().replace("52,", "53,", 1))
    monkeypatch.setattr(start_table, "MODEL_FILE", changed)
    assert start_table.main() == 1
    monkeypatch.setattr(start_table, "MODEL_FILE", tmp_path / "missing.py")
    assert start_table.main() == 1
    assert "differs" in capsys.readouterr().out
