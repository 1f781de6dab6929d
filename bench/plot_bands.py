#!/usr/bin/env python3
"""DCO band plot"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_bands(path):
    """Band numbers and both fine ends in GHz of the swept bands in a dco_bands.csv."""
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        band = [int(row["band"]) for row in rows]
        low = [float(row["f_low_hz"]) / 1e9 for row in rows]
        high = [float(row["f_high_hz"]) / 1e9 for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: unreadable band table ({error})") from None
    if len(rows) < 2 or band != sorted(set(band)) or not all(0 <= number < 64 for number in band):
        raise SystemExit(f"{path}: needs two or more distinct bands from 0 to 63 in rising order")
    if not all(0 < bottom < top for bottom, top in zip(low, high)):
        raise SystemExit(f"{path}: every band's fine 1023 end must lie above its fine 0 end")
    return band, low, high


def main(folder, output):
    path = Path(folder) / "dco_bands.csv"
    if not path.is_file():
        raise SystemExit(f"no band table at {path}: run the dco bench first")
    band, low, high = read_bands(path)

    # draw each band's fine range
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.vlines(band, low, high, color="tab:blue", linewidth=3)
    axis.axhspan(4.8, 6.4, color="tab:green", alpha=0.15)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_xlim(-1, 64)
    axis.set_title(f"{Path(folder).name}: band ranges from fine 0 to 1023 of the swept bands (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_bands.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
