"""In-lock gain with the tracking settled, against the TDC's offset, DNL and limit cycle"""

import argparse
import json
import sys
import time
from dataclasses import replace
from pathlib import Path


from . import analysis
from .params import Registers, corner, from_dict

F_REF = 300e6
SIGMAS = (2e-12, 3e-12, 4.5e-12)
# the tdc_offset row's limit
OFFSET = 8e-12
# the narrowest centre bin measured over the TDC's mismatch seeds at ss_hot, in steps
NARROWER = 0.186


def log(text):
    print(text, file=sys.stderr, flush=True)


def threshold_sets(measured=()):
    """(label, corner) for each threshold set: the stored corners, an offset, a narrow centre bin and measured taps."""
    sets = [(f"{name}, stored", corner(name)) for name in ("tt", "ss_hot", "ff_cold")]
    base = corner("ss_hot")
    shifted = base.thresholds - base.offset + OFFSET
    sets.append((f"ss_hot, offset {OFFSET * 1e12:+.0f} ps", replace(base, thresholds=shifted)))
    narrow = base.thresholds.copy()
    narrow[8] -= NARROWER * base.step
    sets.append((f"ss_hot, +1 bin {NARROWER} step narrower", replace(base, thresholds=narrow)))
    for path in measured:
        data = json.loads(Path(path).read_text())
        found = from_dict(data)
        if "tdc_thresholds_ps" not in data["figures"]:
            raise KeyError(f"{path} holds no measured TDC thresholds")
        sets.append((f"{found.name}, taps of {Path(path).name}", found))
    return sets


def tone_sizes(name, f_ref, sigma):
    """Bandwidth and peaking of one corner's ideal gains at each tone share, with the tracking and without."""
    found = corner(name)
    registers = Registers()
    kp, ki = (round(value) for value in analysis.ideal_gains(found, f_ref, registers.for_reference(f_ref)))
    print("corner,f_ref_mhz,sigma_ps,tracking,tone_ps,weight,tracking_reading,bw_mhz,peaking_db,error_db")
    for enable in (1, 0):
        fields = replace(registers, track_enable=enable)
        for share in analysis.TONE_SHARES:
            result = analysis.tracked_runs(found, [(f_ref, kp, ki)], {f_ref: sigma}, [share], registers=fields)[0]
            width, peaking = analysis.response_figures(result["frequency"], result["response_db"])
            judged = result["response_db"] > analysis.RESOLVED_FROM_DB
            print(f"{name},{f_ref / 1e6:.0f},{sigma * 1e12:.1f},{'on' if enable else 'off'},{result['tone'] * 1e12:.2f},"
                  f"{result['weight']:.1f},{result['tracked_gain']:.3f},{width / 1e6:.2f},{peaking:.2f},"
                  f"{result['error_db'][judged].max():.3f}", flush=True)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.tracking_check")
    parser.add_argument("measured", nargs="*", help="parameter files with measured tdc_thresholds_ps")
    parser.add_argument("--runs", type=int, default=32, help="runs a case")
    parser.add_argument("--measure", type=int, default=40000, help="cycles read with the tracking settled")
    parser.add_argument("--tones", nargs=3, metavar=("CORNER", "F_REF_MHZ", "SIGMA_PS"),
                        help="instead, the bandwidth at each tone share of one case, with the tracking and without")
    args = parser.parse_args()
    started = time.process_time()
    if args.tones:
        name, f_ref, sigma = args.tones
        tone_sizes(name, float(f_ref) * 1e6, float(sigma) * 1e-12)
        log(f"  {time.process_time() - started:.0f} CPU-s")
        return 0
    registers = Registers()
    scenarios, labels = [], []
    for label, found in threshold_sets(args.measured):
        kp, ki = (round(value) for value in analysis.ideal_gains(found, F_REF, registers.for_reference(F_REF)))
        for sigma in SIGMAS:
            scenarios.append((found, F_REF, kp, ki, sigma))
            labels.append((label, sigma, found.step))
    log(f"gain check at {F_REF / 1e6:.0f} MHz: {len(scenarios)} cases, {args.runs} runs each, "
        f"{args.measure} cycles at TRACK.shift {registers.track_shift} after the tracking settles")
    results = analysis.gain_check(scenarios, runs=args.runs, measure=args.measure, registers=registers)
    print("thresholds,step_ps,sigma_ps,weight,probe_gain,probe_error,tracking_reading")
    for (label, sigma, step), result in zip(labels, results):
        print(f"{label},{step * 1e12:.2f},{sigma * 1e12:.1f},{result['weight']:.1f},{result['ratio']:.3f},"
              f"{result['ratio_error']:.3f},{result['reading']:.3f}")
    log(f"  {time.process_time() - started:.0f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
