#!/usr/bin/env python3
"""DCO band and fine-code sweep"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import measure_dco, spice  # noqa: E402
from nenuphar.dco import (BANDS, FINE_TOP, calibrate, calibrated_periods, log, reaching_bands, sweep,  # noqa: E402
                          sweep_bands)


# widenings of the sweep, and the bands each adds beyond a reaching band
EXTENSIONS = 3
WIDEN = 4


def spans(bands):
    """Runs of adjacent bands as text, such as 0, 13 to 44, 63."""
    groups = measure_dco.adjacent_runs(bands)
    return [f"{group[0]}" if len(group) == 1 else f"{group[0]} to {group[-1]}" for group in groups]


def main():
    values = spice.corner()
    folder = Path(values["dir"]) / "dco"
    log(f"dco bench at {values['corner']}")

    log("calibrating bands 0, 32 and 63 at both fine ends")
    table = calibrate(values, folder)
    for (band, fine), r in sorted(table.items()):
        log(f"  band {band:2d} fine {fine:4d}: {r['f'] / 1e9:.3f} GHz, vring {r['vring']:.3f} V")

    # bands that may reach the window, one more each side, and the end bands
    curves = calibrated_periods(table)
    reaching = reaching_bands(curves[0][0], curves[FINE_TOP][0])
    swept = sweep_bands(reaching)
    log(f"  bands {reaching[0]} to {reaching[-1]} may reach 4.8 to 6.4 GHz by the calibration")
    log(f"sweeping {len(swept)} bands ({', '.join(spans(swept))}) at both fine ends, one transient a fine end")
    results = sweep(values, folder, table, swept)
    low = {r["band"]: r["f"] for r in results[0]}
    high = {r["band"]: r["f"] for r in results[FINE_TOP]}
    vring = {fine: {r["band"]: r["vring"] for r in results[fine]} for fine in (0, FINE_TOP)}
    if sorted(low) != swept:
        raise ValueError(f"the sweep measured bands {sorted(low)}, not {swept}")

    # Widen the sweep where a measured band reaches the window at its edge. The calibration's
    # period curves run through bands 0, 32 and 63 only, so a bank whose band weights are not
    # smooth can reach the window beyond the bands that they predict.
    for extension in range(1, EXTENSIONS + 1):
        reached = [band for band in swept if measure_dco.reaches((low[band], high[band]))]
        if not reached:
            break
        wanted = range(max(min(reached) - WIDEN, 0), min(max(reached) + WIDEN, BANDS - 1) + 1)
        more = [band for band in wanted if band not in low]
        edges = [band for band in reached if band - 1 not in low or band + 1 not in low]
        if not more or not edges:
            break
        log(f"  bands {', '.join(map(str, edges))} reach the window at the sweep's edge: sweeping "
            f"{', '.join(spans(more))} too")
        found = sweep(values, folder / f"extension{extension}", table, more)
        low.update({r["band"]: r["f"] for r in found[0]})
        high.update({r["band"]: r["f"] for r in found[FINE_TOP]})
        for fine in (0, FINE_TOP):
            vring[fine].update({r["band"]: r["vring"] for r in found[fine]})
        swept = sorted(low)

    # figures over the run of adjacent bands
    run = measure_dco.swept_run({band: (low[band], high[band]) for band in swept}, BANDS)
    log(f"  bands {run[0]} to {run[-1]} form the run of adjacent bands")
    bands = [(low[band], high[band]) for band in run]
    overlap = measure_dco.band_overlap(bands)
    gains = measure_dco.gains(bands)

    # band order over the run, then the end bands against the run's ends
    steps = []
    for ends in (low, high):
        found = measure_dco.band_steps([ends[band] for band in run])
        for faster, slower, step in zip(run, run[1:], found):
            if step <= 0:
                raise SystemExit(f"band {slower} is not slower than band {faster}")
        steps += list(found)
    pairs = ([(0, run[0])] if run[0] > 0 else []) + ([(run[-1], BANDS - 1)] if run[-1] < BANDS - 1 else [])
    for faster, slower in pairs:
        for ends in (low, high):
            if measure_dco.band_steps([ends[faster], ends[slower]])[0] <= 0:
                raise SystemExit(f"band {slower} is not slower than band {faster}")

    with open(Path(values["dir"]) / "dco_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_low_hz", "f_high_hz", "kdco_hz_per_lsb", "vring_low_v", "vring_high_v"])
        for band in swept:
            writer.writerow([band, f"{low[band]:.6e}", f"{high[band]:.6e}",
                             f"{(high[band] - low[band]) / FINE_TOP:.6e}",
                             f"{vring[0][band]:.4f}", f"{vring[FINE_TOP][band]:.4f}"])
    vrings = [level for levels in vring.values() for level in levels.values()]
    log(f"  vring {min(vrings):.3f} to {max(vrings):.3f} V")

    print(f"f_min_ghz = {low[BANDS - 1] / 1e9:.4f}")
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
