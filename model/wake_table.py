"""Worst relock time over the wake gear lengths"""

import sys

from . import analysis
from .params import Registers, load

WAKE4 = (48, 64, 80, 96, 112, 128)
WAKE2 = (0, 32, 64, 96, 128)


def main(paths):
    if not paths:
        raise SystemExit("usage: python3 -m model.wake_table PARAMETERS.json ...")
    corners = [load(path) for path in paths]
    registers = Registers()

    # take the lowest and highest fitted gains of each corner and reference end
    extremes = {"lowest": 0, "highest": -1}
    fits = {}
    for corner in corners:
        print(f"normalising at {corner.name}", file=sys.stderr, flush=True)
        for f_ref, result in analysis.normalise(corner, registers, references=analysis.ENDS).items():
            fits[(corner.name, f_ref)] = result
    worst = {}
    for label, pick in extremes.items():
        gains = {}
        for key, result in fits.items():
            chosen = result["kp"].argsort()[pick]
            gains[key] = (int(result["kp"][chosen]), int(result["ki"][chosen]))
        print(f"relock table with the {label} fitted gains", file=sys.stderr, flush=True)
        table, _ = analysis.choose_wake_lengths(corners, registers, gains, WAKE4, WAKE2)
        for pair, value in table.items():
            worst[pair] = max(worst.get(pair, 0.0), value)

    print("WAKE4_LEN " + " ".join(f"{w2:>7d}" for w2 in WAKE2) + "   (WAKE2_LEN, worst relock in us)")
    for w4 in WAKE4:
        print(f"{w4:9d} " + " ".join(f"{worst[(w4, w2)]:7.3f}" for w2 in WAKE2))
    best = min(worst, key=lambda pair: (worst[pair], pair[0] + pair[1]))
    print(f"least worst: WAKE4_LEN {best[0]}, WAKE2_LEN {best[1]}, {worst[best]:.3f} us")


if __name__ == "__main__":
    main(sys.argv[1:])
