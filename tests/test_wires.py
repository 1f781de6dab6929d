"""Run figures, limits and the wire-load and crossing tables"""

import importlib.util
import subprocess
from pathlib import Path

import pytest

from nenuphar import figures
from nenuphar.figures import Limit, RunError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
TABLE = figures.TABLE_HEADER + "\n|---|---|---|---|---|---|---|---|\n"
TOP = Limit("dco_top", "dco", "f_max_ghz", 6.4, None, "GHz")
BOTTOM = Limit("dco_bottom", "dco", "f_min_ghz", None, 4.8, "GHz")


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def make_run(out, bench, tag, printed, rows=(), table=TABLE):
    """A run folder as signoff sim leaves it: spec/values.csv, spec/table.md and the log."""
    folder = out / "spec" / bench / tag
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(printed)
    values = out / "spec" / "values.csv"
    old = values.read_text() if values.is_file() else "row,where,value,unit,netlist\n"
    values.write_text(old + "".join(f"{row},{where},{value},GHz,schematic\n" for row, where, value in rows))
    if table is not None:
        (out / "spec" / "table.md").write_text(table)
    return out


def commit_all(folder):
    """A git work tree at folder with everything in it committed, and its short hash."""
    def git(*words):
        return subprocess.run(["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@localhost",
                               *words], check=True, capture_output=True, text=True).stdout.strip()
    git("init", "-q")
    (Path(folder) / "marker").write_text("one\n")
    git("add", "-A")
    git("commit", "-q", "-m", "runs")
    return git("rev-parse", "--short=7", "HEAD")


# printed figures
def test_printed_figures_known_answer():
    print("figures among progress lines")
    text = ("dco bench at tt\n  band  0 fine    0: 9.676 GHz, vring 0.439 V\n"
            "f_min_ghz = 3.2566\nf_max_ghz = 10.5143\n  note = 5\noverlap_min_pct = 8.012e1\n")
    assert figures.parse_printed(text) == {"f_min_ghz": 3.2566, "f_max_ghz": 10.5143, "overlap_min_pct": 80.12}


@pytest.mark.parametrize("text", [
    "f_max_ghz = 10.5\nf_min_ghz = 3.2x\n",
    "f_max_ghz = nan\n",
    "f_max_ghz = 10.5\nf_max_ghz = 10.6\n",
    "dco bench failed: no waveform written\n",
    "",
])
def test_garbled_printed_figures_fail(text):
    with pytest.raises(RunError):
        figures.parse_printed(text)


# values.csv and table.md
def test_values_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndco_top,tt cwire=3e-16,10.2,GHz,schematic\n"
                    "dco_top,ss_hot,9.8,GHz,schematic\n")
    assert figures.read_values(path) == {("dco_top", "tt cwire=3e-16"): 10.2, ("dco_top", "ss_hot"): 9.8}


@pytest.mark.parametrize("text", [
    "row,where,value\ndco_top,tt,10.2\n",
    "row,where,value,unit,netlist\ndco_top,tt,ten,GHz,schematic\n",
    "row,where,value,unit,netlist\ndco_top,tt,10.2\n",
    "row,where,value,unit,netlist\ndco_top,tt,10.2,GHz,schematic,extra\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RunError):
        figures.read_values(path)


def test_missing_values_and_table_fail(tmp_path):
    with pytest.raises(RunError):
        figures.read_values(tmp_path / "values.csv")
    with pytest.raises(RunError):
        figures.check_table(tmp_path / "table.md")
    (tmp_path / "table.md").write_text("| Row | Limit |\n")
    with pytest.raises(RunError):
        figures.check_table(tmp_path / "table.md")


# run folders
def test_tag_known_answers():
    assert figures.parse_tag("ss_hot_temp_-40.0_vdd_0.665", CORNERS) == ("ss_hot", {"temp": -40.0, "vdd": 0.665})
    assert figures.parse_tag("tt_cwire_3e-16", CORNERS) == ("tt", {"cwire": 3e-16})
    assert figures.parse_tag("ff_cold", CORNERS) == ("ff_cold", {})


@pytest.mark.parametrize("tag", ["fast_temp_1", "tt_temp", "tt_temp_hot"])
def test_garbled_tags_fail(tag):
    with pytest.raises(RunError):
        figures.parse_tag(tag, CORNERS)


def test_find_run_picks_the_settings(tmp_path):
    print("a normal and a doubled run of the dco bench in one folder each")
    make_run(tmp_path / "base", "dco", "tt", "f_max_ghz = 10.5\n", [("dco_top", "tt", 10.5)])
    make_run(tmp_path / "wide", "dco", "tt_cwire_3e-16", "f_max_ghz = 9.9\n", [("dco_top", "tt cwire=3e-16", 9.9)])
    normal = figures.find_run([tmp_path], "dco", "tt", {}, CORNERS)
    doubled = figures.find_run([tmp_path], "dco", "tt", {"cwire": 0.3e-15}, CORNERS)
    assert normal.figures == {"f_max_ghz": 10.5} and normal.rows == {"dco_top": 10.5}
    assert doubled.figures == {"f_max_ghz": 9.9} and doubled.rows == {"dco_top": 9.9}
    with pytest.raises(RunError):
        figures.find_run([tmp_path], "dco", "ss_hot", {}, CORNERS)


def test_two_runs_of_one_case_fail(tmp_path):
    make_run(tmp_path / "first", "dco", "tt", "f_max_ghz = 10.5\n")
    make_run(tmp_path / "second", "dco", "tt", "f_max_ghz = 10.4\n")
    with pytest.raises(RunError):
        figures.find_run([tmp_path], "dco", "tt", {}, CORNERS)


def test_run_without_log_or_table_fails(tmp_path):
    out = make_run(tmp_path / "run", "dco", "tt", "f_max_ghz = 10.5\n")
    (out / "spec" / "dco" / "tt" / "command.log").unlink()
    with pytest.raises(RunError):
        figures.find_run([out], "dco", "tt", {}, CORNERS)
    other = make_run(tmp_path / "other", "dco", "tt", "f_max_ghz = 10.5\n", table=None)
    with pytest.raises(RunError):
        figures.find_run([other], "dco", "tt", {}, CORNERS)


def test_values_that_disagree_with_the_log_fail(tmp_path):
    out = make_run(tmp_path / "run", "dco", "tt", "f_max_ghz = 10.5\n", [("dco_top", "tt", 8.5)])
    run = figures.find_run([out], "dco", "tt", {}, CORNERS)
    with pytest.raises(RunError):
        figures.check_rows(run, [TOP])


# limits
def test_limits_read_through_includes(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(
        '[[spec]]\nname = "dco_top"\nfigure = "dco.f_max_ghz"\nmin = 6.4\nunit = "GHz"\n')
    (tmp_path / "signoff" / "main.toml").write_text(
        'include = "signoff/limits.toml"\n[[spec]]\nname = "power"\nfigure = "power.total_mw"\nmax = 32\n'
        'corners = ["tt"]\n')
    limits = figures.load_limits(tmp_path / "signoff" / "main.toml", tmp_path)
    assert [(limit.name, limit.bench, limit.figure, limit.minimum, limit.maximum) for limit in limits] == [
        ("dco_top", "dco", "f_max_ghz", 6.4, None), ("power", "power", "total_mw", None, 32.0)]
    assert limits[1].applies("tt") and not limits[1].applies("ss_hot")


def test_project_limits_hold_the_dco_rows():
    limits = {limit.name: limit for limit in figures.load_limits(ROOT / "signoff" / "nenuphar.toml", ROOT)}
    assert limits["dco_top"].minimum == 6.4
    assert limits["band_overlap"].figure == "overlap_min_pct"
    assert limits["restart_error"].maximum == 80


@pytest.mark.parametrize("text", ['include = "signoff/gone.toml"\n', '[[spec]]\nname = "x"\nfigure = "a.b"\n',
                                  '[[spec]]\nname = "x"\nmin = 1\n', "[[spec]\n"])
def test_broken_limits_fail(tmp_path, text):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "main.toml").write_text(text)
    with pytest.raises(RunError):
        figures.load_limits(tmp_path / "signoff" / "main.toml", tmp_path)


def test_status_against_both_kinds_of_bound():
    assert figures.status(TOP, 6.41, "tt") == "met"
    assert figures.status(TOP, 6.39, "tt") == "fails"
    assert figures.status(BOTTOM, 4.79, "tt") == "met"
    assert figures.status(BOTTOM, 4.81, "tt") == "fails"
    only_tt = Limit("power", "power", "total_mw", None, 32.0, corners=("tt",))
    assert figures.status(only_tt, 40.0, "ss_hot") == ""
    stretch = Limit("jitter_stretch", "model", "jitter_ps", None, 4.0, stretch=True)
    assert figures.status(stretch, 4.5, "tt") == "misses (stretch)"


def test_worst_case_in_both_orders():
    low, high = ("slow_cold", 6.5), ("fast_hot", 9.0)
    assert figures.worst_case(TOP, [low, high]) == low
    assert figures.worst_case(TOP, [high, low]) == low
    slow, fast = ("slow_cold", 3.2), ("fast_hot", 4.6)
    assert figures.worst_case(BOTTOM, [slow, fast]) == fast
    assert figures.worst_case(BOTTOM, [fast, slow]) == fast
    window = Limit("first", "div16", "first_edge_ck_count", 16.0, 16.0)
    assert figures.worst_case(window, [("a", 16.0), ("b", 18.0), ("c", 15.0)]) == ("b", 18.0)
    assert figures.worst_case(window, [("c", 15.0), ("a", 16.0)]) == ("c", 15.0)
    with pytest.raises(RunError):
        figures.worst_case(TOP, [("a", None)])


def test_change_known_answers():
    assert figures.change(10.0, 12.0) == pytest.approx((2.0, 20.0))
    assert figures.change(12.0, 9.0) == pytest.approx((-3.0, -25.0))
    assert figures.change(-4.0, -2.0) == pytest.approx((2.0, 50.0))
    assert figures.change(0.0, 1.0) == (1.0, None)
    assert figures.change(None, 1.0) == (None, None)


def test_ratio_to_the_top_limit():
    assert figures.ratio(8.0, 6.4) == pytest.approx(1.25)
    with pytest.raises(RunError):
        figures.ratio(None, 6.4)


def test_table_refuses_an_empty_first_cell():
    assert figures.rst_table(["a", "bb"], [["x", "1"]]).splitlines()[1] == "a  bb"
    with pytest.raises(ValueError):
        figures.rst_table(["a", "b"], [["", "1"]])
    with pytest.raises(ValueError):
        figures.rst_table(["a", "b"], [["x"]])


# the two scripts on made-up runs
def test_wire_table_marks_a_failing_row(tmp_path):
    wires = load("wires")
    base = make_run(tmp_path / "base", "dco", "ss_hot", "f_max_ghz = 8.0\nf_min_ghz = 3.0\n")
    out = tmp_path / "wires"
    make_run(out / "dco_ss_hot", "dco", "ss_hot_cwire_3e-16", "f_max_ghz = 6.0\nf_min_ghz = 2.5\n")
    commit = commit_all(tmp_path)
    rows, failures, sources = wires.compare([("dco", "ss_hot")], [base], out, [TOP, BOTTOM], CORNERS)
    top = next(row for row in rows if row[2] == "f_max_ghz")
    assert top[5:10] == ["8", "6", "-2", "-25.00%", "fails (0.15 fF: met)"]
    assert failures == [("dco_top", "dco", "ss_hot", "6")]
    assert sources == [
        ["dco", "ss_hot", "0.15 fF", commit, "``signoff sim signoff/nenuphar.toml dco --corner ss_hot``"],
        ["dco", "ss_hot", "0.3 fF", commit,
         "``signoff sim signoff/nenuphar.toml dco --corner ss_hot --at cwire=3e-16``"]]
    value, _, share, _ = wires.top_ratio(out, [TOP, BOTTOM], CORNERS)
    assert (value, share) == (6.0, pytest.approx(0.9375))


def test_wire_page_names_the_runs_left_out(tmp_path):
    wires = load("wires")
    page = tmp_path / "wires.rst"
    wires.write_doc(page, [], [], None, "dco at tt", [("loop", "tt"), ("tdc", "ss_hot")])
    text = page.read_text()
    print(text)
    assert "Runs in this table: dco at tt." in text
    assert "no run with doubled loads finished: loop at tt, tdc at ss_hot." in text


def test_wire_table_fails_without_a_baseline(tmp_path):
    wires = load("wires")
    out = tmp_path / "wires"
    make_run(out / "dco_tt", "dco", "tt_cwire_3e-16", "f_max_ghz = 6.0\n")
    empty = tmp_path / "empty" / "spec"
    empty.mkdir(parents=True)
    with pytest.raises(RunError):
        wires.compare([("dco", "tt")], [empty.parent], out, [TOP], CORNERS)


def test_crossings_pick_the_worst_and_the_misses(tmp_path):
    crossings = load("crossings")
    out = tmp_path / "crossings"
    make_run(out / "div16_slow_cold", "div16", "ss_hot_temp_-40.0_vdd_0.665",
             "release_fmax_ghz = 16\nfirst_edge_ck_count = 16\nfb_delay_ps = 68.9\n")
    make_run(out / "div16_fast_hot", "div16", "ff_cold_temp_125.0_vdd_0.665",
             "release_fmax_ghz = 4\nfirst_edge_ck_count = 17\nfb_delay_ps = 53.0\n")
    runs = [("div16", "slow_cold"), ("div16", "fast_hot")]
    limits = [limit for limit in crossings.BLOCK_LIMITS if limit.figure in ("release_fmax_ghz", "first_edge_ck_count")]
    records, worst, misses = crossings.judge(runs, out, limits)
    assert [(record[1], record[2], record[5]) for record in records] == [
        ("slow_cold", "release_fmax_ghz", "met"), ("slow_cold", "first_edge_ck_count", "met"),
        ("slow_cold", "fb_delay_ps", ""), ("fast_hot", "release_fmax_ghz", "fails"),
        ("fast_hot", "first_edge_ck_count", "fails"), ("fast_hot", "fb_delay_ps", "")]
    assert [(limit.figure, crossing, value) for limit, (crossing, value) in worst.items()] == [
        ("release_fmax_ghz", "fast_hot", 4.0), ("first_edge_ck_count", "fast_hot", 17.0)]
    assert [(what, crossing) for what, _, crossing, _ in misses] == [
        ("divider release", "fast_hot"), ("divider first edge", "fast_hot")]
    _, worst, _ = crossings.judge(list(reversed(runs)), out, limits)
    assert [crossing for crossing, _ in worst.values()] == ["fast_hot", "fast_hot"]

    table = crossings.pivot(records, worst, ["slow_cold", "fast_hot"])
    assert table[0] == ["div16", "release_fmax_ghz", "block guide", "at least 6.4 GHz", "16", "4 (fails)", "fast_hot"]
    assert table[2] == ["div16", "fb_delay_ps", "", "", "68.9", "53", ""]


def test_a_missing_figure_of_a_row_is_a_miss(tmp_path):
    crossings = load("crossings")
    out = tmp_path / "crossings"
    make_run(out / "dco_slow_cold", "dco", "ss_hot_temp_-40.0_vdd_0.665", "f_min_ghz = 2.9\n")
    records, _, misses = crossings.judge([("dco", "slow_cold")], out, [TOP, BOTTOM])
    assert [(record[2], record[5]) for record in records] == [("f_min_ghz", "met"), ("f_max_ghz", "not printed")]
    assert misses == [("dco_top", "dco", "slow_cold", "not printed against at least 6.4 GHz")]


def test_crossing_commands_set_every_name():
    crossings = load("crossings")
    words = crossings.command("div16", "fast_hot", Path("build/crossings"))
    assert words[words.index("--corner") + 1] == "ff_cold"
    assert [words[k + 1] for k, word in enumerate(words) if word == "--at"] == ["temp=125", "vdd=0.665"]


def test_a_stopped_bench_is_a_miss(tmp_path):
    crossings = load("crossings")
    out = tmp_path / "crossings"
    make_run(out / "div16_slow_cold", "div16", "ss_hot_temp_-40.0_vdd_0.665", "div16 bench failed: fb gave no first edge\n")
    records, worst, misses = crossings.judge([("div16", "slow_cold")], out, crossings.BLOCK_LIMITS)
    assert records[0][5] == "bench stopped" and worst == {}
    assert misses == [("bench stopped", "div16", "slow_cold", "div16 bench failed: fb gave no first edge")]


def test_a_stopped_bench_fails_the_wire_table(tmp_path):
    wires = load("wires")
    base = make_run(tmp_path / "base", "dco", "tt", "f_max_ghz = 8.0\n")
    out = tmp_path / "wires"
    make_run(out / "dco_tt", "dco", "tt_cwire_3e-16", "band 5 is not slower than band 4\n")
    commit_all(tmp_path)
    rows, failures, _ = wires.compare([("dco", "tt")], [base], out, [TOP], CORNERS)
    assert rows[0][9] == "bench stopped"
    assert failures == [("bench stopped", "dco", "tt", "band 5 is not slower than band 4")]


# where a run came from
def test_origin_names_the_commit_and_changes(tmp_path):
    commit = commit_all(tmp_path)
    (tmp_path / "runs").mkdir()
    assert figures.origin(tmp_path / "runs") == commit
    (tmp_path / "marker").write_text("two\n")
    assert figures.origin(tmp_path / "runs") == f"{commit} with uncommitted changes"


def test_origin_outside_a_work_tree_fails(tmp_path):
    with pytest.raises(RunError):
        figures.origin(tmp_path)
    with pytest.raises(RunError):
        figures.origin(tmp_path / "missing")


def test_made_by_tells_a_whole_run_from_a_bench_run(tmp_path):
    assert figures.made_by(tmp_path, "signoff/nenuphar.toml", "tdc", "ff_cold", {"temp": 125.0, "vdd": 0.665}) == \
        "signoff sim signoff/nenuphar.toml tdc --corner ff_cold --at temp=125 --at vdd=0.665"
    (tmp_path / "report.json").write_text("{}")
    assert figures.made_by(tmp_path, "signoff/nenuphar.toml", "tdc", "ff_cold", {}) == \
        "signoff run signoff/nenuphar.toml"


def test_crossing_sources_name_commit_and_settings(tmp_path):
    crossings = load("crossings")
    out = tmp_path / "crossings"
    make_run(out / "div16_fast_hot", "div16", "ff_cold_temp_125.0_vdd_0.665", "first_edge_ck_count = 16\n")
    commit = commit_all(tmp_path)
    assert crossings.sources_of([("div16", "fast_hot")], out) == [
        ["div16", "fast_hot", commit,
         "``signoff sim signoff/nenuphar.toml div16 --corner ff_cold --at temp=125 --at vdd=0.665``"]]


def test_wire_runs_are_named_by_their_own_record(tmp_path):
    print("a doubled run names the commit it recorded, not the work tree's later one")
    wires = load("wires")
    base = make_run(tmp_path / "base", "dco", "ss_hot", "f_max_ghz = 8.0\n")
    out = tmp_path / "wires"
    make_run(out / "dco_ss_hot", "dco", "ss_hot_cwire_3e-16", "f_max_ghz = 7.0\n")
    first = commit_all(tmp_path)
    wires.record("dco", "ss_hot", out, first)
    (tmp_path / "marker").write_text("two\n")
    subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@localhost",
                    "commit", "-qam", "later"], check=True)
    _, _, sources = wires.compare([("dco", "ss_hot")], [base], out, [TOP], CORNERS)
    later = figures.origin(base)
    assert later != first
    assert sources == [
        ["dco", "ss_hot", "0.15 fF", later, "``signoff sim signoff/nenuphar.toml dco --corner ss_hot``"],
        ["dco", "ss_hot", "0.3 fF", first,
         "``signoff sim signoff/nenuphar.toml dco --corner ss_hot --at cwire=3e-16``"]]


def test_crossing_runs_are_named_by_their_own_record(tmp_path):
    print("a crossing run names the commit it recorded, not the work tree's later one")
    crossings = load("crossings")
    out = tmp_path / "crossings"
    make_run(out / "div16_fast_hot", "div16", "ff_cold_temp_125.0_vdd_0.665", "first_edge_ck_count = 16\n")
    first = commit_all(tmp_path)
    crossings.record("div16", "fast_hot", out, first)
    (tmp_path / "marker").write_text("two\n")
    subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@localhost",
                    "commit", "-qam", "later"], check=True)
    assert figures.origin(out) != first
    assert crossings.sources_of([("div16", "fast_hot")], out) == [
        ["div16", "fast_hot", first,
         "``signoff sim signoff/nenuphar.toml div16 --corner ff_cold --at temp=125 --at vdd=0.665``"]]


def test_a_garbled_crossing_record_fails(tmp_path):
    crossings = load("crossings")
    out = tmp_path / "crossings"
    (out / "div16_fast_hot").mkdir(parents=True)
    (out / "div16_fast_hot" / crossings.RECORD).write_text('{"bench": "div16", "corner": "slow_cold", '
                                                           '"commit": "abc1234", "command": "x"}')
    with pytest.raises(RunError):
        crossings.sources_of([("div16", "fast_hot")], out)


def test_a_baseline_outside_a_work_tree_is_not_recorded(tmp_path):
    wires = load("wires")
    base = make_run(tmp_path / "base", "dco", "tt", "f_max_ghz = 8.0\n")
    assert wires.source("dco", "tt", "0.15 fF", base, {}) == ["dco", "tt", "0.15 fF", "not recorded", "not recorded"]


@pytest.mark.parametrize("text", ["not json", '{"bench": "dco", "corner": "tt"}',
                                  '{"bench": "tdc", "corner": "tt", "commit": "abc1234", "command": "x"}',
                                  '{"bench": "dco", "corner": "tt", "commit": "", "command": "x"}'])
def test_a_garbled_run_record_fails(tmp_path, text):
    wires = load("wires")
    (tmp_path / wires.RECORD).write_text(text)
    with pytest.raises(RunError):
        wires.recorded(tmp_path, "dco", "tt")


def test_a_where_field_gives_its_corner_and_settings():
    assert figures.where_settings("ff_cold temp=125 vdd=0.735") == ("ff_cold", {"temp": 125.0, "vdd": 0.735})
    assert figures.where_settings("tt") == ("tt", {})
    assert figures.same_where("ff_cold temp=125 vdd=0.735", "ff_cold", {"vdd": 0.735, "temp": 125})
    assert not figures.same_where("ff_cold temp=125 vdd=0.735", "ff_cold", {"temp": 125, "vdd": 0.7})
    assert not figures.same_where("ff_cold temp=125 vdd=0.735", "tt", {"temp": 125, "vdd": 0.735})


@pytest.mark.parametrize("where", ["", "ff_cold temp", "ff_cold temp=hot", "ff_cold =125"])
def test_a_garbled_where_field_fails(where):
    with pytest.raises(ValueError):
        figures.where_settings(where)
    assert not figures.same_where(where, "ff_cold", {"temp": 125})
