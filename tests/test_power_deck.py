"""Closed-loop deck with a supply source for each block"""

from pathlib import Path

import pytest

from nenuphar import closed_loop

ROOT = Path(__file__).resolve().parents[1]
CORE = (ROOT / "analog" / "pll_analog.sp").read_text()
VALUES = {"vdd": 0.7, "header": "/nokit/header.sp", "netlist": "/nokit/netlist.sp", "corner": "tt"}


def words_of(text, first):
    return [line.split() for line in text.splitlines() if line.split() and line.split()[0].lower() == first]


def test_each_block_gets_its_own_supply():
    text = closed_loop.split_supplies(CORE)
    print(text)
    header = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")][0]
    supplies = [closed_loop.supply_node(cell) for cell in closed_loop.ANALOG_CELLS]
    assert header[1] == closed_loop.SPLIT_CORE and header[2:7] == supplies and header[7] == "vss"
    for name, cell in (("xdac", "dco_dac"), ("xring", "dco_ring"), ("xdiv", "div16"), ("xtdc", "tdc"),
                       ("xbuf", "clkbuf")):
        (words,) = words_of(text, name)
        assert words[1] == closed_loop.supply_node(cell) and words[-1] == cell
    assert words_of(text, "xdac")[0][-2] == "vring_feed" and words_of(text, "xring")[0][3] == "vring"
    assert words_of(text, closed_loop.FEED_SOURCE) == [[closed_loop.FEED_SOURCE, "vring_feed", "vring", "0"]]
    assert "vdd" not in text.lower().replace("vdd_", "")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Xbuf vdd vss ck out clkbuf\n", ""),
    lambda text: text.replace("Xbuf vdd vss ck out clkbuf\n", "Xbuf vdd vss ck out clkbuf\nXbuf2 vdd vss ck out2 clkbuf\n"),
    lambda text: text.replace("Cck ck vss {cwire}", "Cck ck vdd {cwire}"),
    lambda text: text.replace("Xdiv vdd vss ck rst fb div16", "Xdiv vss vss ck rst fb div16"),
    lambda text: text.replace(".subckt pll_analog vdd vss", ".subckt pll_analog vss"),
], ids=["block missing", "block twice", "other element on vdd", "block without vdd", "no vdd port"])
def test_a_core_that_does_not_split_fails(change):
    changed = change(CORE)
    assert changed != CORE
    with pytest.raises(ValueError):
        closed_loop.split_supplies(changed)


@pytest.fixture()
def no_runs(monkeypatch):
    monkeypatch.setattr(closed_loop.cosim, "build", lambda folder, settings: Path(folder) / "loop_core.vvp")
    monkeypatch.setattr(closed_loop, "dac_bias", lambda values, folder, setup: {"vref": 0.40, "vbp": 0.41,
                                                                                 "vbf": 0.42})
    monkeypatch.setattr(closed_loop.kit, "cells", lambda names, path: Path(path).write_text("* kit\n"))


def deck_text(tmp_path, **options):
    setup = closed_loop.Setup(mode="transistors", f_ref=400e6, band=20, fine=500, vring=0.45, cycles=6, **options)
    path, *_ = closed_loop.deck(setup, VALUES, tmp_path / "run")
    return path.read_text()


def test_the_other_benches_keep_one_supply(tmp_path, no_runs):
    text = deck_text(tmp_path)
    assert f".include {ROOT / 'analog' / 'pll_analog.sp'}" in text
    assert "vsupply_" not in text and "i(" not in text
    assert words_of(text, "vawake")[0][3:] == ["dc", "0"]
    assert words_of(text, "xpll")[0][1:3] == ["vdd", "0"] and words_of(text, "xpll")[0][-1] == "pll_analog"


def test_the_power_deck_names_a_source_for_each_block(tmp_path, no_runs):
    text = deck_text(tmp_path, supplies=True)
    assert (tmp_path / "run" / f"{closed_loop.SPLIT_CORE}.sp").is_file()
    for cell in closed_loop.ANALOG_CELLS:
        assert words_of(text, closed_loop.supply_source(cell)) == [[closed_loop.supply_source(cell),
                                                                    closed_loop.supply_node(cell), "0", "{vdd}"]]
    (save,) = words_of(text, ".save")
    (written,) = words_of(text, "wrdata")
    for probe in closed_loop.supply_currents():
        assert probe in save and probe in written
    assert words_of(text, "xpll")[0][-1] == closed_loop.SPLIT_CORE


def test_a_standby_deck_holds_the_request_low(tmp_path, no_runs):
    text = deck_text(tmp_path, supplies=True, awake=False)
    assert words_of(text, "vawake")[0][3:] == ["dc", "0.7"]
