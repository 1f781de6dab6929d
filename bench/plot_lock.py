#!/usr/bin/env python3
"""Lock transient plot"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(folder, output):
    path = Path(folder) / "loop_cycles.csv"
    if not path.is_file():
        raise SystemExit(f"no loop record at {path}: run the loop bench first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} is empty")
    time = [float(row["time_s"]) * 1e9 for row in rows]
    error = [float(row["error_s"]) * 1e12 for row in rows]
    fine = [int(row["fine"]) for row in rows]
    locked = [int(row["locked"]) for row in rows]

    # read the model's run on the same wake
    compared = Path(folder) / "model_against_loop.csv"
    if not compared.is_file():
        raise SystemExit(f"no model comparison at {compared}: the loop bench gave no model_error_pct")
    with open(compared) as handle:
        model_rows = list(csv.DictReader(handle))
    if len(model_rows) != len(rows):
        raise SystemExit(f"{compared} has {len(model_rows)} cycles against the loop's {len(rows)}")
    model = [float(row["model_error_s"]) * 1e12 for row in model_rows]

    # draw phase error and fine code
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    top.step(time, error, where="post", color="tab:blue", label="transistor loop (schematic)")
    top.step(time, model, where="post", color="tab:red", linestyle="--", label="z-domain model")
    top.legend(fontsize=7, loc="upper right")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("fb - ref at TDC (ps)")
    first_lock = next((t for t, flag in zip(time, locked) if flag), None)
    if first_lock is not None:
        for axis in (top, bottom):
            axis.axvline(first_lock, color="tab:green", linestyle="--", linewidth=0.8)
        top.text(first_lock, max(error), " lock", color="tab:green", va="top")
    bottom.step(time, fine, where="post", color="tab:orange")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    top.set_title(Path(folder).name + ": whole loop on transistors, 400 MHz reference (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
