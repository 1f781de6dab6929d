"""Model figures of one corner"""

import argparse
import sys
import time

import numpy as np

from . import analysis
from .params import Registers, load


def log(text):
    print(text, file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("parameters", help="corner parameter file (JSON)")
    parser.add_argument("--runs", type=int, default=1000, help="cold starts per reference end")
    parser.add_argument("--weights", default="4,2", help="WEIGHT values for the bandwidth runs")
    args = parser.parse_args()
    corner = load(args.parameters)
    registers = Registers()
    weights = [int(w) for w in args.weights.split(",")]
    started = time.process_time()

    # normalise, then bandwidth with each weight
    log(f"model at {corner.name}: gain normalisation at 300, 350 and 400 MHz")
    normalised = analysis.normalise(corner, registers)
    gains = {}
    for f_ref, fits in normalised.items():
        gains[(corner.name, f_ref)] = analysis.typical_gains(fits)
        log(f"  {f_ref / 1e6:.0f} MHz: kp {fits['kp'].min()} to {fits['kp'].max()}, "
            f"ki {fits['ki'].min()} to {fits['ki'].max()}, {int(fits['cal_error'].sum())} calibration errors")
    log(f"  jitter transfer, weights {weights}")
    widths = analysis.bandwidth(corner, normalised, weights=tuple(weights))
    for weight, summary in widths.items():
        log(f"  weight {weight}: {summary['bw_min_mhz']:.2f} to {summary['bw_max_mhz']:.2f} MHz, "
            f"peaking {summary['peaking_db']:.2f} dB")

    # relock from restored codes
    log(f"  relock, WAKE4_LEN {registers.wake4_len}, WAKE2_LEN {registers.wake2_len}")
    relock = analysis.relock([corner], registers, gains)
    for row in relock["rows"]:
        log(f"    {row['f_ref'] / 1e6:.0f} MHz, restart {row['restart_ps']:+.0f} ps, "
            f"frequency {row['frequency_error'] * 100:+.1f}%: {row['relock_us']:.3f} us, "
            f"{row['error_ps']:.1f} ps after 1 us")

    # cold start
    log(f"  cold lock, {args.runs} starts at each reference end")
    cold = analysis.cold_lock(corner, registers, runs=args.runs)
    log(f"    {cold['unlocked']} runs unlocked, {cold['cal_errors']} calibration errors, "
        f"fit error median {cold['norm_error_median_pct']:.1f}%")
    log(f"  acquisition with the default gains scaled")
    sweep = analysis.acquisition_sweep(corner, registers)
    for factor, (worst, failed) in sweep.items():
        log(f"    x{factor}: {worst:.2f} us, {failed} runs not acquired")

    chosen = widths[registers.weight] if registers.weight in widths else widths[weights[-1]]
    print(f"bw_min_mhz = {chosen['bw_min_mhz']:.3f}")
    print(f"bw_max_mhz = {chosen['bw_max_mhz']:.3f}")
    print(f"peaking_db = {chosen['peaking_db']:.3f}")
    if 4 in widths:
        print(f"bw_min_unweighted_mhz = {widths[4]['bw_min_mhz']:.3f}")
        print(f"bw_max_unweighted_mhz = {widths[4]['bw_max_mhz']:.3f}")
        print(f"peaking_unweighted_db = {widths[4]['peaking_db']:.3f}")
    print(f"relock_us = {relock['relock_us']:.4f}")
    print(f"relock_error_ps = {relock['relock_error_ps']:.3f}")
    print(f"cold_lock_us = {cold['cold_lock_us']:.3f}")
    print(f"norm_error_p95_pct = {cold['norm_error_p95_pct']:.2f}")
    print(f"acquisition_failures = {sum(failed for _, failed in sweep.values())}")
    log(f"  {time.process_time() - started:.0f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
