#!/usr/bin/env python3
"""Ten reference cycles on transistors after an aligned restart"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import closed_loop, codes, phase, restart, spice  # noqa: E402

REFERENCES = (300e6, 400e6)
CYCLES = 10
# Stated reference moves for the sign check: from edge 2 the reference comes 100 ps early,
# so fb is late, and from edge 6 it comes 100 ps late, so fb is early. The restart is
# measured at edge 1 against the unshifted reference. Each step is larger than the
# 80 ps restart window, so the two checks start on opposite sides whatever the residual.
LATE_EDGE, EARLY_EDGE = 2, 6
SIGN_STEP = 100e-12
STEPS = ((LATE_EDGE, -SIGN_STEP), (EARLY_EDGE, SIGN_STEP))


def log(text):
    print(text, file=sys.stderr, flush=True)


def one_reference(values, folder, f_ref, ends):
    """Restart error, count and correction sign at one reference frequency."""
    tag = f"{f_ref / 1e6:.0f} MHz"
    target = closed_loop.DIVISION * f_ref
    log(f"{tag}: finding the code for {target / 1e9:.2f} GHz")
    code = codes.code_from_ends(values, target, folder / "code", ends,
                                log_to=lambda text: log(f"{tag}: {text.strip()}"))
    period = 1 / f_ref

    setup = closed_loop.Setup(mode="transistors", f_ref=f_ref, band=code.band, fine=code.fine,
                              vring=code.vring, cycles=CYCLES, phase_step=STEPS)

    # restart, count and sign in one run
    log(f"{tag}: {CYCLES} cycles after an aligned restart, reference moved "
        f"{-SIGN_STEP * 1e12:+.0f} ps from edge {LATE_EDGE} and {SIGN_STEP * 1e12:+.0f} ps from edge {EARLY_EDGE}")
    result = closed_loop.run(setup, values, folder / "aligned")
    error = restart.restart_error(result["ref_edges"], result["fb_edges"], result["wake"], period)
    errors, counts = restart.count_errors(result["ck_edges"], result["fb_edges"], result["enable"], CYCLES)
    log(f"{tag}: en rose {(result['enable'] - result['wake']) * 1e12:.1f} ps after the wake edge, "
        f"first fb edge {error * 1e12:+.1f} ps from its reference edge, counts {counts}")

    # fine code moves after each step
    phase_errors = restart.cycle_errors(result["ref_edges"], result["fb_edges"], period, result["wake"])
    fine_codes = [row.get("fine") for row in result["trace"]]
    moves = {name: restart.step_move(fine_codes, edge) for name, edge in (("late", LATE_EDGE), ("early", EARLY_EDGE))}
    for name, edge in (("late", LATE_EDGE), ("early", EARLY_EDGE)):
        log(f"{tag}: fb {name} by {phase_errors[edge - 1] * 1e12:+.1f} ps at edge {edge}, "
            f"fine code moved {moves[name]:+d} at the update that uses it")
    log(f"{tag}: phase errors {' '.join(f'{value * 1e12:.0f}' for value in phase_errors)} ps, "
        f"fine codes {fine_codes}")
    return error, errors, restart.sign_ok(moves["late"], moves["early"])


def main():
    values = spice.corner()
    folder = Path(values["dir"])
    log(f"cycles bench at {values['corner']}, every block as transistors")

    # band ends once for both references
    log("band 0 and the last band at mid fine code, for both references")
    ends = codes.band_ends(values, folder / "code")

    # both reference ends, one ngspice each
    with ThreadPoolExecutor(max_workers=len(REFERENCES)) as pool:
        futures = {f_ref: pool.submit(one_reference, values, folder / f"{f_ref / 1e6:.0f}", f_ref, ends)
                   for f_ref in REFERENCES}
        results = {f_ref: future.result() for f_ref, future in futures.items()}

    for f_ref, (error, count, _) in results.items():
        tag = f"{f_ref / 1e6:.0f}"
        print(f"restart_error_{tag}_ps = {error * 1e12:.2f}")
        print(f"count_errors_{tag} = {count}")
    worst = restart.worst([error for error, _, _ in results.values()])
    print(f"restart_error_ps = {abs(worst) * 1e12:.2f}")
    print(f"count_errors = {sum(count for _, count, _ in results.values())}")
    print(f"sign_ok = {int(all(sign for _, _, sign in results.values()))}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, phase.BadWaveform, ValueError, OSError, RuntimeError) as error:
        log(f"cycles bench failed: {error}")
        sys.exit(1)
