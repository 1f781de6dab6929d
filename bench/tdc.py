#!/usr/bin/env python3
"""TDC bench"""

import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import measure_tdc, spice  # noqa: E402
from nenuphar.tdc import PS, SEEDS, SIGMA_VT, SWEEP, TRANSISTOR_SECONDS, Bench, progress  # noqa: E402


def main():
    corner = spice.corner()
    started = time.time()
    bench = Bench(corner)
    progress(f"tdc bench at {corner['corner']}: {bench.devices} transistors with the bench's cells")

    # mismatch run beside the timing runs, two ngspice at a time in all
    side = ThreadPoolExecutor(max_workers=1)
    mismatch = side.submit(bench.mismatch)

    # tap run and coarse sweep, two runs at a time
    half = len(SWEEP) // 2
    with ThreadPoolExecutor(max_workers=2) as pool:
        taps = pool.submit(bench.taps)
        early = pool.submit(bench.codes, "tdc_sweep_early", SWEEP[:half])
        late = pool.submit(bench.codes, "tdc_sweep_late", SWEEP[half:])
        times, q_rise, q_fall = taps.result()
        sweep = early.result() + late.result()

    step, span = measure_tdc.step_and_span(times)
    monotonic = measure_tdc.monotonic([(skew, count) for skew, _, count in sweep])
    at_zero = [count for skew, _, count in sweep if skew == 0][0]

    dnl_max = mismatch.result()
    side.shutdown()

    progress(f"fb falling edge to the last output: {q_rise / PS:.1f} ps rising, {q_fall / PS:.1f} ps falling")
    progress(f"estimate {bench.devices} transistors x {bench.points:.0f} points x 12 us = "
             f"{bench.devices * bench.points * TRANSISTOR_SECONDS / 60:.1f} CPU-min; "
             f"took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f} CPU-min, "
             f"{(time.time() - started) / 60:.1f} min wall")
    progress(f"of which the mismatch run: {bench.mismatch_points:.0f} transistor-points x 12 us = "
             f"{bench.mismatch_points * TRANSISTOR_SECONDS / 60:.1f} CPU-min")

    print(f"step_ps = {step / PS:.4f}")
    print(f"span_ps = {span / PS:.3f}")
    print(f"code_at_zero = {at_zero}")
    print(f"codes_monotonic = {1 if monotonic else 0}")
    print(f"fb_to_q_ps = {max(q_rise, q_fall) / PS:.2f}")
    print(f"dnl_max_lsb = {dnl_max:.4f}")
    print(f"mismatch_seeds = {len(SEEDS)}")
    print(f"sigma_vt_mv = {SIGMA_VT * 1e3:.1f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
