"""Model bench helpers"""

import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from nenuphar import agreement, ring_noise, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

DIVIDER = """* divider
.subckt div16 vdd vss ck rst fb
Nf1 f ck g vss nmos_rvt l=20n nfin=2
Npo1 fbb f vdd vdd pmos_rvt l=20n nfin=2      $ first inverter
Nno1 fbb f vss vss nmos_rvt l=20n nfin=2
Npo2 fb fbb vdd vdd pmos_rvt l=20n nfin=4
Nno2 fb fbb vss vss nmos_rvt l=20n nfin=4
Cfbb fbb vss {cwire}
Cf f vss {cwire}
.ends div16
.subckt other vdd vss a fb
Nx fb a vss vss nmos_rvt l=20n nfin=9
.ends other
"""


def test_output_stage_copies_the_fb_inverters(tmp_path):
    print("the fb output inverters of div16 and nothing else")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER)
    lines = bench.div16_output_stage(netlist)
    assert lines[0] == ".subckt fb_driver vdd vss f fb"
    assert lines[-1] == ".ends fb_driver"
    devices = [line for line in lines if line.startswith("N")]
    assert [line.split()[0] for line in devices] == ["Npo1", "Nno1", "Npo2", "Nno2"]
    assert "nfin=4" in devices[2] and "$" not in devices[0]
    assert "Cfbb fbb vss {cwire}" in lines and not any(line.startswith("Cf ") for line in lines)


def test_output_stage_follows_a_delay_chain_back_to_the_flop(tmp_path):
    print("inverters added between f and the output buffer are copied with their loads")
    chain = DIVIDER.replace("Npo1 fbb f ", "Npo1 fbb fd2 ").replace("Nno1 fbb f ", "Nno1 fbb fd2 ")
    chain = chain.replace("Cf f vss {cwire}", "\n".join([
        "Npd1 fd1 f vdd vdd pmos_rvt l=20n nfin=1", "Nnd1 fd1 f vss vss nmos_rvt l=20n nfin=1",
        "Npd2 fd2 fd1 vdd vdd pmos_rvt l=20n nfin=1", "Nnd2 fd2 fd1 vss vss nmos_rvt l=20n nfin=1",
        "Cfd1 fd1 vss {cwire}", "Cfd2 fd2 vss {cwire}"]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(chain)
    lines = bench.div16_output_stage(netlist)
    names = [line.split()[0] for line in lines if line.startswith("N")]
    assert sorted(names) == sorted(["Npd1", "Nnd1", "Npd2", "Nnd2", "Npo1", "Nno1", "Npo2", "Nno2"])
    assert "Cfd1 fd1 vss {cwire}" in lines and "Cfd2 fd2 vss {cwire}" in lines


def test_output_stage_refuses_a_chain_that_does_not_reach_the_flop(tmp_path):
    print("a chain whose first inverter hangs on an unknown node fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER.replace("Npo1 fbb f ", "Npo1 fbb fd9 ").replace("Nno1 fbb f ", "Nno1 fbb fd9 "))
    with pytest.raises(spice.SimulationFailed):
        bench.div16_output_stage(netlist)


def test_output_stage_refuses_a_divider_without_it(tmp_path):
    print("a div16 without fbb fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER.replace("fbb", "xbb"))
    with pytest.raises(spice.SimulationFailed):
        bench.div16_output_stage(netlist)


def test_output_stage_refuses_a_missing_divider(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tdc vdd vss\n.ends tdc\n")
    with pytest.raises(spice.SimulationFailed):
        bench.div16_output_stage(netlist)


@pytest.mark.parametrize("field, scale", [(0, 1), (1, 2), (2, 4), (3, 4)])
def test_gear_field_scales_the_first_correction_as_the_loop_filter(field, scale):
    print(f"gear field {field}: the first correction is {scale} times the gear-0 one")
    from model import params

    data = json.loads((params.CASES / "model_tt.json").read_text())
    corner = params.from_dict(data)
    band, fine = corner.locked_code(16 * 400e6)
    loop = {"f_ref_hz": 400e6, "target_hz": 6.4e9, "band": int(band), "fine_preset": round(fine), "kp": 50,
            "ki": 46, "cycles": 4, "kdco_hz_per_lsb": float(corner.kdco[band]), "restart_error_s": 0.0,
            "phase_step_s": -40e-12}
    plain = agreement.model_wake(data, {**loop, "gear": 0})
    geared = agreement.model_wake(data, {**loop, "gear": field})
    # the correction after the first code shows at the third edge
    pulled, plain_pulled = geared[1] - geared[2], plain[1] - plain[2]
    assert plain_pulled > 0
    assert pulled / plain_pulled == pytest.approx(scale, rel=0.15)


def fake_settling_run(folder):
    records = [{"error": 10e-12, "fine": 512}] * 4
    loop = {"mode": "transistors", "f_ref_hz": 400e6, "phase_step_s": -40e-12}
    agreement.write_drift(Path(folder) / agreement.DRIFT_FILE, {"value": {"time_ns": [0, 1], "error": [0, 0]}}, 0.0)
    return records, loop, {"locked": 1.0, "locked_transistors": 1.0}


@pytest.mark.parametrize("failure", [ValueError("garbled drift table"), KeyError("vring"),
                                     RuntimeError("the model gave 3 edges")])
def test_failed_comparison_keeps_the_loop_figures(monkeypatch, capsys, tmp_path, failure):
    print(f"{type(failure).__name__} in the comparison: loop figures printed, no model_error_pct")

    def broken(*arguments):
        raise failure

    monkeypatch.setattr(bench, "compare", broken)
    bench.loop_report({"corner": "tt"}, *fake_settling_run(tmp_path), tmp_path, lambda: {})
    captured = capsys.readouterr()
    assert "locked = 1" in captured.out
    assert "model_error_pct =" not in captured.out
    assert "model comparison failed" in captured.err


def test_failed_drift_simulation_fails_the_bench(monkeypatch, capsys, tmp_path):
    def broken(*arguments):
        raise spice.SimulationFailed("wake_drift.sp: timestep too small")

    monkeypatch.setattr(bench, "compare", broken)
    with pytest.raises(spice.SimulationFailed):
        bench.loop_report({"corner": "tt"}, *fake_settling_run(tmp_path), tmp_path, lambda: {})
    captured = capsys.readouterr()
    assert "locked = 1" in captured.out
    assert "model_error_pct =" not in captured.out


@pytest.mark.parametrize("simulation, failure", [(True, spice.SimulationFailed), (False, ValueError)])
def test_drift_run_failure_beside_the_settling_run(tmp_path, simulation, failure):
    print(f"a drift run that failed {'in ngspice' if simulation else 'in its measurement'} is not read as a table")
    path = tmp_path / agreement.DRIFT_FILE
    path.write_text(json.dumps({"error": "timestep too small", "simulation_failed": simulation}))
    with pytest.raises(failure):
        agreement.read_drift(path)


def test_drift_file_round_trip_and_garbled(tmp_path):
    path = tmp_path / agreement.DRIFT_FILE
    entry = {"value": {"time_ns": [0.0, 2.5], "error": [0.004, 0.0]}, "run": "drift run"}
    agreement.write_drift(path, entry, 0.0012)
    assert agreement.read_drift(path) == (entry, 0.0012)
    path.write_text(json.dumps({"wake_drift": entry}))
    with pytest.raises(ValueError):
        agreement.read_drift(path)
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        agreement.read_drift(path)


def test_a_drift_failure_fails_the_bench_after_the_loop_figures(monkeypatch, capsys, tmp_path):
    print("a drift run that failed in ngspice beside the settling run fails the bench after the loop figures")
    records, loop, found = fake_settling_run(tmp_path)
    (tmp_path / agreement.DRIFT_FILE).write_text(json.dumps({"error": "stopped", "simulation_failed": True}))
    monkeypatch.setattr(bench, "compare", lambda *arguments: 1.0)
    with pytest.raises(spice.SimulationFailed):
        bench.loop_report({"corner": "tt"}, records, loop, found, tmp_path, lambda: {})
    captured = capsys.readouterr()
    assert "locked = 1" in captured.out and "model_error_pct =" not in captured.out


def test_noise_runs_of_the_two_ends_get_folders_of_their_own(tmp_path):
    low, high = bench.noise_folder(tmp_path, 4.8e9), bench.noise_folder(tmp_path, 6.4e9)
    assert low != high
    assert (low.name, high.name) == ("4g8ghz", "6g4ghz")


STAGES = """* stages
.subckt chain_stage vdd vss in mid out nf=5
Np1 mid in vdd vdd pmos_rvt l=20n nfin={nf}
Nn1 mid in vss vss nmos_rvt l=20n nfin={nf}
Np2 out mid vdd vdd pmos_rvt l=20n nfin=2
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends chain_stage
.subckt chain vdd vss a z
Np0 b a vdd vdd pmos_rvt l=20n nfin=6
Nn0 b a vss vss nmos_rvt l=20n nfin=6
X1 vdd vss b m1 o1 chain_stage
X2 vdd vss o1 m2 z chain_stage nf=3
Xc vdd vss z chain_load
.ends chain
.subckt chain_load vdd vss in
Np in2 in vdd vdd pmos_rvt l=20n nfin=1
.ends chain_load
"""


def test_stage_fins_through_instances(tmp_path):
    netlist = tmp_path / "chain.sp"
    netlist.write_text(STAGES)
    assert ring_noise.stage_fins(netlist, "chain", ("b", "m1", "o1", "m2", "z")) == [6.0, 5.0, 3.0, 3.0, 3.0]
    assert ring_noise.stage_fins(netlist, "chain", ("z", "b")) == [3.0, 6.0]


def test_stage_fins_refuse_undriven_nets_and_unknown_sizes(tmp_path):
    netlist = tmp_path / "chain.sp"
    netlist.write_text(STAGES)
    with pytest.raises(spice.SimulationFailed):
        ring_noise.stage_fins(netlist, "chain", ("a",))
    netlist.write_text(STAGES.replace("X2 vdd vss o1 m2 z chain_stage nf=3", "X2 vdd vss o1 m2 z chain_stage nf=x"))
    with pytest.raises(spice.SimulationFailed):
        ring_noise.stage_fins(netlist, "chain", ("m2",))


def test_tdc_sample_path_in_the_netlist(tmp_path):
    netlist = tmp_path / "tdc.sp"
    netlist.write_text((ROOT / "analog" / "tdc.sp").read_text())
    reference = ring_noise.stage_fins(netlist, "tdc", bench.TDC_REFERENCE_NETS)
    feedback = ring_noise.stage_fins(netlist, "tdc", bench.TDC_FEEDBACK_NETS)
    print(f"ref path {reference}, fb path {feedback}")
    assert len(reference) == 18 and len(feedback) == 19
    assert reference[:3] == [3.0, 5.0, 6.0] and feedback[0] == 3.0 and feedback[-2:] == [5.0, 6.0]


def model_output(resolved=1, leave_out=(), weight_sets=11):
    figures = {name: 1.5 for name in bench.MODEL_FIGURES if name not in leave_out}
    lines = [f"{name} = {value}" for name, value in figures.items()]
    if resolved is not None:
        lines.append(f"bandwidth_resolved = {resolved}")
    if weight_sets is not None:
        lines.append(f"weight_sets = {weight_sets}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def fake_model(monkeypatch, tmp_path):
    def use(text, code=0):
        class Done:
            stdout = text
            returncode = code
        monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Done())
        return lambda: bench.run_model(tmp_path / "model_tt.json", tmp_path, 11)
    return use


def test_model_figures_with_the_bandwidth(fake_model):
    print("a resolved jitter transfer gives every figure")
    found = fake_model(model_output())()
    assert all(found[name] == 1.5 for name in bench.MODEL_FIGURES)


def test_unresolved_bandwidth_leaves_only_its_figures_out(fake_model):
    print("an unresolved jitter transfer leaves the bandwidth figures out and keeps the relock rows")
    found = fake_model(model_output(0, bench.BANDWIDTH_FIGURES))()
    assert not set(bench.BANDWIDTH_FIGURES) & set(found)
    assert found["relock_error_ps"] == 1.5 and found["relock_us"] == 1.5
    # figures printed beside an unresolved flag are not taken either
    found = fake_model(model_output(0))()
    assert not set(bench.BANDWIDTH_FIGURES) & set(found)


@pytest.mark.parametrize("text", [
    model_output(1, ("bw_min_mhz",)),
    model_output(None),
    model_output(2),
    model_output(0, (*bench.BANDWIDTH_FIGURES, "relock_error_ps")),
    model_output(weight_sets=None),
    model_output(weight_sets=1),
    model_output(weight_sets=12),
    "",
])
def test_missing_or_garbled_model_output_fails(fake_model, text):
    print("a figure missing without the unresolved flag, or a garbled flag, fails the bench")
    with pytest.raises(RuntimeError):
        fake_model(text)()


def test_relock_that_never_ends_is_passed_on_as_inf(fake_model):
    print("a relock that never ends gives relock_us inf, and the relock error beside it is kept")
    text = model_output().replace("relock_us = 1.5", "relock_us = inf").replace("relock_error_ps = 1.5",
                                                                              "relock_error_ps = 3818.671")
    found = fake_model(text)()
    assert found["relock_us"] == math.inf and found["relock_error_ps"] == 3818.671
    assert found["jitter_ps"] == 1.5


@pytest.mark.parametrize("old, new", [
    ("relock_us = 1.5", "relock_us = nan"),
    ("relock_us = 1.5", "relock_us = infinite"),
    ("jitter_ps = 1.5", "jitter_ps = inf"),
    ("relock_error_ps = 1.5", "relock_error_ps = inf"),
])
def test_other_non_finite_figures_fail_the_bench(fake_model, old, new):
    print(f"{new}: only the relock time may be infinite")
    with pytest.raises(RuntimeError):
        fake_model(model_output().replace(old, new))()


def test_failed_model_fails_the_bench(fake_model):
    with pytest.raises(RuntimeError):
        fake_model(model_output(), code=1)()


# DAC weights from the sweeps

def sweep_states(currents, off=0.0):
    """Sweep states of nenuphar.dac with each bit's current at code 1023 and `off` at code 0."""
    on = {f"bit{bit}": current for bit, current in enumerate(currents)}
    return {1023: {**on, "bias": 1e-3, "ring": 1e-3 + sum(currents)},
            0: {**{name: off for name in on}, "bias": 1e-3, "ring": 1e-3}}


def test_dac_weights_from_the_sweeps_known_answer():
    unit = 2e-7
    binary = [unit * 2 ** bit for bit in range(10)]
    heavy = list(binary)
    heavy[9] *= 1.01
    light = list(binary)
    light[8] *= 0.99
    weights, seeds, nominal, (seed, code, value) = bench.dac_figures(sweep_states(binary),
                                                                      {3: sweep_states(light), 5: sweep_states(heavy)})
    print(f"nominal weights {weights[:3]}, worst seed {seed} {value:+.3f} LSB at code {code}")
    assert weights == pytest.approx(2.0 ** np.arange(10))
    assert nominal[1] == pytest.approx(0.0, abs=1e-9)
    assert list(seeds) == [3, 5]
    # the top bit 1% heavy steps 6.12 unit currents at 511 to 512, over a full scale of 1028.12
    assert (seed, code) == (5, 511) and value == pytest.approx(6.12 * 1023 / 1028.12 - 1, rel=1e-6)
    print("the same seeds given the other way round")
    _, _, _, picked = bench.dac_figures(sweep_states(binary), {5: sweep_states(heavy), 3: sweep_states(light)})
    assert picked[:2] == (5, 511)


def test_dac_weights_from_the_sweeps_cancel_a_factor_of_two_and_refuse_a_swapped_sign():
    currents = [2e-7 * 2 ** bit * (1.0 + 0.01 * bit) for bit in range(10)]
    single, _, _, _ = bench.dac_figures(sweep_states(currents), {0: sweep_states(currents)})
    double, _, _, _ = bench.dac_figures(sweep_states([2 * value for value in currents]), {0: sweep_states(currents)})
    assert double == pytest.approx(single)
    swapped = list(currents)
    swapped[4] = -swapped[4]
    with pytest.raises(ValueError):
        bench.dac_figures(sweep_states(swapped), {0: sweep_states(currents)})
    with pytest.raises(ValueError):
        bench.dac_figures(sweep_states(currents), {})
    broken = sweep_states(currents)
    del broken[0]["bit3"]
    with pytest.raises(KeyError):
        bench.dac_figures(sweep_states(currents), {0: broken})
