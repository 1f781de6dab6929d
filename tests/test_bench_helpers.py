"""Code search, co-simulation build and closed-loop deck helpers"""

import subprocess
import sys

import numpy as np
import pytest

from nenuphar import closed_loop, cosim, dco, spice, tdc


# code search
def test_band_estimate_known_answer():
    print("periods of 100 and 300 ps at bands 0 and 63, target 200 ps")
    assert dco.band_estimate(10e9, 10e9 / 3, 5e9) == pytest.approx(31.5)


def test_band_estimate_refuses_swapped_ends():
    with pytest.raises(ValueError):
        dco.band_estimate(10e9 / 3, 10e9, 5e9)
    with pytest.raises(ValueError):
        dco.band_estimate(10e9, float("nan"), 5e9)


def test_candidate_bands_stay_in_the_bank():
    assert dco.candidate_bands(20.6) == [19, 20, 21, 22, 23]
    assert dco.candidate_bands(0.4) == [0, 1, 2, 3, 4]
    assert dco.candidate_bands(63.0) == [59, 60, 61, 62, 63]


def test_nearest_band_in_both_orders():
    points = [(20, 6.36e9), (21, 6.15e9), (19, 6.58e9)]
    assert dco.nearest_band(points, 6.4e9) == 20
    assert dco.nearest_band(points[::-1], 6.5e9) == 19
    with pytest.raises(ValueError):
        dco.nearest_band([], 6.4e9)


def test_interpolate_code_known_answer():
    print("0.9 MHz per LSB through fine 552 and 600")
    points = [(552, 6.3786e9), (600, 6.4218e9)]
    fine, kdco = dco.interpolate_code(points, 6.4e9)
    assert kdco == pytest.approx(0.9e6, rel=1e-6)
    assert fine == pytest.approx(552 + 21.4e6 / 0.9e6, abs=1e-6)
    assert dco.interpolate_code(points[::-1], 6.4e9)[0] == pytest.approx(fine)


def test_interpolate_code_refuses_falling_or_single_point():
    with pytest.raises(ValueError):
        dco.interpolate_code([(552, 6.42e9), (600, 6.38e9)], 6.4e9)
    with pytest.raises(ValueError):
        dco.interpolate_code([(552, 6.42e9), (552, 6.43e9)], 6.4e9)


def test_code_levels_drive_inverted_bits():
    print("band 5 and fine 512: each source is the complement of its pin")
    levels = dco.code_levels(0.7, 5, 512)
    assert [levels[f"vband{k}"] for k in range(3)] == [0.0, 0.7, 0.0]
    assert levels["vfine9"] == 0.0 and levels["vfine0"] == 0.7


def test_drifting_step_fails():
    with pytest.raises(spice.SimulationFailed):
        dco.settled({"band": 3, "fine": 512, "drift": 0.012}, "test")
    assert dco.settled({"band": 3, "fine": 512, "drift": -0.001}, "test")["band"] == 3


# co-simulation build
def test_settings_text_known_answer():
    text = cosim.settings_text({"kp": 0, "ki": 12, "preset_fine": 584, "preset_integrator": 37405})
    assert "localparam logic [7:0] KP = 8'd0;" in text
    assert "localparam logic [9:0] PRESET_FINE = 10'd584;" in text
    assert "localparam logic [15:0] PRESET_INTEGRATOR = 16'd37405;" in text
    assert "localparam logic [7:0] LOCK_COUNT = 8'd64;" in text


@pytest.mark.parametrize("settings", [{"kp": 256}, {"preset_fine": -1}, {"gain": 3}, {"kp": 1.5}])
def test_settings_out_of_range_fail(settings):
    with pytest.raises((KeyError, ValueError)):
        cosim.settings_text(settings)


def test_sources_are_every_rtl_file_sorted(tmp_path):
    for name in ("loop_core.sv", "cycle_counter.sv", "band_search.sv"):
        (tmp_path / name).write_text("module m; endmodule\n")
    (tmp_path / "notes.txt").write_text("")
    assert [path.name for path in cosim.sources(tmp_path)] == ["band_search.sv", "cycle_counter.sv", "loop_core.sv"]
    assert [path.name for path in cosim.sources()] == sorted(path.name for path in cosim.sources())


def test_sources_of_empty_folder_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.sources(tmp_path)


# TDC run output
def test_chunks_split_on_point_markers(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text("header = 1\npoint = 0\nq0 = 0.7\nq1 = 0.0\npoint = 1\nq0 = 0.0\n")
    assert tdc.chunks(log) == [{"q0": 0.7, "q1": 0.0}, {"q0": 0.0}]
    with pytest.raises(FileNotFoundError):
        tdc.chunks(tmp_path / "missing.log")


def test_boundary_between_caught_and_missed():
    edges = [10e-12, 20e-12, 30e-12, 40e-12]
    points = [(0, 1), (0, 1), (0, 0), (0, 0)]
    assert tdc.Bench.boundary(edges, points, "test") == pytest.approx(25e-12)
    with pytest.raises(SystemExit):
        tdc.Bench.boundary(edges, [(0, 0), (0, 1), (0, 0), (0, 1)], "test")


def test_netlist_counts_and_offsets(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_rvt nfin=1\nNn y a vss vss nmos_rvt nfin=1\n.ends\n"
                    ".subckt tdc a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv\n.ends\n")
    netlist = tdc.Netlist(path)
    assert netlist.devices == 4
    written = netlist.write(tmp_path / "copy.sp", [0.001, 0.002, 0.003, 0.004]).read_text()
    assert "delvtrand=0.004" in written and written.count("delvtrand=") == 4
    with pytest.raises(ValueError):
        netlist.write(tmp_path / "short.sp", [0.001])


# closed-loop deck
def test_gains_known_answer():
    print("typical corner: 9.86 ps step, 0.73 MHz/LSB at 6.4 GHz, 400 MHz")
    # One LSB moves fb by 0.285 ps a cycle, 0.0579 of a 4.93 ps half step.
    kp, ki = closed_loop.gains(0.0565, 9.86e-12, 0.73e6, 6.4e9, 400e6)
    assert (kp, ki) == (63, 57)
    assert closed_loop.gains(0.0565, 2 * 9.86e-12, 0.73e6, 6.4e9, 400e6) == (125, 113)
    with pytest.raises(ValueError):
        closed_loop.gains(0.0565, 100e-12, 0.73e6, 6.4e9, 400e6)


def test_reference_moves_from_the_stated_edges():
    setup = closed_loop.Setup(mode="transistors", f_ref=400e6, band=20, fine=576, vring=0.44, cycles=7,
                              phase_step=((2, -100e-12), (5, 100e-12)))
    edges = closed_loop.reference_edges(setup)
    wake = closed_loop.wake_time(setup)
    assert wake == pytest.approx(closed_loop.RELEASE + 1.25e-9)
    assert edges[0] == pytest.approx(wake)
    moves = edges[1:] - wake - 2.5e-9 * np.arange(1, 8)
    assert moves * 1e12 == pytest.approx([0, -100, -100, -100, 100, 100, 100])
    single = closed_loop.Setup(mode="transistors", f_ref=300e6, band=37, fine=478, vring=0.44, cycles=3,
                               phase_step=-40e-12)
    assert (closed_loop.reference_edges(single)[1:] - closed_loop.wake_time(single)) * 1e12 == pytest.approx(
        [3333.333 - 40, 6666.667 - 40, 10000 - 40], abs=1e-3)
    with pytest.raises(ValueError):
        closed_loop.offsets(((0, 1e-12),), 3)


def test_reference_source_releases_then_wakes():
    setup = closed_loop.Setup(mode="transistors", f_ref=400e6, band=20, fine=576, vring=0.44, cycles=2)
    words = closed_loop.reference_source(setup, 0.7).split("pwl(")[1].rstrip(")").split()
    times, levels = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    assert np.all(np.diff(times) >= 0)
    assert levels[0] == 0.7
    falling = times[1:][(levels[:-1] > 0.35) & (levels[1:] < 0.35)]
    rising = times[1:][(levels[:-1] < 0.35) & (levels[1:] > 0.35)]
    assert falling[0] == pytest.approx(closed_loop.RELEASE + 10e-12)
    assert rising[0] == pytest.approx(closed_loop.wake_time(setup) + 10e-12)
    assert len(rising) == 3


def test_trace_parses_codes_and_unknowns():
    text = ("note: other line\n"
            "cosim 3845000 ps: fine 576 integrator 36864 locked 0 sample 0 saturated 0\n"
            "cosim 6345000 ps: fine 580 integrator x locked 1 sample -3 saturated 0\n")
    rows = closed_loop.trace(text)
    assert rows[0]["time"] == pytest.approx(3.845e-6)
    assert rows[1]["fine"] == 580 and rows[1]["integrator"] is None and rows[1]["sample"] == -3
    with pytest.raises(spice.SimulationFailed):
        closed_loop.trace("no trace here\n")


def test_read_waves_garbled_or_missing(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("time v(ref) v(fb)\n0 0 0.7\n1e-12 0.1 0.7\n")
    time, waves = closed_loop.read_waves(path, ["ref", "fb"])
    assert waves["ref"][1] == pytest.approx(0.1)
    with pytest.raises(spice.SimulationFailed):
        closed_loop.read_waves(path, ["ck"])
    with pytest.raises(spice.SimulationFailed):
        closed_loop.read_waves(tmp_path / "none.dat", ["ref"])


def test_cycle_records_pair_edges_with_trace():
    setup = closed_loop.Setup(mode="transistors", f_ref=400e6, band=20, fine=576, vring=0.44, cycles=3)
    wake = closed_loop.wake_time(setup)
    ref = wake + 10e-12 + 2.5e-9 * np.arange(4)
    fb = ref[1:] + np.array([30e-12, 20e-12, 12e-12])
    result = {"wake": wake, "ref_edges": ref, "fb_edges": fb,
              "trace": [{"time": edge + 4e-12, "fine": 576 + index, "locked": 0, "sample": 3}
                        for index, edge in enumerate(fb[::-1])][::-1]}
    records = closed_loop.cycle_records(result, setup)
    assert [record["fine"] for record in records] == [578, 577, 576]
    assert [record["error"] * 1e12 for record in records] == pytest.approx([30, 20, 12])
    result["trace"] = result["trace"][:1]
    with pytest.raises(spice.SimulationFailed):
        closed_loop.cycle_records(result, setup)


def test_cpu_minutes_count_children():
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert spice.cpu_minutes() > before


def test_driver_nodesets_put_inverter_outputs_opposite():
    line = dco.driver_nodesets(0.735, {"band0": 0.0, "fine9": 0.735})
    assert line == ".nodeset v(band0_in)=0 v(band0)=0.735 v(fine9_in)=0.735 v(fine9)=0"
    with pytest.raises(ValueError):
        dco.driver_nodesets(0.7, {"band0": 0.9})
    with pytest.raises(ValueError):
        dco.driver_nodesets(0.7, {})


def test_period_of_interpolates_between_nearest_measured_bands():
    measured = {20: {"f": 6.25e9}, 24: {"f": 5.0e9}}
    assert dco.period_of(measured, 10e9, 2.5e9, 22) == pytest.approx(180e-12)
    assert dco.period_of(measured, 10e9, 2.5e9, 10) == pytest.approx(100e-12 + 60e-12 * 10 / 20)
    assert dco.period_of(measured, 10e9, 2.5e9, 63) == pytest.approx(400e-12)
    assert dco.period_of(measured, 10e9, 2.5e9, 24) == pytest.approx(200e-12)


# operating-point hint
HINT_DECK = ["* hint deck", ".options method=trap", ".options rshunt=1e10 noopiter",
             "v1 a 0 dc 0.7", ".nodeset v(b)=0.1", "+ v(c)=0.2", "r1 a b 1k", ".control", "tran 1p 1n",
             "quit", ".endc", ".end"]


def test_shunted_op_deck_replaces_shunt_and_control():
    deck = spice.shunted_op_deck(HINT_DECK, 1e9)
    print("\n".join(deck))
    assert deck[0] == "* hint deck" and deck[1] == ".options rshunt=1e+09"
    assert not any("1e10" in line for line in deck)
    assert ".options noopiter" in [" ".join(line.split()) for line in deck]
    assert "tran 1p 1n" not in deck and deck[-5:] == ["op", "print all", "quit", ".endc", ".end"]


def test_node_voltages_leave_out_device_nodes():
    text = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
            "band0 = 7.349959733e-01\nxdac.vbp = 4.08e-01\nn.xbuf.nn1#di = 5.1e-16\n"
            "vsupply#branch = -1.2e-03\n")
    assert spice.values_of(text) == pytest.approx({"band0": 0.735, "xdac.vbp": 0.408}, abs=1e-5)


def test_with_nodesets_replaces_the_decks_own():
    deck = spice.with_nodesets(HINT_DECK, {"b": 0.35, "c": 0.7, "d": 0.0}, per_line=2)
    print("\n".join(deck))
    assert not any("v(b)=0.1" in line or line.startswith("+") for line in deck)
    control = deck.index(".control")
    assert deck[control - 2:control] == [".nodeset v(b)=0.35 v(c)=0.7", ".nodeset v(d)=0"]
    assert deck[0] == "* hint deck" and "tran 1p 1n" in deck


def test_hint_needs_one_control_block():
    with pytest.raises(spice.SimulationFailed):
        spice.shunted_op_deck([line for line in HINT_DECK if line not in (".control", ".endc")], 1e9)


def test_with_gear_swaps_the_method():
    deck = spice.with_gear(HINT_DECK)
    assert ".options method=gear" in deck and ".options method=trap" not in deck
    assert len(deck) == len(HINT_DECK)
    plain = spice.with_gear(["* title", "r1 a 0 1k", ".end"])
    assert plain[1] == ".options method=gear" and plain[0] == "* title"


# loop bench's reference
def test_reference_default_environment_and_argument(monkeypatch):
    print("400 MHz by default, the environment's value, and an argument over both")
    monkeypatch.delenv(closed_loop.REFERENCE_VARIABLE, raising=False)
    assert closed_loop.reference() == pytest.approx(400e6)
    monkeypatch.setenv(closed_loop.REFERENCE_VARIABLE, "")
    assert closed_loop.reference() == pytest.approx(400e6)
    monkeypatch.setenv(closed_loop.REFERENCE_VARIABLE, "300")
    assert closed_loop.reference() == pytest.approx(300e6)
    assert closed_loop.reference("350") == pytest.approx(350e6)


@pytest.mark.parametrize("text", ["4OO", "250", "401", "nan", "400e6"])
def test_reference_refuses_garbled_or_out_of_range(text):
    with pytest.raises(ValueError):
        closed_loop.reference(text)


# settling run ended by a rule
def test_pause_times_follow_the_moved_reference_edges():
    print("pauses 0.3 period after the reference edges of cycles 2 and 3 of 5, edges 40 ps early")
    setup = closed_loop.Setup(mode="transistors", f_ref=400e6, band=20, fine=576, vring=0.44, cycles=5,
                              phase_step=-40e-12)
    wake = closed_loop.wake_time(setup)
    expected = [wake + cycle * 2.5e-9 - 40e-12 + 0.75e-9 for cycle in (3, 4)]
    assert closed_loop.pause_times(setup, 2) == pytest.approx(expected, abs=1e-15)
    assert closed_loop.pause_times(setup, 4) == []


def fake_run(codes, stopped):
    def run(setup, values, folder, stop=None):
        wake = closed_loop.wake_time(setup)
        fb = wake + 2.5e-9 * np.arange(1, len(codes) + 1) + 5e-12
        ref = np.concatenate([[wake], wake + 2.5e-9 * np.arange(1, len(codes) + 2)])
        trace = [{"time": edge + 1e-12, "fine": code, "locked": 1, "sample": 1} for edge, code in zip(fb, codes)]
        return {"wake": wake, "ref_edges": ref, "fb_edges": fb, "trace": trace, "stopped": stopped}
    return run


def rule(codes, flags):
    return next((index for index, code in enumerate(codes) if code == 0), None)


def test_stopped_settling_run_keeps_the_cycles_to_the_rules_end(monkeypatch):
    print("a rule that ends at the first zero code: cycle 3 of 5 recorded edges")
    setup = closed_loop.Setup(mode="transistors", f_ref=400e6, band=20, fine=576, vring=0.44, cycles=8)
    monkeypatch.setattr(closed_loop, "run", fake_run([5, 4, 3, 0, 7], 3))
    records, _ = closed_loop.settling_run(setup, {}, None, closed_loop.Stop(0, rule))
    assert [record["fine"] for record in records] == [5, 4, 3, 0]
    assert [record["error"] for record in records] == pytest.approx([5e-12] * 4)


def test_stopped_settling_run_refuses_records_that_disagree(monkeypatch):
    setup = closed_loop.Setup(mode="transistors", f_ref=400e6, band=20, fine=576, vring=0.44, cycles=8)
    monkeypatch.setattr(closed_loop, "run", fake_run([5, 4, 3, 2, 0], 3))
    with pytest.raises(spice.SimulationFailed):
        closed_loop.settling_run(setup, {}, None, closed_loop.Stop(0, rule))
    monkeypatch.setattr(closed_loop, "run", fake_run([5, 0], 3))
    with pytest.raises(spice.SimulationFailed):
        closed_loop.settling_run(setup, {}, None, closed_loop.Stop(0, rule))


RC_DECK = """* rc pause test
v1 in 0 pulse(0 1 0 10p 10p 0.5n 1n)
r1 in out 1k
c1 out 0 100f
{extra}
.tran 1p 10n 0 5p
.control
set wr_singlescale
.endc
.end
"""
FINISH = ["let end_time = time[length(time) - 1]", "print end_time"]


def test_paused_run_ends_at_the_pause_that_done_picks(tmp_path):
    print("an RC deck paused at 2, 4, 6 and 8 ns, ended at the third pause")
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(extra=""))
    seen = []

    def done(text):
        seen.append(text.count("condition met"))
        return len(seen) == 3

    pause = spice.Pause([2e-9, 4e-9, 6e-9, 8e-9], done, FINISH)
    values, cpu = spice.run_timed(deck, tmp_path, expect=["end_time"], end_time=10e-9, pause=pause, quiet=True)
    assert seen == [1, 2, 3]
    assert pause.stopped == 6e-9
    assert values["end_time"] == pytest.approx(6e-9, rel=1e-3)
    assert cpu >= 0


def test_paused_run_goes_to_its_end_when_never_done(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(extra=""))
    pause = spice.Pause([2e-9, 4e-9], lambda text: False, FINISH)
    values, _ = spice.run_timed(deck, tmp_path, end_time=10e-9, pause=pause, quiet=True)
    assert pause.stopped is None
    assert values["end_time"] == pytest.approx(10e-9, rel=1e-6)


def test_paused_run_of_a_broken_deck_fails(tmp_path):
    print("a deck that names an unknown subcircuit fails in pipe mode too")
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(extra="x1 in out nosuch"))
    pause = spice.Pause([2e-9], lambda text: False, FINISH)
    with pytest.raises(spice.SimulationFailed):
        spice.run_timed(deck, tmp_path, end_time=10e-9, pause=pause, quiet=True)


def test_paused_run_ends_ngspice_when_done_fails(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(extra=""))

    def garbled(text):
        raise ValueError("garbled trace")

    with pytest.raises(ValueError):
        spice.run_timed(deck, tmp_path, pause=spice.Pause([2e-9], garbled, FINISH), quiet=True)


def test_pause_problems_leave_out_the_pause_report_only():
    print("the analysis error that ngspice prints at a met stop condition is no failure; others are")
    paused = ["10: condition met: stop  when time > 1.706e-08", "doAnalyses: pause requested", "simulation interrupted",
              "7 : condition met: stop  when time > 1.2206e-07", "doAnalyses: Too many iterations without convergence",
              "", "run simulation interrupted", "ngspice 155 -> echo nenuphar-pause-done"]
    assert spice.pause_problems(paused) == []
    assert spice.pause_problems(["doAnalyses: pause requested", "simulation interrupted"]) == \
        ["doAnalyses: pause requested", "simulation interrupted"]
    failed = ["doAnalyses: TRAN:  Timestep too small; time = 5e-09", "run simulation(s) aborted",
              "ngspice 12 -> echo nenuphar-pause-done"]
    assert spice.pause_problems(failed) == failed[:2]
    after = paused + ["doAnalyses: Too many iterations without convergence"]
    assert spice.pause_problems(after) == after[-1:]
