#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import figures  # noqa: E402
from nenuphar.figures import Limit, RunError, number  # noqa: E402

CONFIG = "signoff/nenuphar.toml"
# each run keeps its commit and command here, written when it ran
RECORD = "crossing_run.json"
CORNERS = ("tt", "ss_hot", "ff_cold")
# name: corner, settings on top of it, and what the crossing is
# Every crossing sets temp and vdd, because a row's own settings (dco_bottom_fast_hot's 125 C at
# 0.7 and 0.735 V) are added to any that the command leaves out.
CROSSINGS = {
    "slow_cold": ("ss_hot", {"temp": -40.0, "vdd": 0.665}, "slow process at -40 C"),
    "fast_hot": ("ff_cold", {"temp": 125.0, "vdd": 0.665}, "fast process at 125 C and 0.665 V"),
    "fast_hot_high": ("ff_cold", {"temp": 125.0, "vdd": 0.735}, "fast process at 125 C and 0.735 V"),
    "slow_low_passives": ("ss_hot", {"temp": 125.0, "vdd": 0.665, "rscale": 0.85, "cscale": 0.85},
                          "slow process, passives -15%"),
    "fast_high_passives": ("ff_cold", {"temp": -40.0, "vdd": 0.735, "rscale": 1.15, "cscale": 1.15},
                           "fast process, passives +15%"),
}
# each block's shortest bench
BENCHES = {
    "dco": "ring, DAC and clock buffer",
    "tdc": "TDC",
    "tdc_offset": "TDC zero crossing",
    "div16": "divider",
    "dac": "fine DAC",
}
# The divider has no row of the specification. It works when it divides by 16 up to the top of
# the output range, gives its first fb edge on the 16th ck edge, and holds its preset while ck
# is stopped, as its block guide states.
BLOCK_LIMITS = [
    Limit("divider counts", "div16", "div_fmax_ok_ghz", 6.4, None, "GHz"),
    Limit("divider release", "div16", "release_fmax_ghz", 6.4, None, "GHz"),
    Limit("divider first edge", "div16", "first_edge_ck_count", 16.0, 16.0),
    Limit("divider preset held", "div16", "hold_margin_mv", 0.0, None, "mV"),
]


def log(text):
    print(text, file=sys.stderr, flush=True)


def command(bench, crossing, out):
    corner, at, _ = CROSSINGS[crossing]
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for name, value in at.items():
        words += ["--at", f"{name}={value:g}"]
    return words + ["--out", str(out / f"{bench}_{crossing}"), "-j", "1"]


def judge(runs, out, limits):
    """Every printed figure as (bench, crossing, figure, limit, value, status), the worst case
    of each limit over the crossings, and every miss as (what, bench, crossing, detail)."""
    records, cases, misses = [], {}, []
    for bench, crossing in runs:
        corner, at, _ = CROSSINGS[crossing]
        folder = out / f"{bench}_{crossing}"
        try:
            run = figures.find_run([folder], bench, corner, at, CORNERS)
        except figures.NoFigures as error:
            records.append((bench, crossing, "none", None, None, "bench stopped"))
            misses.append(("bench stopped", bench, crossing, error.last_line))
            continue
        figures.check_rows(run, limits)
        judged = [limit for limit in limits if limit.bench == bench and limit.applies(corner)]
        names = list(run.figures) + [limit.figure for limit in judged if limit.figure not in run.figures]
        for name in names:
            value = run.figures.get(name)
            for limit in [limit for limit in judged if limit.figure == name] or [None]:
                verdict = figures.status(limit, value, corner)
                records.append((bench, crossing, name, limit, value, verdict))
                if limit is None:
                    continue
                cases.setdefault(limit, []).append((crossing, value))
                if verdict in ("fails", "not printed"):
                    shown = "not printed" if value is None else number(value)
                    misses.append((limit.name, bench, crossing, f"{shown} against {limit.text()}"))
    worst = {limit: figures.worst_case(limit, found) for limit, found in cases.items()
             if any(value is not None for _, value in found)}
    return records, worst, misses


def pivot(records, worst, crossings):
    """One row a figure, one column a crossing, with each value's status beside it."""
    rows = {}
    for bench, crossing, name, limit, value, verdict in records:
        key = (bench, name, limit)
        if key not in rows:
            rows[key] = {}
        if verdict == "bench stopped":
            cell = "bench stopped"
        else:
            cell = "not printed" if value is None else number(value)
            if verdict not in ("", "met"):
                cell += f" ({verdict})"
        rows[key][crossing] = cell
    table = []
    for (bench, name, limit), cells in rows.items():
        source = "" if limit is None else ("block guide" if limit in BLOCK_LIMITS else limit.name)
        judged = worst.get(limit)
        table.append([bench, name, source, "" if limit is None else limit.text()]
                     + [cells.get(crossing, "") for crossing in crossings]
                     + ["" if judged is None else judged[0]])
    return table


def record(bench, crossing, out, commit):
    """Keep the commit and command of a crossing run in its folder."""
    corner, at, _ = CROSSINGS[crossing]
    folder = out / f"{bench}_{crossing}"
    figures.record_run(folder, RECORD, bench, crossing, commit, figures.made_by(folder, CONFIG, bench, corner, at))


def sources_of(runs, out):
    """Bench, crossing, commit and the signoff command of each run.

    A run's own record names it. Without one, the run is named by the commit of the work tree
    that holds its folder.
    """
    rows = []
    for bench, crossing in runs:
        corner, at, _ = CROSSINGS[crossing]
        folder = out / f"{bench}_{crossing}"
        kept = figures.recorded_run(folder, RECORD, bench, crossing)
        if kept is None:
            kept = figures.origin(folder), figures.made_by(folder, CONFIG, bench, corner, at)
        rows.append([bench, crossing, kept[0], f"``{kept[1]}``"])
    return rows


def write_doc(path, records, worst, misses, runs, sources=()):
    crossings = list(dict.fromkeys(crossing for _, crossing in runs))
    crossing_rows = [[name, corner, " ".join(f"{key}={value:g}" for key, value in at.items()), text]
                     for name, (corner, at, text) in CROSSINGS.items() if name in crossings]
    lines = [
        ".. Generated by bench/crossings.py (make crossings) from the runs named below. Do not edit.",
        "",
        "The corners of the specification pair slow process with heat, low supply and high passives,",
        "and fast process with cold, high supply and low passives. Inside its ranges the specification",
        "also allows the crossings below, at which each block's shortest bench runs once. Each run is",
        f"``signoff sim {CONFIG} BENCH --corner CORNER --at NAME=VALUE ...`` with the settings of",
        "its crossing, and the figures are read from the bench's log (``spec/BENCH/*/command.log`` in",
        "the run's output folder). The runs are named by commit and command at the end of this page.",
        "All figures are from the schematic.",
        "",
        figures.rst_table(["Crossing", "Corner", "Settings", "Meaning"], crossing_rows),
        "",
        "Each figure that a row of the specification judges is held to that row's limit. The divider",
        "has no such row, so its figures are held to the conditions under which it works as its block",
        "guide states: it divides by 16 up to 6.4 GHz, gives its first fb edge on the 16th ck edge, and",
        "holds its preset while ck is stopped. A value that misses its limit is marked beside it. The",
        "worst crossing of a limit is the one nearest to it, or furthest past it.",
        "",
        figures.rst_table(["Bench", "Figure", "Row", "Limit"] + crossings + ["Worst"],
                          pivot(records, worst, crossings)),
        "",
        "Misses",
        "------",
        "",
    ]
    if misses:
        lines += [f"* {what}: {bench} at {crossing}, {detail}" for what, bench, crossing, detail in misses]
    else:
        lines += ["No block misses a row or stops working at these crossings."]
    lines += ["", "Runs", "----", "",
              "Runs in this table: " + ", ".join(f"{bench} at {crossing}" for bench, crossing in runs) + ".", ""]
    if sources:
        lines += ["Each figure above was made by one of these runs, at the commit named, from the",
                  "project's root.", "",
                  figures.rst_table(["Bench", "Crossing", "Commit", "Command"], sources), ""]
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossings of the specification's ranges")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=list(BENCHES))
    parser.add_argument("--crossings", nargs="+", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=1, help="signoff sim processes at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "crossings.rst")
    parser.add_argument("--table-only", action="store_true", help="rebuild the page from existing folders")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    runs = [(bench, crossing) for bench in args.benches for crossing in args.crossings]
    limits = figures.load_limits(ROOT / CONFIG, ROOT) + BLOCK_LIMITS
    # run the benches
    if not args.table_only:
        log(f"{len(runs)} crossing runs, {args.jobs} at a time")
        commit = figures.origin(ROOT)
        figures.simulate(runs, lambda *job: command(*job, args.out), ROOT, args.jobs, log)
        for bench, crossing in runs:
            record(bench, crossing, args.out, commit)

    # judge the figures
    log("reading the runs")
    records, worst, misses = judge(runs, args.out, limits)
    write_doc(args.doc, records, worst, misses, runs, sources_of(runs, args.out))
    log(f"wrote {figures.relative(args.doc, ROOT)}: {len(records)} figures, {len(misses)} misses")
    for what, bench, crossing, detail in misses:
        log(f"  {what}: {bench} at {crossing}, {detail}")
    stopped = any(what == "bench stopped" for what, _, _, _ in misses)
    return 1 if stopped else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, OSError) as error:
        log(f"crossings: {error}")
        sys.exit(1)
