"""Datasheet performance table"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "performance"

ROWS = [
    {"name": "tdc_step", "max": 14, "unit": "ps", "about": "mean step, |DNL| aside"},
    {"name": "dco_top", "min": 6.4, "unit": "GHz", "about": "highest band"},
    {"name": "power", "max": 32, "unit": "mW", "corners": ["tt"], "about": "locked"},
    {"name": "standby_power", "max": 0.3, "unit": "mW", "corners": ["tt"], "stretch": True, "about": "standby"},
]


@pytest.fixture(scope="module")
def performance():
    spec = importlib.util.spec_from_file_location("performance", ROOT / "bench" / "performance.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row_cells(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f"   * - ``{name}``"))
    return [line.strip()[2:] for line in lines[start + 1:start + 6]]


def test_values_sit_under_their_corners(performance):
    values = performance.read_values(CASES / "values.csv")
    text = performance.table(ROWS, values, "a test run")
    assert row_cells(text, "tdc_step") == ["at most 14", "ps", "7.5", "14.5 (missed)", "5.7"]
    assert row_cells(text, "dco_top") == ["at least 6.4", "GHz", "6.3 (missed)", "9.7", "not run"]
    assert row_cells(text, "power") == ["at most 32", "mW", "1.2", "", ""]
    assert row_cells(text, "standby_power") == ["at most 0.3 (stretch)", "mW", "not run", "", ""]
    assert "a test run" in text
    assert "\\|DNL\\|" in text


def test_a_miss_is_judged_by_the_side_of_its_limit(performance):
    assert performance.misses({"max": 14}, 14.1) and not performance.misses({"max": 14}, 13.9)
    assert performance.misses({"min": 6.4}, 6.3) and not performance.misses({"min": 6.4}, 6.5)


def test_the_configuration_gives_every_row(performance):
    rows = performance.spec_rows(performance.CONFIG)
    names = [row["name"] for row in rows]
    assert "power" in names and "slack_slow" in names and "tdc_offset" in names
    assert len(names) == len(set(names))


def test_garbled_or_missing_values_fail(performance, tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\ntdc_step,tt,seven\n")
    with pytest.raises(performance.TableError):
        performance.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("tdc_step,tt,7.5\n")
    with pytest.raises(performance.TableError):
        performance.read_values(headless)
    with pytest.raises(performance.TableError):
        performance.read_values(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value\n")
    with pytest.raises(performance.TableError):
        performance.read_values(empty)


def test_a_row_without_a_limit_fails(performance):
    with pytest.raises(performance.TableError):
        performance.limit_text({"name": "odd"})


FAST_HOT = {"name": "dco_bottom_fast_hot", "max": 4.8, "unit": "GHz", "corners": ["ff_cold"],
            "at": {"temp": 125, "vdd": [0.7, 0.735]}, "about": "slowest code, fast and hot"}


def test_a_row_with_settings_lists_each_of_them(performance, tmp_path):
    lines = ["row,where,value", "dco_bottom_fast_hot,ff_cold temp=125.0 vdd=0.735,4.9",
             "dco_bottom_fast_hot,ff_cold temp=125.0 vdd=0.7,4.2", "dco_bottom_fast_hot,ff_cold,3.5"]
    expected = ["at most 4.8", "GHz", "", "", "4.2 at temp=125 vdd=0.7, 4.9 (missed) at temp=125 vdd=0.735"]
    for order in (lines[1:], lines[:0:-1]):
        path = tmp_path / "values.csv"
        path.write_text("\n".join([lines[0]] + order) + "\n")
        text = performance.table([FAST_HOT], performance.read_values(path), "a test run")
        assert row_cells(text, "dco_bottom_fast_hot") == expected


def test_a_row_with_settings_and_no_values_is_not_run(performance):
    values = performance.read_values(CASES / "values.csv")
    text = performance.table([FAST_HOT], values, "a test run")
    assert row_cells(text, "dco_bottom_fast_hot") == ["at most 4.8", "GHz", "", "", "not run"]


def test_a_garbled_setting_fails(performance):
    with pytest.raises(performance.TableError):
        performance.cell(FAST_HOT, {("dco_bottom_fast_hot", "ff_cold temp=hot"): 4.2}, "ff_cold")
