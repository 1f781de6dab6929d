"""Model figures of one corner"""

import argparse
import math
import sys
import time

from dataclasses import replace

from . import analysis, jitter
from .params import Registers, load


def log(text):
    print(text, file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("parameters", help="corner parameter file (JSON)")
    parser.add_argument("--runs", type=int, default=1000, help="cold starts per reference end")
    parser.add_argument("--kicks", default=None, help="KICK values for the bandwidth runs (default: the register's)")
    parser.add_argument("--norm-samples", type=int, default=None, help="NORM_SAMPLES (default: the register's)")
    parser.add_argument("--csv", default=None, help="write the phase noise by source at the worst reference here")
    args = parser.parse_args()
    corner = load(args.parameters)
    registers = Registers()
    if args.norm_samples is not None:
        registers = replace(registers, norm_samples=args.norm_samples)
    kicks = [int(k) for k in args.kicks.split(",")] if args.kicks else [registers.kick]
    started = time.process_time()

    # normalise, then bandwidth with each kick
    log(f"model at {corner.name}: gain normalisation at 300, 350 and 400 MHz")
    normalised = analysis.normalise(corner, registers)
    gains = {}
    for f_ref, fits in normalised.items():
        gains[(corner.name, f_ref)] = analysis.typical_gains(fits)
        log(f"  {f_ref / 1e6:.0f} MHz: kp {fits['kp'].min()} to {fits['kp'].max()}, "
            f"ki {fits['ki'].min()} to {fits['ki'].max()}, {int(fits['cal_error'].sum())} calibration errors")

    # jitter estimate by source at the normalised gains
    log("  jitter estimate, 100 kHz to 100 MHz, at the median normalised gains")
    estimates = analysis.jitter_estimate(corner, {f_ref: gains[(corner.name, f_ref)] for f_ref in normalised})
    for f_ref, (parts, _, _) in estimates.items():
        log(f"    {f_ref / 1e6:.0f} MHz: " + ", ".join(f"{name} {parts[name] * 1e12:.3f}" for name in jitter.SOURCES)
            + f", total {parts['total'] * 1e12:.3f} ps (estimate)")
    worst_reference = max(estimates, key=lambda f_ref: estimates[f_ref][0]["total"])
    dither = max(parts["dither"] for parts, _, _ in estimates.values())
    if args.csv:
        write_phase_noise(args.csv, corner, worst_reference, *estimates[worst_reference])

    # The reference jitter of the bandwidth runs stands for the noise that the quantised
    # model doesn't carry itself (ring, DAC and divider), so the TDC's own dither is real.
    log(f"  jitter transfer, KICK {kicks}, reference jitter {dither * 1e12:.3f} ps rms from the estimate")
    widths = analysis.bandwidth(corner, normalised, kicks=tuple(kicks), jitter=dither)
    for kick, summary in widths.items():
        log(f"  KICK {kick}: {summary['bw_min_mhz']:.2f} to {summary['bw_max_mhz']:.2f} MHz, "
            f"peaking {summary['peaking_db']:.2f} dB")
        for row in summary["rows"]:
            log(f"    {row['f_ref'] / 1e6:.0f} MHz, kp {row['kp']}, ki {row['ki']}, weight {row['weight']}/64, "
                f"tone {row['tone_ps']:.0f} ps: {row['bw_mhz']:.2f} MHz, {row['peaking_db']:.2f} dB")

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
    if cold["unlocked"]:
        log(f"    cold_lock_us is a lower bound: {cold['unlocked']} runs had not locked when their runs ended")
    log(f"  acquisition with the default gains scaled")
    sweep = analysis.acquisition_sweep(corner, registers)
    for factor, (worst, failed) in sweep.items():
        log(f"    x{factor}: {worst:.2f} us, {failed} runs not acquired")

    parts = estimates[worst_reference][0]
    log(f"jitter figures are an estimate (impulse sensitivity and .noise, through the model's loop at "
        f"{worst_reference / 1e6:.0f} MHz, the worst reference)")
    print(f"jitter_ps = {parts['total'] * 1e12:.4f}")
    for name in jitter.SOURCES:
        print(f"jitter_{name}_ps = {parts[name] * 1e12:.4f}")
    print(f"jitter_reference_mhz = {worst_reference / 1e6:.0f}")
    chosen = widths[registers.kick] if registers.kick in widths else widths[kicks[0]]
    print(f"bw_min_mhz = {chosen['bw_min_mhz']:.3f}")
    print(f"bw_max_mhz = {chosen['bw_max_mhz']:.3f}")
    print(f"peaking_db = {chosen['peaking_db']:.3f}")
    print(f"relock_us = {relock['relock_us']:.4f}")
    print(f"relock_error_ps = {relock['relock_error_ps']:.3f}")
    print(f"cold_lock_us = {cold['cold_lock_us']:.3f}")
    print(f"norm_error_p95_pct = {cold['norm_error_p95_pct']:.2f}")
    print(f"acquisition_failures = {sum(failed for _, failed in sweep.values())}")
    log(f"  {time.process_time() - started:.0f} CPU-s")
    return 0


def write_phase_noise(path, corner, f_ref, parts, densities, offsets):
    """Phase noise by source at the output and the total (dBc/Hz), with the DCO's open-loop noise."""
    carrier = 16 * f_ref
    open_loop = jitter.carrier_noise(corner.dco_noise, carrier, offsets)
    total = sum(densities.values())
    names = list(jitter.SOURCES)
    with open(path, "w") as handle:
        handle.write(f"# {corner.name}, {f_ref / 1e6:.0f} MHz reference, {carrier / 1e9:.2f} GHz, estimate\n")
        handle.write("offset_hz," + ",".join(f"{name}_dbc" for name in names)
                     + ",total_dbc,ring_open_loop_dbc,dac_open_loop_dbc\n")
        for index, offset in enumerate(offsets):
            row = [jitter.time_to_dbc(densities[name][index], carrier) for name in names]
            row.append(jitter.time_to_dbc(total[index], carrier))
            row += [10 * math.log10(open_loop[name][index] / 2) for name in ("ring", "dac")]
            handle.write(f"{offset:.6e}," + ",".join(f"{value:.3f}" for value in row) + "\n")
    log(f"  phase noise by source written to {path}")


if __name__ == "__main__":
    sys.exit(main())
