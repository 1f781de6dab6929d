#!/usr/bin/env python3
"""TDC zero-crossing offset"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import measure_tdc, spice  # noqa: E402
from nenuphar.tdc import BISECTIONS, PS, Bench, progress  # noqa: E402

# The walk's 2.5 ps grid is the tdc bench's 20 ps sweep grid halved three times, so three
# bisections fewer end on the bracket of that sweep and its six bisections (0.3125 ps). An
# offset within 2.5 ps of zero then takes five runs, and one beyond the row's 8 ps takes eight
# or more.
HALVINGS = 3
WALK_STEP = 2.5 * PS
WALK_REACH = 100 * PS


def main():
    corner = spice.corner()
    started = time.time()
    bench = Bench(corner)
    progress(f"tdc offset bench at {corner['corner']}: {bench.devices} transistors with the bench's drivers and loads")

    # one code point a run
    runs = []

    def code_at(skew):
        name = f"tdc_offset_{len(runs)}"
        (_, pins, count), = bench.codes(name, [skew])
        runs.append(name)
        return pins, count

    try:
        points = measure_tdc.search_boundary(code_at, WALK_STEP, WALK_REACH, BISECTIONS - HALVINGS)
        offset, offset_signed = measure_tdc.offset([(pins, count) for _, pins, count in points])
        early, late = measure_tdc.bracket([(pins, count) for _, pins, count in points])
    except ValueError as error:
        progress(f"tdc offset bench failed: {error}")
        sys.exit(1)
    at_zero = [count for skew, _, count in points if skew == 0][0]

    progress(f"{len(points)} code points; 7 to 8 boundary between {early / PS:.2f} and {late / PS:.2f} ps at the pins")
    progress(f"took {spice.cpu_minutes():.2f} CPU-min, {(time.time() - started) / 60:.1f} min wall")

    print(f"offset_ps = {offset / PS:.3f}")
    print(f"offset_signed_ps = {offset_signed / PS:.3f}")
    print(f"code_at_zero = {at_zero}")
    print(f"code_points = {len(points)}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
