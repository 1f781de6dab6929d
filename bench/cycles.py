#!/usr/bin/env python3
"""Ten reference cycles on transistors after an aligned restart"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import closed_loop as pll  # noqa: E402
from nenuphar import phase, spice  # noqa: E402

DIVISION = 16
REFERENCES = (300e6, 400e6)
CYCLES = 10
SIGN_CYCLES = 3
SIGN_ERROR = 30e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


def count_errors(result):
    """Feedback periods whose count of oscillator edges is not the division ratio.

    The first period runs from the wake edge of en, so the restart itself is counted.
    """
    fb, ck = result["fb_edges"], result["ck_edges"]
    if fb.size < 2:
        raise phase.BadWaveform(f"only {fb.size} feedback edges after wake")
    counts = [int(np.sum((ck > start) & (ck <= stop))) for start, stop in zip(fb[:-1], fb[1:])]
    return sum(1 for count in counts if count != DIVISION), counts


def fine_moves(result):
    """Fine code after the wake edge's preset, at the last feedback edge, minus the preset."""
    codes = [row["fine"] for row in result["trace"] if row.get("fine") is not None]
    if len(codes) < 3:
        raise spice.SimulationFailed("the logic traced fewer than three cycles after wake")
    return codes[-1] - codes[0]


def one_reference(values, folder, f_ref):
    """Count, restart delay and correction sign at one reference frequency."""
    tag = f"{f_ref / 1e6:.0f}"
    log(f"reference {tag} MHz: finding the code for {DIVISION * f_ref / 1e9:.2f} GHz")
    band, fine, f_dco, kdco = pll.dco.find_code(values, DIVISION * f_ref, folder / "code")
    point = pll.dco.measure_sequence(values, folder / "code", "locked_code", [(band, fine, 1 / f_dco, 2e-9)], 0.45)[0]
    log(f"  band {band}, fine {fine}: {f_dco / 1e9:.4f} GHz, vring {point['vring']:.3f} V")

    def setup(cycles, shift):
        return pll.Setup(mode="transistors", f_ref=f_ref, band=band, fine=fine, vring=point["vring"],
                         cycles=cycles, ref_shift=shift)

    # restart and count
    log(f"  {CYCLES} cycles after an aligned restart")
    aligned = setup(CYCLES, 0.0)
    result = pll.run(aligned, values, folder / "aligned")
    restart = result["fb_edges"][0] - pll.reference_edges(aligned)[pll.WAKE_EDGE + 1]
    errors, counts = count_errors(result)
    if result["fb_edges"].size != CYCLES:
        errors += abs(result["fb_edges"].size - CYCLES)
    log(f"  restart delay {restart * 1e12:.1f} ps, counts {counts}")

    # correction sign, feedback late then early
    moves = {}
    for sign, name in ((1, "late"), (-1, "early")):
        chosen = setup(SIGN_CYCLES, restart - sign * SIGN_ERROR)
        shifted = pll.run(chosen, values, folder / name)
        first = phase.edge_errors(shifted["ref_edges"], shifted["fb_edges"], 1 / f_ref)[0]
        moves[name] = fine_moves(shifted)
        log(f"  fb {name}: first error {first * 1e12:.1f} ps, fine code moved {moves[name]:+d}")
    sign_ok = moves["late"] > 0 and moves["early"] < 0
    return errors, sign_ok, restart


def main():
    values = spice.corner()
    folder = Path(values["dir"])
    log(f"cycles bench at {values['corner']}, every block as transistors")

    # both reference ends, one ngspice each
    with ThreadPoolExecutor(max_workers=len(REFERENCES)) as pool:
        futures = {f_ref: pool.submit(one_reference, values, folder / f"{f_ref / 1e6:.0f}", f_ref)
                   for f_ref in REFERENCES}
        results = {f_ref: future.result() for f_ref, future in futures.items()}

    errors, signs = 0, True
    for f_ref, (count, sign_ok, restart) in results.items():
        tag = f"{f_ref / 1e6:.0f}"
        errors += count
        signs = signs and sign_ok
        print(f"restart_delay_{tag}_ps = {restart * 1e12:.2f}")
        print(f"count_errors_{tag} = {count}")
    print(f"count_errors = {errors}")
    print(f"sign_ok = {int(signs)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, phase.BadWaveform, ValueError, OSError, RuntimeError) as error:
        log(f"cycles bench failed: {error}")
        sys.exit(1)
