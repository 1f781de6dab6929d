#!/usr/bin/env python3
"""Whole-loop settling run"""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import closed_loop as pll  # noqa: E402
from nenuphar import phase, spice  # noqa: E402

F_REF = 400e6
DIVISION = 16
PHASE_STEP = 40e-12
CYCLES = 40
WAKE_GEAR = 2
LOCK_COUNT = 16
AFTER_LOCK = 16
# Analog blocks and the bench's kit cells, counted from the netlists
TRANSISTORS = 700
# Normal gains for a 5 MHz loop with one cycle of latency. The run is a wake, so the filter
# is in its wake gear (four times these gains), as for the first 64 cycles after a wake.
ALPHA = 0.72 * 2 * math.pi * 5e6 / F_REF


def log(text):
    print(text, file=sys.stderr, flush=True)


def mode_for(corner):
    """Every block as transistors at typical; elsewhere the fitted behavioural oscillator and divider."""
    return "transistors" if corner == "tt" else "behavioural"


def settle_figures(result, setup):
    """Lock cycle, whether lock held to the end, and the static phase offset over the locked run."""
    period = 1 / setup.f_ref
    rows = result["trace"]
    locked_at = next((row["time"] for row in rows if row.get("locked") == 1), None)
    if locked_at is None:
        return None, False, float("nan")
    held = all(row.get("locked") == 1 for row in rows if row["time"] >= locked_at)
    after = sum(1 for row in rows if row["time"] > locked_at)
    offset = phase.static_offset(result["ref_edges"], result["fb_edges"], period, start=locked_at)
    return locked_at, held and after >= AFTER_LOCK, offset


def main():
    values = spice.corner()
    folder = Path(values["dir"])
    mode = mode_for(values["corner"])
    if values["corner"] != "tt" and os.environ.get("LOOP_FITTED") != "1":
        # The fitted settling run is a make target (make loop-corners) and stays out of CI for
        # now, so this corner gives no figure and its rows stay on the pending list.
        log(f"loop bench at {values['corner']}: the fitted behavioural settling run is not run in CI yet")
        sys.exit(1)
    log(f"loop bench at {values['corner']}, {mode}, {F_REF / 1e6:.0f} MHz")

    # locked codes at this corner
    log("finding the band and fine code for 6.4 GHz")
    target = DIVISION * F_REF
    band, fine, f_dco, kdco = pll.dco.find_code(values, target, folder / "code")
    point = pll.dco.measure_sequence(values, folder / "code", "locked_code", [(band, fine, 1 / f_dco, 2e-9)], 0.45)[0]
    log(f"  band {band}, fine {fine}: {f_dco / 1e9:.4f} GHz, K_DCO {kdco / 1e6:.3f} MHz/LSB, vring {point['vring']:.3f} V")
    fband = (0.0, 0.0)
    if mode == "behavioural":
        ends = pll.dco.measure_sequence(values, folder / "code", "band_ends",
                                        [(band, 0, 1 / f_dco, 2e-9), (band, 1023, 1 / f_dco, 2e-9)], point["vring"])
        fband = (ends[0]["f"], ends[1]["f"])

    # normal gains from the measured slopes
    step = pll.tdc_step(values, folder / "step")
    kp, ki = pll.gains(ALPHA, step, kdco, f_dco, F_REF)
    log(f"  TDC step {step * 1e12:.2f} ps, kp {kp}/64, ki {ki}/4096")

    def setup(cycles, shift):
        return pll.Setup(mode=mode, f_ref=F_REF, band=band, fine=fine, vring=point["vring"], cycles=cycles,
                         ref_shift=shift, kp=kp, ki=ki, gear=WAKE_GEAR, lock_count=LOCK_COUNT,
                         fband=fband)

    # restart delay with an unshifted reference
    log("measuring the restart delay")
    first = pll.run(setup(2, 0.0), values, folder / "restart")
    restart = first["fb_edges"][0] - pll.reference_edges(setup(2, 0.0))[pll.WAKE_EDGE + 1]
    log(f"  first fb edge {restart * 1e12:.1f} ps after its reference edge")

    # settling run from a 40 ps phase error
    log(f"settling run, {CYCLES} cycles from a {PHASE_STEP * 1e12:.0f} ps phase error")
    chosen = setup(CYCLES, restart - PHASE_STEP)
    points = pll.stop_time(chosen) / chosen.max_step
    log(f"  cost estimate {TRANSISTORS} transistors x {points:.0f} points x 12 us = "
        f"{TRANSISTORS * points * 12e-6 / 60:.0f} CPU-min")
    result = pll.run(chosen, values, folder / "settle")
    errors = phase.edge_errors(result["ref_edges"], result["fb_edges"], 1 / F_REF)
    locked_at, locked, offset = settle_figures(result, chosen)

    # per-cycle record
    with open(folder / "loop_cycles.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "error_s", "fine", "locked", "sample_half_steps"])
        for edge, error in zip(result["fb_edges"], errors):
            row = min(result["trace"], key=lambda record: abs(record["time"] - edge))
            writer.writerow([f"{edge:.6e}", f"{error:.4e}", row.get("fine", ""), row.get("locked", ""),
                             row.get("sample", "")])

    log(f"  first error {errors[0] * 1e12:.1f} ps, lock at {locked_at}, held {locked}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"restart_delay_ps = {restart * 1e12:.2f}")
    print(f"locked = {int(locked)}")
    if mode == "transistors":
        print(f"locked_transistors = {int(locked)}")
    if locked:
        print(f"lock_cycles = {int(np.sum(result['fb_edges'] < locked_at))}")
        print(f"phase_offset_ps = {abs(offset) * 1e12:.3f}")
        print(f"phase_offset_signed_ps = {offset * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, phase.BadWaveform, ValueError, OSError, RuntimeError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
