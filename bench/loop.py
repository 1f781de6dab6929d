#!/usr/bin/env python3
"""Whole-loop settling run"""

import argparse
import csv
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import CHAIN_PRIORITY, agreement, closed_loop, dco, phase, restart, spice  # noqa: E402

# Stated phase step: every reference edge after the wake edge moves by 40 ps, early where the
# restart residual is late and late where it is early, so that the two add and the first
# error is large at every corner.
STEP_SIZE = 40e-12
PRESET_CYCLES = 2
# ck edges left out of the preset run's period while the ring settles after its start
START_EDGES = 12
WAKE_GEAR = 2
LOCK_COUNT = 16
AFTER_LOCK = 16
SETTLE_WINDOW = 16
SETTLE_LSB = 1.0
# The settling rule can end the run after cycle 48 at the earliest (two windows of codes,
# then 16 cycles past settling and lock), and it ends at this bound when the rule is never met.
FIRST_END = 2 * SETTLE_WINDOW - 1 + AFTER_LOCK
SETTLE_LIMIT = 80
BANDWIDTH = 5e6
# KLU ran a 12 ns transistor deck at tt for 0.164 CPU-minutes a ns against 0.227 with the
# default solver, with the same restart error and frequency. The fitted deck costs the same
# with either solver, so it keeps the default one.
KLU = True
# nice value of the settling script and its runs
PRIORITY = CHAIN_PRIORITY
MODE_VARIABLE = "LOOP_MODE"
MODES = ("transistors", "behavioural")
STEP_VARIABLE = "LOOP_MAX_STEP_PS"


def log(text):
    # one write a line, because runs beside each other log from their own threads
    sys.stderr.write(f"{text}\n")
    sys.stderr.flush()


def alpha(f_ref):
    """Normal gain for a 5 MHz loop with one cycle of latency.

    The run is a wake, so the filter is in its wake gear (four times the normal gains), as
    for the first cycles after a wake.
    """
    return 0.72 * 2 * math.pi * BANDWIDTH / f_ref


def max_step(default=closed_loop.Setup.max_step):
    """Largest time step of the closed-loop decks: $LOOP_MAX_STEP_PS where set (make loop-step)."""
    text = os.environ.get(STEP_VARIABLE, "")
    if not text:
        return default
    try:
        step = float(text) * 1e-12
    except ValueError:
        raise ValueError(f"${STEP_VARIABLE} is {text!r}, not a number of ps") from None
    if not 0.1e-12 <= step <= default:
        raise ValueError(f"${STEP_VARIABLE} of {text} ps is outside 0.1 to {default * 1e12:g} ps")
    return step


def settling_rule(codes, flags):
    return restart.settled_stop(codes, flags, SETTLE_WINDOW, SETTLE_LSB, AFTER_LOCK)


def mode_for(corner, forced=None):
    """Every block as transistors at typical; elsewhere the fitted behavioural oscillator and divider.

    $LOOP_MODE, where set, gives the mode at every corner (make loop-corners runs every block
    as transistors at the extreme corners).
    """
    if forced is None:
        forced = os.environ.get(MODE_VARIABLE, "")
    if forced:
        if forced not in MODES:
            raise ValueError(f"${MODE_VARIABLE} is {forced!r}, not one of {', '.join(MODES)}")
        return forced
    return "transistors" if corner == "tt" else "behavioural"


def preset_run(setup, values, folder):
    """Wake with the loop held (zero gains): restart error, the ring's frequency and the end of its window.

    The window runs from ck edge START_EDGES to the end of the run, which is given in seconds
    after en rose.
    """
    held = closed_loop.Setup(**{**setup.__dict__, "kp": 0, "ki": 0, "phase_step": 0.0, "cycles": PRESET_CYCLES})
    result = closed_loop.run(held, values, folder)
    error = restart.restart_error(result["ref_edges"], result["fb_edges"], result["wake"], 1 / setup.f_ref)
    ck = result["ck_edges"]
    if ck.size < START_EDGES + 3:
        raise phase.BadWaveform(f"only {ck.size} ck edges after wake")
    frequency = 1 / restart.mean_period(ck, ck[START_EDGES])
    return error, frequency, result["stop"] - result["enable"]


def write_records(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_s", "error_s", "fine", "locked", "sample_half_steps"])
        for index, record in enumerate(records, start=1):
            writer.writerow([index, f"{record['time']:.6e}", f"{record['error']:.4e}", record["fine"],
                             record["locked"], record["sample"]])


def drift_beside(values, loop, folder):
    """The wake drift run for the model comparison, written to the run folder for the loop bench.

    It runs beside the settling run. A failure is written down in place of the table, so the
    settling run's figures still stand and the comparison reports it.
    """
    path = folder / agreement.DRIFT_FILE
    try:
        entry, preset = agreement.measure_drift(values, loop, folder)
    except (spice.SimulationFailed, phase.BadWaveform, ValueError, OSError, RuntimeError) as error:
        log(f"drift run failed: {error}")
        path.write_text(json.dumps({"error": str(error),
                                    "simulation_failed": isinstance(error, spice.SimulationFailed)}) + "\n")
        return
    agreement.write_drift(path, entry, preset)


def raise_priority():
    """Run this script and its ngspice runs ahead of the benches beside it, where that is allowed.

    The settling run is the longest chain of runs in CI, and with every bench started at once
    it would get only a fair share of the cores.
    """
    try:
        os.setpriority(os.PRIO_PROCESS, 0, PRIORITY)
        log(f"settling script at priority {PRIORITY}")
    except PermissionError:
        log(f"settling script left at priority {os.getpriority(os.PRIO_PROCESS, 0)}: raising it is not permitted")


def main():
    parser = argparse.ArgumentParser(description="whole-loop settling run at the corner that signoff gives")
    parser.add_argument("--reference-mhz", help=f"reference frequency, else ${closed_loop.REFERENCE_VARIABLE}, "
                                                f"else {closed_loop.DEFAULT_REFERENCE_MHZ:g}")
    args = parser.parse_args()
    raise_priority()
    f_ref = closed_loop.reference(args.reference_mhz)
    target = closed_loop.DIVISION * f_ref
    values = spice.corner()
    folder = Path(values["dir"])
    mode = mode_for(values["corner"])
    started = time.monotonic()
    log(f"loop bench at {values['corner']}, {mode}, {f_ref / 1e6:g} MHz reference, "
        f"{max_step() * 1e12:g} ps largest step")

    # code and TDC step at this corner, side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        searched = pool.submit(dco.find_code, values, target, folder / "code", log)
        stepped = pool.submit(closed_loop.tdc_step, values, folder / "step")
        code, step = searched.result(), stepped.result()
    kp, ki = closed_loop.gains(alpha(f_ref), step, code.kdco, code.f, f_ref)
    log(f"  band {code.band}, fine {code.fine_exact:.2f}, K_DCO {code.kdco / 1e6:.3f} MHz/LSB; "
        f"TDC step {step * 1e12:.2f} ps, kp {kp}/64, ki {ki}/4096")
    log(f"  code search and TDC step took {(time.monotonic() - started) / 60:.1f} minutes, "
        f"{spice.cpu_minutes():.2f} CPU-minutes")

    base = closed_loop.Setup(mode="transistors", f_ref=f_ref, band=code.band, fine=code.fine, vring=code.vring,
                             cycles=SETTLE_LIMIT, kp=kp, ki=ki, gear=WAKE_GEAR, lock_count=LOCK_COUNT, klu=KLU,
                             max_step=max_step())

    # restart and frequency on the transistor deck, loop held
    log("preset run on transistors, loop held, reference unshifted")
    restart_transistors, f_transistors, window_stop = preset_run(base, values, folder / "preset")
    fine_exact = restart.corrected_fine(code.fine, f_transistors, target, code.kdco)
    log(f"  restart error {restart_transistors * 1e12:+.1f} ps, ring {f_transistors / 1e9:.5f} GHz at fine "
        f"{code.fine}, preset corrected to {fine_exact:.2f}")
    measured = {"restart_error_transistors_s": restart_transistors, "f_transistors_hz": f_transistors,
                "preset_window": {"start_edge": START_EDGES, "stop_s": window_stop}}

    with ThreadPoolExecutor(max_workers=1) as pool:
        # The drift run needs only the preset, so it runs beside the settling run.
        if mode == "transistors":
            preset = {"f_ref_hz": f_ref, "band": code.band, "fine_preset": fine_exact, "vring": code.vring,
                      "preset_window": measured["preset_window"]}
            drift = pool.submit(drift_beside, values, preset, folder)

        # fitted oscillator and divider around the transistor TDC
        setup = base
        if mode == "behavioural":
            fband = (f_transistors - code.kdco * code.fine, f_transistors + code.kdco * (dco.FINE_TOP - code.fine))
            setup = closed_loop.Setup(**{**base.__dict__, "mode": mode, "fband": fband, "klu": False})
            log("fitting the behavioural divider delay")
            restart_fitted, f_fitted, _ = preset_run(setup, values, folder / "fit")
            delay = setup.delay_cycles + (restart_transistors - restart_fitted) * f_fitted
            if not -setup.start_phase < delay < 4:
                raise ValueError(f"fitted divider delay of {delay:.3f} ck cycles is outside the model's range")
            setup = closed_loop.Setup(**{**setup.__dict__, "delay_cycles": delay})
            log(f"  fitted deck: restart {restart_fitted * 1e12:+.1f} ps, ring {f_fitted / 1e9:.5f} GHz; "
                f"divider delay {delay:.4f} ck cycles")
            measured.update(fband_hz=list(fband), delay_cycles=delay, start_phase=setup.start_phase,
                            restart_error_fitted_first_s=restart_fitted)

        # settling run from the corrected presets and the stated phase step, ended by the settling rule
        phase_step = restart.stated_step(restart_transistors, STEP_SIZE)
        setup = closed_loop.Setup(**{**setup.__dict__, "fine": int(round(fine_exact)),
                                     "integrator": int(round(fine_exact * 64)), "phase_step": phase_step})
        log(f"settling run, {mode}, reference moved {phase_step * 1e12:+.0f} ps after wake, ended by the settling "
            f"rule from cycle {FIRST_END + 1} on, at most {SETTLE_LIMIT} cycles")
        settled_at = time.monotonic()
        records, result = closed_loop.settling_run(setup, values, folder / "settle",
                                                   closed_loop.Stop(FIRST_END, settling_rule))
        log(f"  settling run took {(time.monotonic() - settled_at) / 60:.1f} minutes")
        if mode == "transistors":
            drift.result()
    write_records(folder / "loop_cycles.csv", records)
    found = restart.settling_figures(records, SETTLE_WINDOW, SETTLE_LSB, AFTER_LOCK)
    initial = records[0]["error"]
    restart_run = initial + phase_step
    if result["stopped"] is None:
        log(f"  the settling rule was not met within {SETTLE_LIMIT} cycles")
    else:
        log(f"  the settling rule ended the run after cycle {result['stopped'] + 1}")

    parameters = {
        "corner": values["corner"],
        "mode": mode,
        "f_ref_hz": f_ref,
        "target_hz": target,
        "band": code.band,
        "fine_search": code.fine_exact,
        "fine_preset": fine_exact,
        "kdco_hz_per_lsb": code.kdco,
        "vring": code.vring,
        "tdc_step_s": step,
        "kp": kp,
        "ki": ki,
        "gear": WAKE_GEAR,
        "lock_count": LOCK_COUNT,
        "phase_step_s": phase_step,
        "restart_error_s": restart_run,
        "initial_error_s": initial,
        "cycles": len(records),
        "ended_by_rule": result["stopped"] is not None,
        "klu": setup.klu,
        "settle_cpu_minutes": result["cpu_s"] / 60,
        "settle_simulated_ns": result["simulated_s"] * 1e9,
        **measured,
    }
    (folder / "loop_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    errors = np.array([record["error"] for record in records])
    log(f"  first error {initial * 1e12:+.1f} ps, settled at cycle {found['settled']}, lock at cycle "
        f"{found['lock']}, held {found['held']}, {found['after_lock']} locked cycles after")
    log(f"  errors {' '.join(f'{value * 1e12:.0f}' for value in errors)} ps")
    log(f"  fine codes {[record['fine'] for record in records]}")
    log(f"  loop bench's settling script took {(time.monotonic() - started) / 60:.1f} minutes")
    print(f"initial_error_ps = {initial * 1e12:.2f}")
    print(f"restart_error_ps = {restart_run * 1e12:.2f}")
    print(f"locked = {int(found['locked'])}")
    if mode == "transistors":
        print(f"locked_transistors = {int(found['locked'])}")
    if found["lock"] is not None:
        print(f"lock_cycles = {found['lock'] + 1}")
    if found["settled"] is not None:
        print(f"settled_cycles = {found['settled'] + 1}")
    if found["locked"] and found["offset"] is not None:
        print(f"phase_offset_ps = {abs(found['offset']) * 1e12:.3f}")
        print(f"phase_offset_signed_ps = {found['offset'] * 1e12:.3f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, phase.BadWaveform, ValueError, OSError, RuntimeError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
