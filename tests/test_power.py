"""Supply power and the logic's power report"""

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from nenuphar import power
from nenuphar.power import PowerError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 2.5e-9
VDD = 0.7


def pulses(peak, duty, periods=4):
    """A supply current of -peak for the first duty of each period and 0 after, with square edges.

    Each edge is two samples at one time, as ngspice writes a breakpoint.
    """
    time, current = [], []
    for period in range(periods):
        start = period * PERIOD
        time += [start, start + duty * PERIOD, start + duty * PERIOD, start + PERIOD]
        current += [-peak, -peak, 0.0, 0.0]
    return np.array(time), np.array(current)


# Windows of whole cycles
def test_the_window_spans_whole_cycles():
    edges = PERIOD * np.arange(6) + 0.1e-9
    assert power.cycle_window(edges, 2, 3) == pytest.approx((2 * PERIOD + 0.1e-9, 5 * PERIOD + 0.1e-9))


@pytest.mark.parametrize("first, count", [(3, 3), (-1, 2), (0, 0)])
def test_a_window_past_the_edges_fails(first, count):
    with pytest.raises(PowerError):
        power.cycle_window(PERIOD * np.arange(6), first, count)


def test_edges_out_of_order_fail():
    with pytest.raises(PowerError):
        power.cycle_window([0.0, 2 * PERIOD, PERIOD, 3 * PERIOD], 0, 2)


# Mean current and supply power
def test_a_quarter_duty_pulse_gives_a_quarter_of_its_power():
    time, current = pulses(4e-3, 0.25)
    value = power.supply_power(time, current, VDD, PERIOD, 3 * PERIOD)
    print(f"{value * 1e3:.4f} mW")
    assert value == pytest.approx(0.7e-3, rel=1e-9)


def test_a_window_between_samples_is_interpolated():
    time = np.array([0.0, 1e-9])
    current = np.array([0.0, -1e-3])
    assert power.mean_current(time, current, 0.3e-9, 0.8e-9) == pytest.approx(-0.55e-3, rel=1e-9)


def test_a_step_at_the_window_start_counts_from_its_new_level():
    time, current = pulses(4e-3, 0.25)
    assert power.mean_current(time, current, PERIOD, PERIOD + PERIOD / 8) == pytest.approx(-4e-3, rel=1e-9)
    assert power.mean_current(time, current, PERIOD / 4, PERIOD) == pytest.approx(0.0, abs=1e-15)


def test_unequal_supplies_keep_their_own_power():
    time, first = pulses(4e-3, 0.25)
    columns = {"time": time, "i(a)": first, "i(b)": first * 3}
    for names in (("a", "b"), ("b", "a")):
        found = power.source_powers(columns, VDD, 0, 4 * PERIOD, {name: f"i({name})" for name in names})
        assert found["a"] == pytest.approx(0.7e-3, rel=1e-9)
        assert found["b"] == pytest.approx(2.1e-3, rel=1e-9)


def test_a_source_that_takes_power_fails():
    time, current = pulses(4e-3, 0.25)
    with pytest.raises(PowerError, match="deliver"):
        power.source_powers({"time": time, "i(a)": -current}, VDD, 0, 4 * PERIOD, {"a": "i(a)"})


@pytest.mark.parametrize("columns", [
    {"time": np.linspace(0, 1e-8, 11)},
    {"time": np.linspace(0, 1e-8, 11), "i(a)": np.zeros(11)},
    {"time": np.linspace(0, 1e-8, 11), "i(a)": np.full(11, np.nan)},
    {"i(a)": -np.ones(11)},
], ids=["missing", "no current", "not a number", "no time"])
def test_a_missing_or_empty_source_fails(columns):
    with pytest.raises(PowerError):
        power.source_powers(columns, VDD, 0, 1e-8, {"a": "i(a)"})


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 1e-8 + 1e-12), (5e-9, 5e-9)])
def test_a_window_outside_the_run_fails(start, stop):
    time, current = pulses(4e-3, 0.25)
    with pytest.raises(PowerError):
        power.mean_current(time, current, start, stop)


def test_time_running_backwards_fails():
    with pytest.raises(PowerError):
        power.mean_current([0.0, 2e-9, 1e-9, 3e-9], [-1e-3] * 4, 0, 3e-9)


# wrdata columns
def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("time i(vsupply_tdc) v(en)\n0 -1e-3 0\n1e-9 -2e-3 0.7\n")
    columns = power.read_columns(path)
    assert list(columns) == ["time", "i(vsupply_tdc)", "v(en)"]
    assert columns["i(vsupply_tdc)"].tolist() == [-1e-3, -2e-3]


@pytest.mark.parametrize("text", ["i(a) v(b)\n0 1\n1 2\n", "time i(a)\n0 -1\n1 x\n", "time i(a)\n0 -1 3\n1 -1 3\n",
                                  "time i(a)\n0 -1\n", ""],
                         ids=["no time", "garbled", "short header", "one row", "empty"])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "loop.dat"
    path.write_text(text)
    with pytest.raises(PowerError):
        power.read_columns(path)


def test_missing_columns_fail(tmp_path):
    with pytest.raises(OSError):
        power.read_columns(tmp_path / "loop.dat")


# The bench's split of the DAC's supply
@pytest.fixture()
def power_bench():
    spec = importlib.util.spec_from_file_location("power_bench", ROOT / "bench" / "power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_columns(feed):
    time, current = pulses(4e-3, 0.25)
    columns = {"time": time, "i(vsupply)": current / 4, "i(v.xpll.vfeed)": np.full(time.size, feed)}
    for index, cell in enumerate(("dco_dac", "dco_ring", "div16", "tdc", "clkbuf")):
        columns[f"i(vsupply_{cell})"] = current * (index + 1)
    return columns


def test_the_ring_feed_is_a_share_of_the_dac(power_bench):
    found = power_bench.block_powers(bench_columns(1e-3), VDD, 0, 4 * PERIOD)
    assert found["dac"] == pytest.approx(0.7e-3, rel=0.01)
    assert found["ring"] == pytest.approx(1.4e-3, rel=0.01)
    assert found["clkbuf"] == pytest.approx(3.5e-3, rel=0.01)
    assert found["ring_feed"] == pytest.approx(0.7e-3, rel=1e-9)
    assert power_bench.analog_total(found) == pytest.approx(0.7e-3 * 15, rel=0.01)


@pytest.mark.parametrize("feed", [-0.5e-3, 2e-3], ids=["backwards", "more than the DAC"])
def test_a_wrong_ring_feed_fails(power_bench, feed):
    with pytest.raises(PowerError):
        power_bench.block_powers(bench_columns(feed), VDD, 0, 4 * PERIOD)


# OpenSTA's power report
def report(**changes):
    groups = {
        "Sequential": {"internal": 2e-4, "switching": 1e-5, "leakage": 1e-7, "total": 2.101e-4},
        "Combinational": {"internal": 1e-4, "switching": 5e-5, "leakage": 2e-7, "total": 1.502e-4},
        "Clock": {"internal": 3e-4, "switching": 1e-4, "leakage": 0.0, "total": 4e-4},
        "Macro": {"internal": 0.0, "switching": 0.0, "leakage": 0.0, "total": 0.0},
        "Pad": {"internal": 0.0, "switching": 0.0, "leakage": 0.0, "total": 0.0},
        "Total": {"internal": 6e-4, "switching": 1.6e-4, "leakage": 3e-7, "total": 7.603e-4},
    }
    for group, row in changes.items():
        if row is None:
            groups.pop(group)
        else:
            groups[group] = {**groups[group], **row}
    return json.dumps(groups)


def test_the_power_report_gives_each_group():
    groups = power.read_power_json(report())
    assert groups["Total"]["total"] == pytest.approx(7.603e-4)
    assert groups["Clock"]["switching"] == pytest.approx(1e-4)


@pytest.mark.parametrize("text", [
    report(Clock=None),
    report(Sequential={"leakage": -1e-7}),
    report(Combinational={"total": 3.0e-4}),
    report(Total={"total": "0.76 mW"}),
    report(Sequential={"total": 0.0}, Combinational={"total": 0.0}, Clock={"total": 0.0}, Total={"total": 0.0}),
    "Sequential 1e-4",
    "[1, 2]",
], ids=["missing group", "negative", "groups off the total", "text", "no power", "not json", "not a table"])
def test_a_garbled_power_report_fails(text):
    with pytest.raises(PowerError):
        power.read_power_json(text)


def test_the_net_counts_give_the_share():
    assert power.read_net_annotation("Annotated 80 pin activities.\nnets_annotated = 120\nnets = 12000\n") \
        == (120, 12000)


@pytest.mark.parametrize("text", [
    "nets_annotated = 0\nnets = 12000\n",
    "nets = 12000\n",
    "nets_annotated = 10\nnets = 12000\nnets_annotated = 12\n",
    "nets_annotated = 120\nnets = 100\n",
    "nets_annotated = 1.5\nnets = 100\n",
], ids=["none annotated", "missing", "twice", "more than all", "not a count"])
def test_bad_net_counts_fail(text):
    with pytest.raises(PowerError):
        power.read_net_annotation(text)


# Lock and standby checks
def locked_edges(late=0.0, ring=6.4e9, cycles=8):
    ref = 2.5e-9 * np.arange(cycles + 1)
    fb = ref[1:] + late
    ck = np.arange(0, ref[-1], 1 / ring)
    return ck, ref, fb


def test_a_locked_run_gives_its_ring_and_fb_errors():
    ck, ref, fb = locked_edges(late=3e-12)
    frequency, errors = power.lock_check(ck, ref, fb, ref[2], ref[8], 6.4e9, 0.005, 50e-12)
    assert frequency == pytest.approx(6.4e9, rel=1e-6)
    assert errors == pytest.approx(np.full(errors.size, 3e-12), abs=1e-15)
    _, early = power.lock_check(*locked_edges(late=-3e-12), ref[2], ref[8], 6.4e9, 0.005, 50e-12)
    assert np.all(early < 0)


@pytest.mark.parametrize("options", [{"ring": 6.45e9}, {"late": 60e-12}, {"late": -60e-12}],
                         ids=["off frequency", "fb late", "fb early"])
def test_an_unlocked_run_fails(options):
    ck, ref, fb = locked_edges(**options)
    with pytest.raises(PowerError):
        power.lock_check(ck, ref, fb, ref[2], ref[8], 6.4e9, 0.005, 50e-12)


def test_a_run_that_lost_its_fb_edges_fails():
    ck, ref, fb = locked_edges()
    with pytest.raises(PowerError):
        power.lock_check(ck, ref, fb[:4], ref[2], ref[8], 6.4e9, 0.005, 50e-12)


def standby_columns():
    time = np.linspace(0, 15e-9, 301)
    return {"time": time, "v(en)": np.zeros(time.size), "v(rst)": np.full(time.size, VDD),
            "v(xpll.ck)": np.zeros(time.size)}


def test_a_held_standby_passes():
    power.standby_check(standby_columns(), VDD, "v(xpll.ck)")


@pytest.mark.parametrize("column, level", [("v(en)", VDD), ("v(rst)", 0.0), ("v(xpll.ck)", VDD)],
                         ids=["en rose", "rst fell", "ring ran"])
def test_a_standby_that_wakes_fails(column, level):
    columns = standby_columns()
    columns[column] = columns[column].copy()
    columns[column][150:160] = level
    with pytest.raises(PowerError):
        power.standby_check(columns, VDD, "v(xpll.ck)")


def test_a_standby_without_its_nodes_fails():
    columns = standby_columns()
    del columns["v(rst)"]
    with pytest.raises(PowerError):
        power.standby_check(columns, VDD, "v(xpll.ck)")
