"""Model figures of one corner"""

import argparse
import io
import math
import resource
import sys
import time

from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

from . import analysis, jitter
from .params import Registers, load


# printed figures, each the worst over the weight sets, and their formats
# The bandwidth rows take the worse of the figures at the measured start weight and with the
# tracking free, which are printed with the suffixes _start and _free.
JUDGED = ("bw_min_mhz", "bw_max_mhz", "peaking_db")
FORMATS = {"jitter_ps": ".4f", **{f"jitter_{name}_ps": ".4f" for name in jitter.SOURCES}, "tdc_input_ps": ".4f",
           "bw_min_mhz": ".3f", "bw_max_mhz": ".3f", "peaking_db": ".3f",
           **{f"{name}_{judge}": ".3f" for judge in analysis.JUDGEMENTS for name in JUDGED},
           "bw_tone_ps": ".3f", "relock_us": ".4f", "relock_error_ps": ".3f"}
BANDWIDTH_FIGURES = (*JUDGED, *(f"{name}_{judge}" for judge in analysis.JUDGEMENTS for name in JUDGED), "bw_tone_ps")
TABLE = (("jitter ps", "jitter_ps"), ("quant. ps", "jitter_dco_quantisation_ps"), ("step LSB", "code_step_lsb"),
         ("TDC in ps", "tdc_input_ps"), ("bw_min", "bw_min_mhz"), ("bw_max", "bw_max_mhz"), ("peak dB", "peaking_db"),
         ("tone ps", "bw_tone_ps"), ("relock us", "relock_us"), ("error ps", "relock_error_ps"))
LOWEST = ("bw_min_mhz", *(f"bw_min_mhz_{judge}" for judge in analysis.JUDGEMENTS))


JUDGE_TEXT = {"start": "held at the measured start weight",
              "free": "free from the settled weight less or more its wander"}


def log(text):
    print(text, file=sys.stderr, flush=True)


def width_text(row):
    """A bandwidth row's width, with its bound where the response does not cross -3 dB inside the sweep."""
    return f"{row['bound'] + ' ' if row['bound'] else ''}{row['bw_mhz']:.2f} MHz"


def set_figures(estimates, inputs, widths, relock_us, relock_error_ps):
    """The printed figures of one weight set, with the reference of its worst jitter.

    widths: bandwidth()'s result for each judgement, {"start": ..., "free": ...}. The
    bandwidth figures are given only where every judgement has rows.
    """
    worst_reference = max(estimates, key=lambda f_ref: estimates[f_ref][0]["total"])
    parts = estimates[worst_reference][0]
    figures = {"jitter_ps": parts["total"] * 1e12,
               **{f"jitter_{name}_ps": parts[name] * 1e12 for name in jitter.SOURCES},
               "jitter_reference_mhz": worst_reference / 1e6,
               "tdc_input_ps": max(parts["total"] for parts in inputs.values()) * 1e12,
               "relock_us": relock_us, "relock_error_ps": relock_error_ps}
    if set(widths) != set(analysis.JUDGEMENTS):
        raise ValueError(f"give the bandwidth of each of {analysis.JUDGEMENTS}")
    if all(result["rows"] for result in widths.values()):
        for judge, result in widths.items():
            for name in JUDGED:
                figures[f"{name}_{judge}"] = result[name]
        figures.update(bw_min_mhz=min(result["bw_min_mhz"] for result in widths.values()),
                       bw_max_mhz=max(result["bw_max_mhz"] for result in widths.values()),
                       peaking_db=max(result["peaking_db"] for result in widths.values()),
                       bw_tone_ps=max(row["tone_ps"] for result in widths.values() for row in result["rows"]))
    return figures


def start_text(row):
    """A bandwidth row's weights: the measured starts, the weight judged and the wander where found."""
    text = f"start {row['start_mean']:.1f} sd {row['start_spread']:.1f}, judged {row['judged_weight']:.1f}"
    if not math.isnan(row["wander"]):
        text += f" (wander sd {row['wander']:.2f})"
    return text


def seed_figures(corner, registers, dither, typical, cases, bandwidth_wanted):
    """The printed figures of every seed's DAC weights: {"seed N": figures}, with whether every bandwidth resolved.

    Each seed's gains come from its own normalisation over start phases. The bandwidth runs
    take the nominal cold starts' extreme gains scaled by the seed's typical gains over the
    nominal ones, because cold starts a seed cost too much. The DCO quantisation takes the
    seed's largest code step among the codes visited in lock.
    """
    seeds = {f"seed {seed}": corner.with_weights(f"{corner.name} seed {seed}", weights)
             for seed, weights in corner.seed_weights.items()}
    corners = list(seeds.values())

    # normalise every seed in one batch
    log(f"  gain normalisation of {len(seeds)} seeds at 300, 350 and 400 MHz")
    normalised = analysis.normalise_corners(corners, registers)
    gains = {label: {f_ref: analysis.typical_gains(fits) for f_ref, fits in normalised[seeded.name].items()}
             for label, seeded in seeds.items()}
    for label, seeded in seeds.items():
        fits = normalised[seeded.name]
        log(f"    {label}: " + ", ".join(f"{f_ref / 1e6:.0f} MHz kp {fits[f_ref]['kp'].min()} to "
                                          f"{fits[f_ref]['kp'].max()} (typical {gains[label][f_ref][0]}, ki "
                                          f"{gains[label][f_ref][1]})" for f_ref in fits)
            + f", {sum(int(fits[f_ref]['cal_error'].sum()) for f_ref in fits)} calibration errors")

    # jitter estimate with each seed's code step in lock
    log(f"  largest fine code step among the codes visited in lock (locked code +-{analysis.VISITED_REACH} and the "
        f"dither), the DCO quantisation's step")
    estimates, inputs, steps = {}, {}, {}
    for label, seeded in seeds.items():
        found = {f_ref: analysis.largest_step(seeded, f_ref, analysis.dither_reach(registers))
                 for f_ref in analysis.REFERENCES}
        steps[label] = {f_ref: step for f_ref, (step, _) in found.items()}
        log(f"    {label}: " + ", ".join(f"{f_ref / 1e6:.0f} MHz code {analysis.locked_codes(seeded, f_ref)[1]}, "
                                          f"{step:.3f} LSB from code {code}" for f_ref, (step, code) in found.items()))
        estimates[label] = analysis.jitter_estimate(seeded, gains[label], dither=dither, code_steps=steps[label])
        inputs[label] = analysis.tdc_input_jitter(seeded, gains[label], dither=dither,
                                                  reference=analysis.REFERENCE_JITTER)

    # bandwidth at the scaled extreme gains, every seed in one batch
    widths = {label: {judge: {"rows": []} for judge in analysis.JUDGEMENTS} for label in seeds}
    resolved = True
    if bandwidth_wanted:
        sets = [(seeded, analysis.scaled_cases(cases, gains[label], typical),
                 {f_ref: analysis.loop_noise(seeded, f_ref, gains[label][f_ref]) for f_ref in analysis.REFERENCES})
                for label, seeded in seeds.items()]
        for judge in analysis.JUDGEMENTS:
            log(f"  jitter transfer of every seed, {JUDGE_TEXT[judge]}, at the cold starts' extreme gains scaled by "
                f"the seed's typical gains, tones from {analysis.SEED_TONE_SHARES[0]:g} of the error at the TDC input")
            try:
                found = analysis.bandwidth_sets(sets, registers, analysis.SEED_TONE_SHARES, judge=judge)
            except analysis.Unresolved as error:
                found = [{"rows": [], "unresolved": str(error)} for _ in seeds]
            for label, result in zip(seeds, found):
                widths[label][judge] = result
                if result["unresolved"]:
                    resolved = False
                    log(f"    {label}: bandwidth and peaking not given: {result['unresolved']}")
                for row in result["rows"]:
                    log(f"    {label}, {row['f_ref'] / 1e6:.0f} MHz, kp {row['kp']}, ki {row['ki']}: weight "
                        f"{row['weight']:.1f}/64 ({start_text(row)}), tracked gain {row['tracked_gain']:.3f}, "
                        f"tone {row['tone_ps']:.2f} ps (error up to {row['error_db']:.2f} dB): {width_text(row)}, "
                        f"{row['peaking_db']:.2f} dB")
    else:
        resolved = False
        log("  jitter transfer of the seeds not run, because the nominal weights resolve none")

    # relock of every seed in one batch, on the nominal runs' noise draws
    log(f"  relock of every seed, {analysis.RELOCK_DRAWS} noise draws a case")
    relock = analysis.relock(corners, registers, {(seeded.name, f_ref): gains[label][f_ref]
                                                  for label, seeded in seeds.items() for f_ref in analysis.REFERENCES},
                             shared_noise=True, drift=corner.wake_drift, draws=analysis.RELOCK_DRAWS)
    worst = analysis.relock_by_corner(relock["rows"])

    figures = {label: set_figures(estimates[label], inputs[label], widths[label], *worst[seeded.name])
               for label, seeded in seeds.items()}
    for label in seeds:
        reference = max(estimates[label], key=lambda f_ref: estimates[label][f_ref][0]["total"])
        figures[label]["code_step_lsb"] = steps[label][reference]
    return figures, resolved


def seed_groups(seeds, jobs):
    """The seeds in `jobs` groups of consecutive seeds, as near equal in size as they split, none empty."""
    if jobs < 1:
        raise ValueError("give one job or more")
    seeds = list(seeds)
    count = min(jobs, len(seeds))
    size, extra = divmod(len(seeds), count) if count else (0, 0)
    groups, start = [], 0
    for index in range(count):
        end = start + size + (1 if index < extra else 0)
        groups.append(seeds[start:end])
        start = end
    return groups


def _seed_group(corner, registers, dither, typical, cases, bandwidth_wanted):
    """seed_figures() of one group in a process of its own, with its log kept to print in order."""
    kept, sys.stderr = sys.stderr, io.StringIO()
    try:
        figures, resolved = seed_figures(corner, registers, dither, typical, cases, bandwidth_wanted)
        return figures, resolved, sys.stderr.getvalue()
    finally:
        sys.stderr = kept


def seed_figures_split(corner, registers, dither, typical, cases, bandwidth_wanted, jobs):
    """seed_figures() with the seeds split over `jobs` processes.

    Every batch of the model gives each seed the start phases and noise draws that it takes
    alone, so a seed's figures do not depend on the seeds that share its batch, and the split
    prints what one batch prints. Each group's log follows the last, in the seeds' order.
    """
    groups = seed_groups(corner.seed_weights, jobs)
    if len(groups) == 1:
        return seed_figures(corner, registers, dither, typical, cases, bandwidth_wanted)
    parts = [replace(corner, seed_weights={seed: corner.seed_weights[seed] for seed in group}) for group in groups]
    log(f"  the seeds in {len(groups)} processes: "
        + ", ".join(f"seeds {group[0]} to {group[-1]}" for group in groups))
    with ProcessPoolExecutor(max_workers=len(groups)) as pool:
        done = list(pool.map(_seed_group, parts, *[[value] * len(parts) for value in
                                                    (registers, dither, typical, cases, bandwidth_wanted)]))
    figures, resolved = {}, True
    for group, (found, group_resolved, text) in zip(groups, done):
        log(f"  seeds {group[0]} to {group[-1]}:")
        sys.stderr.write(text)
        figures.update(found)
        resolved = resolved and group_resolved
    sys.stderr.flush()
    return figures, resolved


def report(figures, resolved, cold, sweep):
    """Per-set table in the log, then every figure as the worst over the weight sets."""
    names = list(figures)
    several = len(names) > 1
    if several:
        log("figures by weight set: jitter at the set's worst reference, with the DCO quantisation's part and its "
            "code step there")
        log("  " + f"{'weights':<10}" + "".join(f"{heading:>10}" for heading, _ in TABLE))
        for name in names:
            cells = [figures[name].get(column) for _, column in TABLE]
            log("  " + f"{name:<10}" + "".join(f"{'-':>10}" if value is None else f"{value:>10.3f}"
                                                for value in cells))

    printed = [name for name in FORMATS if resolved or name not in BANDWIDTH_FIGURES]
    picks = {}
    for name in printed:
        picks[name] = analysis.worst_set({label: figures[label][name] for label in names}, lowest=name in LOWEST)
        if several:
            kind = "least" if name in LOWEST else "greatest"
            log(f"  {name}: the {kind} over the {len(names)} weight sets is {picks[name][1]:{FORMATS[name]}}, "
                f"{picks[name][0]}")

    jitter_set = picks["jitter_ps"][0]
    where = f"{figures[jitter_set]['jitter_reference_mhz']:.0f} MHz, the worst reference"
    if several:
        where += f", {jitter_set} weights; each part is the worst of its own over the weight sets"
    log(f"jitter figures are an estimate (impulse sensitivity and .noise, through the model's loop at {where})")
    for name in printed:
        if name == "relock_us":
            print(f"bandwidth_resolved = {int(resolved)}")
        print(f"{name} = {picks[name][1]:{FORMATS[name]}}")
        if name == "jitter_buffer_ps":
            print(f"jitter_reference_mhz = {figures[jitter_set]['jitter_reference_mhz']:.0f}")
    print(f"cold_lock_us = {cold['cold_lock_us']:.3f}")
    print(f"reference_jitter_ps = {analysis.REFERENCE_JITTER * 1e12:.3f}")
    print(f"norm_error_p95_pct = {cold['norm_error_p95_pct']:.2f}")
    print(f"acquisition_failures = {sum(failed for _, failed in sweep.values())}")
    print(f"weight_sets = {len(names)}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("parameters", help="corner parameter file (JSON)")
    parser.add_argument("--runs", type=int, default=1000, help="cold starts per reference")
    parser.add_argument("--norm-samples", type=int, default=None, help="NORM_SAMPLES (default: the register's)")
    parser.add_argument("--csv", default=None, help="write the phase noise by source at the worst reference here")
    parser.add_argument("--jobs", type=int, default=1, help="processes that share the DAC seeds' runs")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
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
    log(f"  jitter estimate, 100 kHz to 100 MHz, at the median normalised gains, tracking dither {dither:.3f} LSB rms")
    estimates = analysis.jitter_estimate(corner, typical, dither=dither)
    for f_ref, (parts, _, _) in estimates.items():
        log(f"    {f_ref / 1e6:.0f} MHz: " + ", ".join(f"{name} {parts[name] * 1e12:.3f}" for name in jitter.SOURCES)
            + f", total {parts['total'] * 1e12:.3f} ps (estimate)")
    worst_reference = max(estimates, key=lambda f_ref: estimates[f_ref][0]["total"])
    if args.csv:
        write_phase_noise(args.csv, corner, worst_reference, *estimates[worst_reference])
    log(f"  rms error at the TDC input, to half the reference rate, with {analysis.REFERENCE_JITTER * 1e12:.2f} ps "
        "of the reference's own jitter")
    inputs = analysis.tdc_input_jitter(corner, typical, dither=dither, reference=analysis.REFERENCE_JITTER)
    for f_ref, parts in inputs.items():
        log(f"    {f_ref / 1e6:.0f} MHz: " + ", ".join(f"{name} {parts[name] * 1e12:.3f}" for name in
                                                     (*jitter.FEEDBACK, *jitter.PATH, "gain_dither"))
            + f"; on fb {parts['feedback'] * 1e12:.3f}, on the TDC's reading alone {parts['path'] * 1e12:.3f}, "
              f"total {parts['total'] * 1e12:.3f} ps (estimate)")

    # cold starts, whose extreme fits the bandwidth is judged on
    log(f"  cold lock, {args.runs} starts at each of 300, 350 and 400 MHz")
    cold = analysis.cold_lock(corner, registers, runs=args.runs, references=analysis.REFERENCES)
    log(f"    {cold['unlocked']} runs unlocked, {cold['cal_errors']} calibration errors, "
        f"fit error median {cold['norm_error_median_pct']:.1f}%")
    if cold["unlocked"]:
        log(f"    cold_lock_us is a lower bound: {cold['unlocked']} runs had not locked when their runs ended")
    cases = analysis.extreme_gains(cold["result"])

    # The noise of the bandwidth runs stands for the error at the TDC input that the quantised
    # model doesn't carry itself, so its own quantisation and dither are real.
    reference_jitter = {f_ref: analysis.loop_noise(corner, f_ref, typical[f_ref]) for f_ref in inputs}
    widths = {}
    for judge in analysis.JUDGEMENTS:
        log(f"  jitter transfer with the gain tracking, {JUDGE_TEXT[judge]}, at the lowest and highest kp of the "
            "cold starts")
        try:
            widths[judge] = analysis.bandwidth(corner, cases, reference_jitter, registers, judge=judge)
        except analysis.Unresolved as error:
            # Go on to the other rows, which a loop that can't be measured for bandwidth may still fail
            log(f"  bandwidth and peaking not given: {error}")
            widths[judge] = {"rows": []}
        for row in widths[judge]["rows"]:
            log(f"    {row['f_ref'] / 1e6:.0f} MHz, kp {row['kp']}, ki {row['ki']}: weight {row['weight']:.1f}/64 "
                f"({start_text(row)}), tracked gain {row['tracked_gain']:.3f} of its target, noise "
                f"{reference_jitter[row['f_ref']].total * 1e12:.2f} ps at the TDC input, tone {row['tone_ps']:.2f} ps "
                f"(error up to {row['error_db']:.2f} dB): {width_text(row)}, {row['peaking_db']:.2f} dB "
                f"(linear at full weight {row['linear_bw_mhz']:.2f} MHz, {row['linear_peaking_db']:.2f} dB)")

    # relock from restored codes
    drift = corner.wake_drift
    where = "no wake drift" if drift is None else \
        f"the wake drift ({drift[1][0] * 100:+.3f}% at {drift[0][0] * 1e9:.0f} ns, {drift[1][-1] * 100:+.4f}% at " \
        f"{drift[0][-1] * 1e9:.0f} ns)"
    log(f"  relock, WAKE4_LEN {registers.wake4_len}, WAKE2_LEN {registers.wake2_len}, {analysis.RELOCK_DRAWS} noise "
        f"draws a case, {where}")
    for f_ref in analysis.ENDS:
        level = analysis.loop_noise(corner, f_ref, typical[f_ref])
        log(f"    {f_ref / 1e6:.0f} MHz noise: reference {level.reference * 1e12:.2f}, on fb {level.feedback * 1e12:.2f}, "
            f"TDC path {level.path * 1e12:.2f} ps rms per edge")
    relock = analysis.relock([corner], registers, gains, drift=drift, draws=analysis.RELOCK_DRAWS)
    for row in relock["rows"]:
        log(f"    {row['f_ref'] / 1e6:.0f} MHz, restart {row['restart_ps']:+.0f} ps, "
            f"frequency {row['frequency_error'] * 100:+.1f}%: {row['relock_us']:.3f} us, fb against ref "
            f"{row['error_ps']:.1f} ps after 1 us (the TDC's reading {row['reading_ps']:.1f} ps)")

    # acquisition margin
    log("  acquisition with the default gains scaled")
    sweep = analysis.acquisition_sweep(corner, registers)
    for factor, (worst, failed) in sweep.items():
        log(f"    x{factor}: {worst:.2f} us, {failed} runs not acquired")

    figures = {"nominal": set_figures(estimates, inputs, widths, relock["relock_us"], relock["relock_error_ps"])}
    figures["nominal"]["code_step_lsb"] = 1.0
    resolved = all(result["rows"] for result in widths.values())
    log(f"  nominal weights: {time.process_time() - started:.0f} CPU-s")

    # every seed's DAC weights
    if corner.seed_weights:
        seeded_at = time.process_time()
        log(f"model at {corner.name} on the DAC weights of seeds {', '.join(map(str, corner.seed_weights))}")
        seeded, seeds_resolved = seed_figures_split(corner, registers, dither, typical, cases, resolved, args.jobs)
        figures.update(seeded)
        resolved = resolved and seeds_resolved
        log(f"  the seeds took {time.process_time() - seeded_at:.0f} CPU-s in this process"
            + (f" and {children_seconds():.0f} CPU-s in the processes that shared them" if args.jobs > 1 else ""))

    report(figures, resolved, cold, sweep)
    log(f"  {time.process_time() - started:.0f} CPU-s")
    return 0


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
