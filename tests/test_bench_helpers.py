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


# band sweep
def test_period_curve_known_parabola():
    print("periods of 100, 180 and 300 ps at bands 0, 32 and 63 give the parabola through them")
    periods = dco.period_curve({63: 1 / 300e-12, 0: 1 / 100e-12, 32: 1 / 180e-12})
    assert len(periods) == dco.BANDS
    assert periods[0] == pytest.approx(100e-12)
    assert periods[32] == pytest.approx(180e-12)
    assert periods[63] == pytest.approx(300e-12)
    # the middle band bends the curve below the straight line through the ends
    assert periods[16] < 100e-12 + 200e-12 * 16 / 63


@pytest.mark.parametrize("points", [{0: 10e9, 63: 3e9}, {0: 10e9, 32: 11e9, 63: 3e9},
                                    {0: 10e9, 32: 5e9, 63: float("nan")}, {0: 10e9, 32: -5e9, 63: 3e9}])
def test_period_curve_refuses_few_unordered_or_garbled_points(points):
    with pytest.raises(ValueError):
        dco.period_curve(points)


def test_sweep_steps_settle_longer_after_a_carry_and_a_fine_change():
    print("bands 6 to 9 at fine 0 across the 7 to 8 carry, then back at fine 1023 from band 9")
    slow = [100e-12 + band * 1e-12 for band in range(dco.BANDS)]
    periods = {0: slow, 1023: [period / 1.1 for period in slow]}
    codes = [(6, 0), (7, 0), (8, 0), (9, 0), (9, 1023), (8, 1023)]
    steps = dco.sweep_steps(codes, periods)
    assert [step[:2] for step in steps] == codes
    assert [step[2] for step in steps] == pytest.approx([106e-12, 107e-12, 108e-12, 109e-12, 109e-12 / 1.1,
                                                        108e-12 / 1.1])
    settles = [step[3] for step in steps]
    assert settles[0] == dco.FIRST_SETTLE and settles[4] == dco.FIRST_SETTLE
    assert settles[1] == pytest.approx(dco.SWEEP_SETTLE * 107e-12)
    assert settles[2] == pytest.approx(dco.CARRY_SETTLE[4] * 108e-12)
    assert settles[3] == pytest.approx(dco.SWEEP_SETTLE * 109e-12)
    assert settles[5] == pytest.approx(dco.SWEEP_SETTLE * 108e-12 / 1.1)
    assert dco.CARRY_SETTLE[4] > dco.SWEEP_SETTLE


def test_sweep_steps_settle_by_the_bits_that_flip():
    print("31 to 32 flips six bits and 15 to 16 five, in either direction")
    periods = {0: [100e-12] * dco.BANDS}
    settles = [step[3] for step in dco.sweep_steps([(31, 0), (32, 0), (33, 0)], periods)]
    assert settles[1] == pytest.approx(dco.CARRY_SETTLE[6] * 100e-12)
    assert settles[2] == pytest.approx(dco.SWEEP_SETTLE * 100e-12)
    settles = [step[3] for step in dco.sweep_steps([(16, 0), (15, 0)], periods)]
    assert settles[1] == pytest.approx(dco.CARRY_SETTLE[5] * 100e-12)


def test_sweep_steps_settle_long_after_a_jump_over_bands():
    print("0 to 13 and 44 to 63 jump over bands: a fresh start's settle, or the longest carry's if longer")
    slow = [100e-12 + band * 2e-12 for band in range(dco.BANDS)]
    steps = dco.sweep_steps([(0, 0), (13, 0), (14, 0), (44, 0), (63, 0)], {0: slow})
    settles = [step[3] for step in steps]
    assert settles[1] == pytest.approx(dco.FIRST_SETTLE)
    assert settles[2] == pytest.approx(dco.SWEEP_SETTLE * 128e-12)
    assert settles[3] == pytest.approx(dco.CARRY_SETTLE[6] * 188e-12)
    assert settles[4] == pytest.approx(dco.CARRY_SETTLE[6] * 226e-12)
    assert settles[3] > dco.FIRST_SETTLE
    print("the same jump downwards settles as long")
    assert dco.sweep_steps([(13, 0), (0, 0)], {0: slow})[1][3] == pytest.approx(dco.FIRST_SETTLE)


@pytest.mark.parametrize("codes", [[], [(3, 0), (3, 0)], [(63, 0), (64, 0)], [(-1, 0), (0, 0)]])
def test_sweep_steps_refuse_repeated_or_outside_bands(codes):
    with pytest.raises(ValueError):
        dco.sweep_steps(codes, {0: [100e-12] * dco.BANDS})


def test_reaching_bands_known_answer():
    print("periods 100 to 289 ps at fine 0, 15% faster at fine 1023: bands 17 to 49 with the 4% reach")
    slow = 100e-12 + 3e-12 * np.arange(64)
    fast = slow / 1.15
    # band 17 starts at 1 / 151 ps = 6.62 GHz, under 6.4 GHz * 1.04, and band 16 at 6.76 GHz;
    # band 49 tops out at 1.15 / 247 ps = 4.66 GHz, over 4.8 GHz / 1.04, and band 50 at 4.60 GHz
    assert dco.reaching_bands(slow, fast) == list(range(17, 50))
    print("doubling every period moves the bands toward band 0 and fewer reach")
    assert dco.reaching_bands(2 * slow, 2 * fast)[-1] < 19


def test_reaching_bands_refuse_swapped_or_garbled_ends():
    slow = 100e-12 + 3e-12 * np.arange(64)
    with pytest.raises(ValueError):
        dco.reaching_bands(slow / 1.15, slow)
    with pytest.raises(ValueError):
        dco.reaching_bands(slow[:63], slow[:63] / 1.15)
    with pytest.raises(ValueError):
        dco.reaching_bands(np.where(np.arange(64) == 5, np.nan, slow), slow / 1.15)
    with pytest.raises(ValueError):
        dco.reaching_bands(slow * 100, slow * 90)


def test_reaching_bands_at_each_edge_of_the_bank():
    print("periods 155 to 344 ps: band 0 reaches 6.4 GHz; 30 to 219 ps: band 63 reaches 4.8 GHz")
    slow = 155e-12 + 3e-12 * np.arange(64)
    assert dco.reaching_bands(slow, slow / 1.15)[0] == 0
    slow = 30e-12 + 3e-12 * np.arange(64)
    assert dco.reaching_bands(slow, slow / 1.15)[-1] == 63


def test_sweep_bands_widen_by_one_and_add_the_end_bands():
    print("bands 14 to 43 reach: 13 to 44 are swept, with bands 0 and 63")
    assert dco.sweep_bands(range(14, 44)) == [0, *range(13, 45), 63]
    print("a run at either edge of the bank widens only inward")
    assert dco.sweep_bands([0, 1, 2]) == [0, 1, 2, 3, 63]
    assert dco.sweep_bands([62, 63]) == [0, 61, 62, 63]
    assert dco.sweep_bands([1]) == [0, 1, 2, 63]


@pytest.mark.parametrize("reaching", [[], [64], [-1, 5], [3.0], [True], "14"])
def test_sweep_bands_refuse_garbled_bands(reaching):
    with pytest.raises(ValueError):
        dco.sweep_bands(reaching)


def test_sweep_jobs_rise_in_band_at_each_fine_end():
    slow = np.linspace(100e-12, 300e-12, dco.BANDS)
    curves = {0: (slow, 0.436), 1023: (slow / 1.13, 0.451)}
    (low_name, low, low_vring), (high_name, high, high_vring) = dco.sweep_jobs(curves, [22, 20, 21])
    assert [step[:2] for step in low] == [(20, 0), (21, 0), (22, 0)]
    assert [step[:2] for step in high] == [(20, 1023), (21, 1023), (22, 1023)]
    assert high[2][2] == pytest.approx(slow[22] / 1.13) and low[2][2] == pytest.approx(slow[22])
    assert (low_vring, high_vring) == (0.436, 0.451)
    assert low_name != high_name


def test_split_ends_sorts_each_fine_end_and_checks_drift():
    results = [{"band": band, "fine": 0, "f": 5e9 - band * 1e8, "drift": 0.001, "vring": 0.43} for band in (20, 21)]
    results += [{"band": band, "fine": 1023, "f": 5.7e9 - band * 1e8, "drift": -0.001, "vring": 0.45}
                for band in (21, 20)]
    ends = dco.split_ends(results)
    assert [r["band"] for r in ends[0]] == [20, 21] and [r["band"] for r in ends[1023]] == [20, 21]
    assert ends[1023][0]["f"] == pytest.approx(3.7e9)
    print("a drifting band fails")
    with pytest.raises(spice.SimulationFailed):
        dco.split_ends([dict(results[0], drift=0.012)] + results[1:])
    print("a band missing at one fine end fails")
    with pytest.raises(spice.SimulationFailed):
        dco.split_ends(results[:3])


def test_schedule_known_answer():
    print("two steps: 2 ns settle and 100 ps periods, then 200 ps settle and 120 ps periods, windows of 3")
    starts, stops, end = dco.schedule([(0, 0, 100e-12, 2e-9), (1, 0, 120e-12, 200e-12)], 3)
    assert starts == pytest.approx([0, 2.3e-9])
    assert stops == pytest.approx([2.3e-9, 2.86e-9])
    assert end == pytest.approx(2.86e-9)
    with pytest.raises(ValueError):
        dco.schedule([(0, 0, 0.0, 1e-9)], 3)


def sequence_waveform(periods, lengths, step=0.5e-12, vdd=0.7, vrings=(0.43, 0.45)):
    """ck of a ring that runs each period for its length in turn, with vring stepping alike."""
    time = np.arange(0, sum(lengths), step)
    phase, ck, vring, now = 0.0, [], [], 0.0
    bounds = np.cumsum(lengths)
    for t in time:
        index = int(np.searchsorted(bounds, t, side="right"))
        phase += step / periods[index]
        ck.append(vdd if (phase % 1) < 0.5 else 0.0)
        vring.append(vrings[index])
    return {"time": time, "v(ck)": np.array(ck), "v(vring)": np.array(vring)}


def test_step_results_known_frequencies_in_both_orders():
    for periods in ((100e-12, 125e-12), (125e-12, 100e-12)):
        print(f"periods {periods[0] * 1e12:.0f} then {periods[1] * 1e12:.0f} ps, vring 0.43 then 0.45 V")
        steps = [(0, 0, periods[0], 1e-9), (1, 0, periods[1], 400e-12)]
        starts, stops, end = dco.schedule(steps, dco.SWEEP_WINDOW)
        data = sequence_waveform(periods, [stops[0], end - stops[0] + 20e-12])
        results = dco.step_results("test", data, steps, starts, stops, end, 0.7, dco.SWEEP_PERIODS)
        assert [r["band"] for r in results] == [0, 1]
        assert results[0]["f"] == pytest.approx(1 / periods[0], rel=2e-3)
        assert results[1]["f"] == pytest.approx(1 / periods[1], rel=2e-3)
        assert results[0]["vring"] == pytest.approx(0.43, abs=1e-3)
        assert results[1]["vring"] == pytest.approx(0.45, abs=1e-3)
        assert abs(results[1]["drift"]) < 0.01


def test_step_results_refuse_short_garbled_or_missing_waveforms():
    steps = [(0, 0, 100e-12, 1e-9), (1, 0, 125e-12, 400e-12)]
    starts, stops, end = dco.schedule(steps, dco.SWEEP_WINDOW)
    data = sequence_waveform((100e-12, 125e-12), [stops[0], end - stops[0] + 20e-12])
    print("stopped before the end")
    short = {name: values[: len(values) // 2] for name, values in data.items()}
    with pytest.raises(spice.SimulationFailed):
        dco.step_results("test", short, steps, starts, stops, end, 0.7, dco.SWEEP_PERIODS)
    print("time running backwards")
    backwards = dict(data, time=data["time"].copy())
    backwards["time"][100] = backwards["time"][50]
    with pytest.raises(spice.SimulationFailed):
        dco.step_results("test", backwards, steps, starts, stops, end, 0.7, dco.SWEEP_PERIODS)
    print("a missing column")
    with pytest.raises(spice.SimulationFailed):
        dco.step_results("test", {"time": data["time"], "v(ck)": data["v(ck)"]}, steps, starts, stops, end, 0.7,
                         dco.SWEEP_PERIODS)
    print("a window that holds too few periods: ck stopped")
    stopped = dict(data, **{"v(ck)": np.where(data["time"] > 1.2e-9, 0.0, data["v(ck)"])})
    with pytest.raises(spice.SimulationFailed):
        dco.step_results("test", stopped, steps, starts, stops, end, 0.7, dco.SWEEP_PERIODS)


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


def test_failed_operating_point_then_collapsed_step_runs_with_gear(tmp_path, monkeypatch):
    print("a deck whose operating point fails, whose shunted start then collapses its step")
    deck = tmp_path / "loop.sp"
    deck.write_text("\n".join(HINT_DECK) + "\n")
    hinted = tmp_path / "loop_hinted.sp"
    hinted.write_text("\n".join(["* hinted"] + HINT_DECK[1:]) + "\n")
    outputs = {"loop.sp": ("Error: Transient op failed\n", 1, 1.0),
               "loop_hinted.sp": ("doAnalyses: TRAN: Timestep too small\n", 1, 2.0),
               "loop_hinted_gear.sp": ("end_time = 1e-09\n", 0, 4.0)}
    ran = []

    def fake(path, folder, log):
        ran.append(path.name)
        return outputs[path.name]

    monkeypatch.setattr(spice, "_ngspice", fake)
    monkeypatch.setattr(spice, "operating_point_hint", lambda *args: hinted)
    assert spice.run(deck, tmp_path, expect=["end_time"], quiet=True) == {"end_time": 1e-9}
    assert ran == ["loop.sp", "loop_hinted.sp", "loop_hinted_gear.sp"]
    assert (tmp_path / "loop_hinted_gear.sp").read_text().startswith("* hinted")
    assert "method=gear" in (tmp_path / "loop_hinted_gear.sp").read_text()


def test_every_retry_failing_fails_the_run(tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    deck.write_text("\n".join(HINT_DECK) + "\n")
    monkeypatch.setattr(spice, "_ngspice", lambda path, folder, log: ("Error: Transient op failed\n"
                                                                      "Timestep too small\n", 1, 0.0))
    monkeypatch.setattr(spice, "operating_point_hint", lambda *args: None)
    with pytest.raises(spice.SimulationFailed):
        spice.run(deck, tmp_path, quiet=True)
    assert (tmp_path / "loop_gear.sp").is_file()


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


# DAC bias presets of the closed-loop decks
def test_bias_presets_name_the_held_nodes_and_on_request_the_bits_gate():
    bias = {"vref": 0.348, "vbp": 0.3483, "vbf": 0.33}
    terms = closed_loop.bias_presets("xpll.xdac", bias)
    print(terms)
    assert terms == "v(xpll.xdac.vref)=0.3480 v(xpll.xdac.vbp)=0.3483"
    every = closed_loop.bias_presets("xpll.xdac", bias, closed_loop.BIAS_NODES)
    assert every == "v(xpll.xdac.vref)=0.3480 v(xpll.xdac.vbp)=0.3483 v(xpll.xdac.vbf)=0.3300"


def test_bias_presets_need_every_node():
    with pytest.raises(KeyError):
        closed_loop.bias_presets("xdac", {"vref": 0.348, "vbp": 0.3483}, closed_loop.BIAS_NODES)


def test_without_klu_keeps_every_other_option():
    deck = ["* klu deck", ".options method=trap minbreak=1e-15 rshunt=1e10 klu", "rklu a 0 1k", ".end"]
    plain = spice.without_klu(deck)
    assert plain == ["* klu deck", ".options method=trap minbreak=1e-15 rshunt=1e10", "rklu a 0 1k", ".end"]
    assert spice.without_klu(plain) == plain


def test_collapsed_step_with_klu_runs_on_the_sparse_solver(tmp_path, monkeypatch):
    print("a KLU deck whose step collapses with trap and with gear, and runs with gear without KLU")
    deck = tmp_path / "loop.sp"
    deck.write_text("* klu loop\n.options method=trap klu\n.tran 1p 1n\n.end\n")
    outputs = {"loop.sp": ("doAnalyses: TRAN: Timestep too small\n", 1, 1.0),
               "loop_gear.sp": ("doAnalyses: TRAN: Timestep too small\n", 1, 1.0),
               "loop_gear_sparse.sp": ("end_time = 1e-09\n", 0, 2.0)}
    ran = []

    def fake(path, folder, log):
        ran.append(path.name)
        return outputs[path.name]

    monkeypatch.setattr(spice, "_ngspice", fake)
    assert spice.run(deck, tmp_path, expect=["end_time"], quiet=True) == {"end_time": 1e-9}
    assert ran == ["loop.sp", "loop_gear.sp", "loop_gear_sparse.sp"]
    text = (tmp_path / "loop_gear_sparse.sp").read_text()
    assert "klu" not in text.split("\n")[1] and "method=gear" in text


def test_collapsed_step_without_klu_is_not_run_again(tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    deck.write_text("* loop\n.options method=trap\n.tran 1p 1n\n.end\n")
    ran = []

    def fake(path, folder, log):
        ran.append(path.name)
        return ("doAnalyses: TRAN: Timestep too small\n", 1, 1.0)

    monkeypatch.setattr(spice, "_ngspice", fake)
    with pytest.raises(spice.SimulationFailed):
        spice.run(deck, tmp_path, quiet=True)
    assert ran == ["loop.sp", "loop_gear.sp"]
