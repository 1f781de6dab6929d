"""Model against the loop's settling run"""

import json
import sys
from dataclasses import replace
from pathlib import Path

from . import closed_loop, spice, wake_drift

PS = 1e-12

# logic of the loop deck: fixed gear, the +-1 codes at full weight, which the largest KICK
# field gives the model for any kp, and no gain tracking
FULL_KICK = 0xFFFF
# Keyed by the deck's gear field, which shifts both gains: 0, 1, 2 and 3 give 1, 2, 4 and
# 4 times, as in the loop filter.
GEAR_SCHEDULE = {
    0: lambda cycles: {"wake4_len": 0, "wake2_len": 0},
    1: lambda cycles: {"wake4_len": 0, "wake2_len": cycles + 1},
    2: lambda cycles: {"wake4_len": cycles + 1, "wake2_len": 0},
    3: lambda cycles: {"wake4_len": cycles + 1, "wake2_len": 0},
}
DRIFT_FILE = "wake_drift.json"


def log(text):
    # one write a line, because runs beside each other log from their own threads
    sys.stderr.write(f"{text}\n")
    sys.stderr.flush()


def model_wake(data, loop, window_error=0.0):
    """The model's phase error at each fb edge of the loop bench's wake, from the same start.

    The model runs on the parameters measured by the loop bench, from the loop's presets, its
    residual frequency error at the preset code, its first edge and its stated phase step,
    in the loop's fixed gear with the +-1 codes at full weight and no gain tracking, as in the
    co-simulated logic.
    With a wake_drift table in the parameters, the ring drifts after the wake as measured.
    The loop's preset frequency was measured early in that drift, window_error above the
    settled ring, so the model's frequency is taken that much lower.
    """
    from model import analysis, params

    corner = params.from_dict(data)
    f_ref = loop["f_ref_hz"]
    target = loop["target_hz"]
    band = int(loop["band"])
    fine = int(round(loop["fine_preset"]))
    integrator = int(round(loop["fine_preset"] * 64)) * 64
    cycles = int(loop["cycles"])

    # the loop's DCO at the preset, as far from lock as the rounding of the corrected code
    residual = loop["kdco_hz_per_lsb"] * (fine - loop["fine_preset"]) / target
    modelled = float(corner.frequency(band, fine))
    frequency_error = target * (1 + residual) / (1 + window_error) / modelled - 1
    registers = replace(params.Registers().for_reference(f_ref), kp=int(loop["kp"]), ki=int(loop["ki"]),
                        kick=FULL_KICK, track_enable=0, **GEAR_SCHEDULE[int(loop["gear"])](cycles))
    drift = "no drift" if corner.wake_drift is None else f"drift {corner.wake_drift[1][0] * 100:+.3f}% at wake"
    log(f"  model wake: band {band}, fine {fine}, integrator {integrator}, kp {registers.kp}, ki {registers.ki}, "
        f"gear {loop['gear']}, frequency error {frequency_error * 100:+.4f}% against the model's "
        f"{modelled / 1e9:.5f} GHz, restart {loop['restart_error_s'] / PS:+.1f} ps, "
        f"step {loop['phase_step_s'] / PS:+.0f} ps, {drift}")
    return analysis.wake_response(corner, f_ref, band, fine, integrator, registers.kp, registers.ki,
                                  frequency_error=frequency_error, restart_error=loop["restart_error_s"],
                                  step=loop["phase_step_s"], cycles=cycles, registers=registers,
                                  drift=corner.wake_drift)


def measure_drift(values, loop, folder):
    """The ring's drift after a wake at the loop's preset code, and the drift over its preset window.

    Returns the drift table's parameter entry and the preset window's error against the end of
    the run.
    """
    f_ref = loop["f_ref_hz"]
    band, fine = int(loop["band"]), int(round(loop["fine_preset"]))
    standby = closed_loop.wake_time(closed_loop.Setup("transistors", f_ref, band, fine, loop["vring"], 0))
    log(f"drift run: DAC and ring woken at band {band}, fine {fine}, {wake_drift.DURATION * 1e9:.0f} ns")
    edges, enable, cpu = wake_drift.run(values, Path(folder) / "drift", band, fine, loop["vring"], standby)
    times, errors = wake_drift.drift_table(edges, enable)
    window = loop["preset_window"]
    preset = wake_drift.window_error(edges, enable, int(window["start_edge"]), float(window["stop_s"]))
    final = wake_drift.end_frequency(edges)
    log(f"  ring {final / 1e9:.5f} GHz at the end, preset window {preset * 100:+.4f}% above it; "
        f"{cpu:.2f} CPU-minutes for {wake_drift.DURATION * 1e9:.0f} ns")
    log("  since wake (ns) " + " ".join(f"{value * 1e9:6.2f}" for value in times))
    log("  error (%)       " + " ".join(f"{value * 100:+6.3f}" for value in errors))
    where = f"python3 bench/model.py --loop at {values['corner']}, schematic"
    entry = wake_drift.figure(times, errors, f"{where}: DAC and ring alone woken from standby with the held DAC "
                                            f"bias at band {band}, fine {fine}, against the mean of the last "
                                            f"{wake_drift.END_PERIODS} ck periods of {wake_drift.DURATION * 1e9:.0f} ns")
    return entry, preset


def write_drift(path, entry, preset):
    Path(path).write_text(json.dumps({"wake_drift": entry, "preset_window_error": preset}, indent=2) + "\n")


def read_drift(path):
    """A drift entry and preset window error written by write_drift.

    A drift run that failed left its error in the file: a failed simulation raises
    SimulationFailed, any other failure ValueError.
    """
    found = json.loads(Path(path).read_text())
    if isinstance(found, dict) and "error" in found:
        failure = spice.SimulationFailed if found.get("simulation_failed") else ValueError
        raise failure(f"the drift run failed: {found['error']}")
    if not isinstance(found, dict) or "wake_drift" not in found or "preset_window_error" not in found:
        raise ValueError(f"{path} holds no wake drift and preset window error")
    return found["wake_drift"], float(found["preset_window_error"])


def compare(values, data, loop, errors, folder, drift=None):
    """model_error_pct of the model on the loop's wake, with the ring's drift measured at the preset code.

    drift is the (entry, preset window error) pair of a drift run already made for this
    loop run, or None to make it here.
    """
    from model import analysis

    # Take the drift only where the loop's ring is transistors, because the fitted
    # behavioural oscillator of the other corners runs at its preset frequency from the start.
    preset = 0.0
    if loop["mode"] == "transistors":
        entry, preset = drift if drift is not None else measure_drift(values, loop, folder)
        data = {**data, "figures": {**data["figures"], "wake_drift": entry}}
        path = Path(folder) / f"model_{values['corner']}.json"
        path.write_text(json.dumps(data, indent=2) + "\n")
        log(f"parameter file {path} with the wake drift")
    else:
        log(f"no wake drift in the model: the {loop['mode']} settling run's oscillator has none")

    modelled = model_wake(data, loop, preset)
    if modelled.size != errors.size:
        raise RuntimeError(f"the model gave {modelled.size} edges for the loop's {errors.size}")
    with open(Path(folder) / "model_against_loop.csv", "w") as handle:
        handle.write("cycle,loop_error_s,model_error_s\n")
        for index, (measured, predicted) in enumerate(zip(errors, modelled), start=1):
            handle.write(f"{index},{measured:.5e},{predicted:.5e}\n")
    log(f"  loop  {' '.join(f'{value / PS:5.1f}' for value in errors)} ps")
    log(f"  model {' '.join(f'{value / PS:5.1f}' for value in modelled)} ps")
    window = analysis.settling_window(errors, loop["tdc_step_s"])
    log(f"  settling window: cycles 1 to {window}, until the loop's error stays within one TDC step "
        f"({loop['tdc_step_s'] / PS:.2f} ps), at least {analysis.SETTLING_MINIMUM}")
    return analysis.model_error_pct(modelled, errors, loop["tdc_step_s"])
