"""Logic power from a netlist, its Liberty and a VCD"""

import os
import re
import sys
from pathlib import Path

import pytest

from nenuphar import logic_power
from nenuphar.power import PowerError

ROOT = Path(__file__).resolve().parents[1]
PERIOD_PS = 2500
VDD = 0.7
LOAD_FF = 10.0

# Two inverters from q to the output y, which carries 10 fF
NETLIST = """module pll_logic (ref_clock, fb, q, y);
 input ref_clock;
 input fb;
 input q;
 output y;
 wire n1;
 INVx1_ASAP7_75t_R u1 (.A(q), .Y(n1));
 INVx1_ASAP7_75t_R u2 (.A(n1), .Y(y));
endmodule
"""


def inverter_liberty():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        pytest.fail("FLOW_HOME is not set, so the kit's Liberty can't be found")
    path = Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM" / "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return [path]


def results(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "6_final.v").write_text(NETLIST)
    (folder / "6_final.sdc").write_text(f"set_load {LOAD_FF} [get_ports y]\n")
    return folder


def write_vcd(path, cycles, toggles, cells=True, scope="pll_logic"):
    """Both clocks at 400 MHz and q toggling toggles times a cycle, with each inverter's pins when cells."""
    lines = ["$timescale 1ps $end", f"$scope module {scope} $end", "$var wire 1 ! ref_clock $end",
             '$var wire 1 " fb $end', "$var wire 1 # q $end", "$var wire 1 $ y $end"]
    if cells:
        lines += ["$scope module u1 $end", "$var wire 1 # A $end", "$var wire 1 % Y $end", "$upscope $end",
                  "$scope module u2 $end", "$var wire 1 % A $end", "$var wire 1 $ Y $end", "$upscope $end"]
    lines += ["$upscope $end", "$enddefinitions $end"]
    changes = {0: ["1!", '1"', "0#", "1%", "0$"]}
    q = 0
    for cycle in range(cycles):
        start = cycle * PERIOD_PS
        changes.setdefault(start, []).extend([] if cycle == 0 else ["1!", '1"'])
        changes.setdefault(start + PERIOD_PS // 2, []).extend(["0!", '0"'])
        for toggle in range(toggles):
            q ^= 1
            changes.setdefault(start + 100 + toggle * PERIOD_PS // (toggles + 1), []).extend(
                [f"{q}#", f"{1 - q}%", f"{q}$"])
    changes.setdefault(cycles * PERIOD_PS, []).extend(["1!", '1"'])
    for moment in sorted(changes):
        lines.append(f"#{moment}")
        if moment == 0:
            lines += ["$dumpvars", *changes[moment], "$end"]
        else:
            lines += changes[moment]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, window="locked", **options):
    folder = results(tmp_path / "results")
    vcd = write_vcd(tmp_path / "window.vcd", **{"cycles": 40, "toggles": 1, **options})
    return logic_power.logic_power(inverter_liberty(), folder, vcd, window, tmp_path / "sta")


def test_the_switching_power_is_half_c_v_squared_f(tmp_path):
    groups, share, spef = run(tmp_path)
    density = 1 / (PERIOD_PS * 1e-12)
    least = 0.5 * LOAD_FF * 1e-15 * VDD ** 2 * density
    switching = groups["Total"]["switching"]
    print(f"switching {switching * 1e6:.4f} uW against {least * 1e6:.4f} uW into the load alone")
    assert least < switching < 1.15 * least
    assert share == pytest.approx(3 / 5) and not spef


def test_twice_the_toggles_give_twice_the_power(tmp_path):
    once, _, _ = run(tmp_path / "once", toggles=1)
    twice, _, _ = run(tmp_path / "twice", toggles=2)
    dynamic = [groups["Total"]["total"] - groups["Total"]["leakage"] for groups in (once, twice)]
    print(f"{dynamic[0] * 1e6:.4f} and {dynamic[1] * 1e6:.4f} uW")
    assert dynamic[1] == pytest.approx(2 * dynamic[0], rel=0.02)


def test_the_share_counts_the_nets_that_the_vcd_reaches(tmp_path):
    _, share, _ = run(tmp_path, cells=False)
    assert share == pytest.approx(2 / 5)
    _, share, _ = run(tmp_path / "standby", window="standby", cells=False)
    assert share == pytest.approx(3 / 5)


def test_the_standby_window_has_no_fb_clock(tmp_path):
    locked, _, _ = run(tmp_path / "locked")
    standby, _, _ = run(tmp_path / "standby", window="standby")
    assert standby["Total"]["total"] == pytest.approx(locked["Total"]["total"], rel=0.01)
    script = (tmp_path / "standby" / "sta" / "standby_power.tcl").read_text()
    assert "delete_clock [get_clocks fb]" in script and "-name fb" not in script


def test_a_vcd_that_annotates_nothing_fails(tmp_path):
    with pytest.raises(PowerError, match="annotates no net"):
        run(tmp_path, scope="elsewhere")


def test_a_missing_netlist_fails(tmp_path):
    folder = results(tmp_path / "results")
    (folder / "6_final.v").unlink()
    vcd = write_vcd(tmp_path / "window.vcd", 4, 1)
    with pytest.raises(PowerError):
        logic_power.logic_power(inverter_liberty(), folder, vcd, "locked", tmp_path / "sta")


def test_a_garbled_vcd_fails(tmp_path):
    folder = results(tmp_path / "results")
    vcd = tmp_path / "window.vcd"
    vcd.write_text("$timescale 1 lightyear $end\n$scope module pll_logic $end\n$var wire 1 ! fb\n")
    with pytest.raises(PowerError):
        logic_power.logic_power(inverter_liberty(), folder, vcd, "locked", tmp_path / "sta")


# The flow's typical Liberty and its cell models
def fake_flow(tmp_path, files):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(f"{logic_power.LIBERTY_VARIABLE} = {' '.join(map(str, files))}\n"
                                   "print-%:\n\t@echo $*: $($*)\n")
    return home


def test_the_typical_liberty_is_the_flows(tmp_path):
    files = [tmp_path / "a_TT.lib", tmp_path / "b_TT.lib.gz"]
    for path in files:
        path.write_text("library (a) {}\n")
    assert logic_power.typical_liberty(fake_flow(tmp_path, files), tmp_path / "config.mk") == list(map(str, files))


def test_a_missing_typical_liberty_fails(tmp_path):
    with pytest.raises(PowerError):
        logic_power.typical_liberty(fake_flow(tmp_path, [tmp_path / "nokit_TT.lib"]), tmp_path / "config.mk")
    with pytest.raises(PowerError):
        logic_power.typical_liberty(tmp_path / "nowhere", tmp_path / "config.mk")


def test_cell_models_follow_the_liberty(tmp_path):
    text = logic_power.cell_models(inverter_liberty(), tmp_path / "cells.v").read_text()
    inverter = re.search(r"^module INVx1_ASAP7_75t_R\(.*?^endmodule", text, re.M | re.S)
    assert inverter and "~A" in inverter.group(0)
    buffer = re.search(r"^module BUFx2_ASAP7_75t_R\(.*?^endmodule", text, re.M | re.S)
    assert buffer and "assign Y = A;" in buffer.group(0)


def test_cell_models_of_a_garbled_liberty_fail(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) { cell (INV) { pin (A) { direction : input;\n")
    with pytest.raises(PowerError):
        logic_power.cell_models([garbled], tmp_path / "cells.v")


# Activity windows of the logic around the logic bench's plant
def counts(path, names):
    """Rising and falling edges of top-level one-bit signals, and the dump's first and last time."""
    ids, values, edges, times = {}, {}, {name: 0 for name in names}, []
    depth = 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "$scope":
            depth += 1
        elif words[0] == "$upscope":
            depth -= 1
        elif words[0] == "$var" and depth == 1 and words[4] in names and words[2] == "1":
            ids[words[3]] = words[4]
        elif words[0].startswith("#"):
            times.append(int(words[0][1:]))
        elif len(words[0]) >= 2 and words[0][0] in "01xz" and words[0][1:] in ids:
            name = ids[words[0][1:]]
            if name in values and values[name] != words[0][0]:
                edges[name] += 1
            values[name] = words[0][0]
    return edges, values, times


def test_each_window_dumps_its_own_cycles(tmp_path):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    cycles = 8
    vcds = logic_power.activity_runs(tmp_path, cycles, sources)
    assert sorted(vcds) == sorted(logic_power.WINDOWS)
    names = ["ref_clock", "fb", "en", "div_rst", "locked"]
    for window, path in vcds.items():
        edges, values, times = counts(path, names)
        print(window, edges, values, times[-1] - times[0])
        assert times[-1] - times[0] == cycles * PERIOD_PS * 1000
        assert edges["ref_clock"] == 2 * cycles
        assert edges["en"] == 0 and edges["div_rst"] == 0
    locked, locked_values, _ = counts(vcds["locked"], names)
    standby, standby_values, _ = counts(vcds["standby"], names)
    assert locked["fb"] == 2 * cycles and locked_values["en"] == "1" and locked_values["locked"] == "1"
    assert standby["fb"] == 0 and standby_values["en"] == "0" and standby_values["div_rst"] == "1"


def test_an_unknown_window_fails(tmp_path):
    with pytest.raises(PowerError):
        logic_power.activity_runs(tmp_path, 8, sorted((ROOT / "rtl").glob("*.sv")), windows=("asleep",))


def test_activity_without_sources_fails(tmp_path):
    with pytest.raises(PowerError):
        logic_power.activity_runs(tmp_path, 8, [tmp_path / "6_final.v"])


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-q"]))
