#!/usr/bin/env python3
"""TDC path jitter for the stored corner files"""

import argparse
import importlib.util
import json
import math
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
ring_noise = bench.ring_noise

# Flicker is under 0.5% of the ring's noise at this offset in every stored table, so the
# ring row there is its white part.
WHITE_OFFSET = 1e8


def white_transition(table):
    """The ring's per-transition white jitter (s), the larger of the two ends, from a stored noise table."""
    offsets = np.asarray(table["offset_hz"], dtype=float)
    at = int(np.argmin(np.abs(offsets - WHITE_OFFSET)))
    worst = 0.0
    for carrier, row in zip(table["carrier_hz"], table["ring"]):
        s_phi = 2 * 10 ** (float(row[at]) / 10)
        white_at_1mhz = s_phi * (offsets[at] / 1e6) ** 2
        worst = max(worst, ring_noise.transition_jitter(white_at_1mhz, 1e6, float(carrier)))
    return worst


def sample_jitter(table, netlist):
    """rms jitter (s) of one TDC sample's path, by the model bench's rule, and its stage count."""
    ring_fins = max(ring_noise._fins(words) for words in ring_noise.subcircuit_devices(netlist, "dco_ring")
                    if words[1] == ring_noise.KICK_NODE)
    sample = [*ring_noise.stage_fins(netlist, "tdc", bench.TDC_REFERENCE_NETS),
              *ring_noise.stage_fins(netlist, "tdc", bench.TDC_FEEDBACK_NETS)]
    return ring_noise.path_jitter(white_transition(table), ring_fins, sample), len(sample)


def main():
    parser = argparse.ArgumentParser(description="add the TDC sample path's jitter to stored corner files")
    parser.add_argument("files", nargs="+", help="corner parameter files (JSON), changed in place")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "netlist.sp"
        netlist.write_text("\n".join((ROOT / "analog" / f"{cell}.sp").read_text() for cell in ("dco_ring", "tdc")))
        for name in args.files:
            path = Path(name)
            data = json.loads(path.read_text())
            figures = data["figures"]
            value, stages = sample_jitter(figures["dco_noise"]["value"], netlist)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{path}: no TDC path jitter from its noise table")
            entry = figures["path_jitter_s"]
            entry["value"]["tdc"] = value
            note = (f"; tdc added by tests/cases/add_tdc_path.py: the ring's white noise at 100 MHz of this "
                    f"file's table, TDC sample {stages} stages of analog/tdc.sp by the same rule")
            entry["run"] = entry["run"].split("; tdc added")[0] + note
            path.write_text(json.dumps(data, indent=2) + "\n")
            print(f"{path}: TDC path {value * 1e12:.3f} ps over {stages} stages")


if __name__ == "__main__":
    main()
