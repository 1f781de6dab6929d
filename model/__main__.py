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
    parser.add_argument("--runs", type=int, default=1000, help="cold starts per reference")
    parser.add_argument("--norm-samples", type=int, default=None, help="NORM_SAMPLES (default: the register's)")
    parser.add_argument("--csv", default=None, help="write the phase noise by source at the worst reference here")
    args = parser.parse_args()
    corner = load(args.parameters)
    registers = Registers()
    if args.norm_samples is not None:
        registers = replace(registers, norm_samples=args.norm_samples)
    dither = analysis.tracking_dither(registers)
    started = time.process_time()

    # normalise over start phases
    log(f"model at {corner.name}: gain normalisation at 300, 350 and 400 MHz")
    normalised = analysis.normalise(corner, registers)
    gains = {}
    for f_ref, fits in normalised.items():
        gains[(corner.name, f_ref)] = analysis.typical_gains(fits)
        log(f"  {f_ref / 1e6:.0f} MHz: kp {fits['kp'].min()} to {fits['kp'].max()}, "
            f"ki {fits['ki'].min()} to {fits['ki'].max()}, {int(fits['cal_error'].sum())} calibration errors")
    typical = {f_ref: gains[(corner.name, f_ref)] for f_ref in normalised}

    # jitter estimate by source, and the error at the TDC input
    log(f"  jitter estimate, 100 kHz to 100 MHz, at the median normalised gains, tracking dither {dither} LSB")
    estimates = analysis.jitter_estimate(corner, typical, dither=dither)
    for f_ref, (parts, _, _) in estimates.items():
        log(f"    {f_ref / 1e6:.0f} MHz: " + ", ".join(f"{name} {parts[name] * 1e12:.3f}" for name in jitter.SOURCES)
            + f", total {parts['total'] * 1e12:.3f} ps (estimate)")
    worst_reference = max(estimates, key=lambda f_ref: estimates[f_ref][0]["total"])
    if args.csv:
        write_phase_noise(args.csv, corner, worst_reference, *estimates[worst_reference])
    log("  rms error at the TDC input, to half the reference rate")
    inputs = analysis.tdc_input_jitter(corner, typical, dither=dither)
    for f_ref, parts in inputs.items():
        log(f"    {f_ref / 1e6:.0f} MHz: " + ", ".join(f"{name} {parts[name] * 1e12:.3f}" for name in
                                                     (*jitter.STAND_IN, "gain_dither"))
            + f"; reference jitter of the model {parts['stand_in'] * 1e12:.3f}, total {parts['total'] * 1e12:.3f} ps "
              "(estimate)")

    # cold starts, whose extreme fits the bandwidth is judged on
    log(f"  cold lock, {args.runs} starts at each of 300, 350 and 400 MHz")
    cold = analysis.cold_lock(corner, registers, runs=args.runs, references=analysis.REFERENCES)
    log(f"    {cold['unlocked']} runs unlocked, {cold['cal_errors']} calibration errors, "
        f"fit error median {cold['norm_error_median_pct']:.1f}%")
    if cold["unlocked"]:
        log(f"    cold_lock_us is a lower bound: {cold['unlocked']} runs had not locked when their runs ended")
    cases = analysis.extreme_gains(cold["result"])

    # The reference jitter of the bandwidth runs stands for the error at the TDC input that
    # the quantised model doesn't carry itself, so its own quantisation and dither are real.
    reference_jitter = {f_ref: parts["stand_in"] for f_ref, parts in inputs.items()}
    log("  jitter transfer with the gain tracking, at the lowest and highest kp of the cold starts")
    try:
        widths = analysis.bandwidth(corner, cases, reference_jitter, registers)
    except analysis.Unresolved as error:
        # Go on to the other rows, which a loop that can't be measured for bandwidth may still fail
        log(f"  bandwidth and peaking not given: {error}")
        widths = {"rows": []}
    for row in widths["rows"]:
        log(f"    {row['f_ref'] / 1e6:.0f} MHz, kp {row['kp']}, ki {row['ki']}: weight {row['weight']:.1f}/64, "
            f"tracked gain {row['tracked_gain']:.3f} of its target, reference jitter "
            f"{reference_jitter[row['f_ref']] * 1e12:.2f} ps, tone {row['tone_ps']:.2f} ps (error up to "
            f"{row['error_db']:.2f} dB): {row['bw_mhz']:.2f} MHz, {row['peaking_db']:.2f} dB "
            f"(linear at full weight {row['linear_bw_mhz']:.2f} MHz, {row['linear_peaking_db']:.2f} dB)")

    # relock from restored codes
    log(f"  relock, WAKE4_LEN {registers.wake4_len}, WAKE2_LEN {registers.wake2_len}")
    relock = analysis.relock([corner], registers, gains)
    for row in relock["rows"]:
        log(f"    {row['f_ref'] / 1e6:.0f} MHz, restart {row['restart_ps']:+.0f} ps, "
            f"frequency {row['frequency_error'] * 100:+.1f}%: {row['relock_us']:.3f} us, "
            f"{row['error_ps']:.1f} ps after 1 us")

    # acquisition margin
    log("  acquisition with the default gains scaled")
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
    print(f"tdc_input_ps = {max(parts['total'] for parts in inputs.values()) * 1e12:.4f}")
    if widths["rows"]:
        print(f"bw_min_mhz = {widths['bw_min_mhz']:.3f}")
        print(f"bw_max_mhz = {widths['bw_max_mhz']:.3f}")
        print(f"peaking_db = {widths['peaking_db']:.3f}")
        print(f"bw_tone_ps = {max(row['tone_ps'] for row in widths['rows']):.3f}")
    print(f"bandwidth_resolved = {int(bool(widths['rows']))}")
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
