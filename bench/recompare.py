#!/usr/bin/env python3
"""Model comparison on a finished loop run"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import agreement, closed_loop, phase, spice  # noqa: E402


def log(text):
    print(text, file=sys.stderr, flush=True)


def deck_values(run):
    """Corner values of the run folder's own header and netlist."""
    header = run / "header.spice"
    found = re.search(r"^\.param vdd=([0-9.eE+-]+)", header.read_text(), re.MULTILINE)
    if not found:
        raise ValueError(f"{header} sets no vdd")
    loop = json.loads((run / "loop_parameters.json").read_text())
    return {"corner": loop["corner"], "vdd": float(found.group(1)), "header": str(header),
            "netlist": str(run / "cells.spice")}, loop


def started_vring(run):
    """vring that the settling deck started from."""
    found = re.search(r"^\.ic v\(xpll\.vring\)=([0-9.]+)", (run / "settle" / "loop.sp").read_text(), re.MULTILINE)
    if not found:
        raise ValueError("the settling deck sets no vring")
    return float(found.group(1))


def preset_window(run, vdd, start_edge):
    """End of the preset run's frequency window in seconds after en rose."""
    time, waves = closed_loop.read_waves(run / "preset" / "loop.dat", ["en"])
    rises = phase.crossings(time, waves["en"], vdd / 2)
    if rises.size != 1:
        raise ValueError(f"en rose {rises.size} times in the preset run")
    return {"start_edge": start_edge, "stop_s": float(time[-1] - rises[0])}


def main():
    parser = argparse.ArgumentParser(description="model_error_pct of a finished loop run, with the ring's wake drift")
    parser.add_argument("run", type=Path, help="the loop bench's run folder")
    parser.add_argument("--out", type=Path, required=True, help="folder for the drift run and the results")
    parser.add_argument("--start-edge", type=int, default=12, help="first ck edge of the preset window")
    args = parser.parse_args()

    run = args.run.resolve()
    out = args.out.resolve()
    values, loop = deck_values(run)
    values["dir"] = str(spice.prepare(out))
    loop.setdefault("vring", started_vring(run))
    loop.setdefault("preset_window", preset_window(run, values["vdd"], args.start_edge))
    data = json.loads((run / f"model_{values['corner']}.json").read_text())
    with open(run / "loop_cycles.csv") as handle:
        errors = np.array([float(row["error_s"]) for row in csv.DictReader(handle)])
    log(f"loop run {run}: {errors.size} cycles, vring {loop['vring']:.4f} V, preset window to "
        f"{loop['preset_window']['stop_s'] * 1e9:.3f} ns after en")
    error_pct = agreement.compare(values, data, loop, errors, out)
    log(f"model_error_pct compares the model with the {loop['mode']} settling run at {values['corner']}")
    print(f"model_error_pct = {error_pct:.3f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, phase.BadWaveform, ValueError, OSError, RuntimeError, KeyError) as error:
        log(f"{Path(__file__).name} failed: {error}")
        sys.exit(1)
