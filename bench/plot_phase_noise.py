#!/usr/bin/env python3
"""Phase noise by source"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = ("ring", "dac", "tdc", "tdc_path", "gain_dither", "dco_quantisation", "divider", "buffer")
LABELS = {"ring": "ring stages", "dac": "DAC bias", "tdc": "TDC quantisation", "tdc_path": "TDC path",
          "gain_dither": "gain tracking dither", "dco_quantisation": "fine code", "divider": "divider",
          "buffer": "output path"}


def read(path):
    """Title line and columns of the model's phase noise table."""
    with open(path) as handle:
        title = handle.readline().lstrip("# ").strip()
        rows = list(csv.DictReader(handle))
    needed = ["offset_hz", "total_dbc", *(f"{name}_dbc" for name in SOURCES)]
    if len(rows) < 2 or any(name not in rows[0] for name in needed):
        raise SystemExit(f"{path} is not a phase noise table of the model bench")
    columns = {name: [float(row[name]) for row in rows] for name in rows[0]}
    return title, columns


def main(folder, output):
    path = Path(folder) / "phase_noise.csv"
    if not path.is_file():
        raise SystemExit(f"no phase noise table at {path}: run the model bench first")
    title, columns = read(path)
    offset = [value / 1e6 for value in columns["offset_hz"]]

    # draw each source at the output and the total
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.semilogx(offset, columns["total_dbc"], color="black", linewidth=4, alpha=0.35, label="total")
    for name in SOURCES:
        axis.semilogx(offset, columns[f"{name}_dbc"], linewidth=1.2, label=LABELS[name])
    axis.semilogx(offset, columns["ring_open_loop_dbc"], color="grey", linestyle="--", linewidth=1,
                  label="ring stages, free-running")
    axis.set_ylim(max(min(columns["total_dbc"]) - 60, -200), max(columns["total_dbc"] + columns["ring_open_loop_dbc"]) + 10)
    axis.set_xlim(offset[0], offset[-1])
    axis.set_xlabel("offset (MHz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"phase noise at the output by source: {title}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phase_noise.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
