#!/usr/bin/env python3
"""DCO band and fine-code sweep"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import measure_dco, spice  # noqa: E402
from nenuphar.dco import BANDS, FINE_TOP, calibrate, log, sweep  # noqa: E402


def main():
    values = spice.corner()
    folder = Path(values["dir"]) / "dco"
    log(f"dco bench at {values['corner']}")

    log("calibrating bands 0, 32 and 63 at both fine ends")
    table = calibrate(values, folder)
    for (band, fine), r in sorted(table.items()):
        log(f"  band {band:2d} fine {fine:4d}: {r['f'] / 1e9:.3f} GHz, vring {r['vring']:.3f} V")

    log("sweeping 64 bands at both fine ends, one transient a fine end")
    results = sweep(values, folder, table)
    low = [r["f"] for r in results[0]]
    high = [r["f"] for r in results[FINE_TOP]]
    bands = list(zip(low, high))

    overlap = measure_dco.band_overlap(bands)
    gains = measure_dco.gains(bands)
    steps = list(measure_dco.band_steps(low)) + list(measure_dco.band_steps(high))
    if min(steps) <= 0:
        worst = min(range(len(steps)), key=lambda k: steps[k]) % (BANDS - 1)
        raise SystemExit(f"band {worst + 1} is not slower than band {worst}")

    with open(Path(values["dir"]) / "dco_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_low_hz", "f_high_hz", "kdco_hz_per_lsb", "vring_low_v", "vring_high_v"])
        for band in range(BANDS):
            writer.writerow([band, f"{low[band]:.6e}", f"{high[band]:.6e}",
                             f"{(high[band] - low[band]) / FINE_TOP:.6e}",
                             f"{results[0][band]['vring']:.4f}", f"{results[FINE_TOP][band]['vring']:.4f}"])
    vrings = [r["vring"] for fine in results for r in results[fine]]
    log(f"  vring {min(vrings):.3f} to {max(vrings):.3f} V")

    print(f"f_min_ghz = {low[-1] / 1e9:.4f}")
    print(f"f_max_ghz = {high[0] / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"kdco_min_mhz = {min(gains) / 1e6:.4f}")
    print(f"kdco_max_mhz = {max(gains) / 1e6:.4f}")
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError, OSError) as error:
        log(f"dco bench failed: {error}")
        sys.exit(1)
